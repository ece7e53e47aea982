# Boglet

Boglet is a capacitor-less low-dropout regulator, hard IP for SKY130. It
turns a rippling 1.75 to 1.95 V buck rail into a quiet 1.5 V supply for the
ADC and clock of a wearable biosignal chip, at loads from 10 uA to 10 mA.
The error amplifier's bias is set from a sensed copy of the pass device's
current, taken by a cascoded replica that sees the pass gate, so the loop
keeps its phase margin from idle to full load with only 198 pF on chip.

Sign-off uses `signoff`, the tool that this project needs and that is
installed on its machines (`signoff help`). Only a run whose last line is
SIGNOFF PASS is signed off. This revision ends in SIGNOFF OPEN: every row
not yet met is listed with its reason in `signoff/pending`.

## 1. Block diagram

```
 vin ──┬────────────┬───────────────────┬─────────────────────┐
       │            │                   │                     │
 ┌─────┴─────┐ ┌────┴────────┐ tail ┌───┴─────────┐  gate ┌───┴────────┐
 │ startup   ├─┤ bias        ├─────►│ error_amp   ├──────►│ pass       │
 │ injector  │ │ beta-mult.  │◄─────┤ inp = fb    │       │ 2.5 mm     │
 └───────────┘ │ gate sensor │ gate │ inn = vref  │◄─┐ Cc │ pfet_01v8  │
               └─────────────┘      └──┬──────┬───┘  │    └───┬────────┘
               ┌─────────────┐  tail   │      │ fb   └─ vout ─┼──────────► vout
               │ boost       ├────────►│      │               │
               │ droop pull, │◄── vout ┼──────┼───────────────┤
               │ bleeder     │         │  ┌───┴──────┐   ┌────┴─────┐
               └─────────────┘         │  │ divider  │   │ cap      │
 vref (0.9 V behind 10 kOhm) ──────────┘  │ 3/5 tap  │   │ 198 pF   │
                                          └───┬──────┘   └────┬─────┘
 vss ─────────────────────────────────────────┴───────────────┘
```

The pass device inverts, so fb drives the diode side of the amplifier's
mirror and vref the output side. The core (`boglet_core`) holds the
amplifier with Cc, the bias and sensor, the boost and the start-up circuit.

## 2. Results

The table gives every row of the specification's limits and the project's
own rows, from `make check` on this revision. All figures come from the
schematic (every block as transistors, with estimated wire loads). No
layout is drawn yet, so the rows set on the extracted core are judged on the
schematic.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| function_typical | ≤ 2 % | 0.45 % | tt, 1.75 V | met |
| function | ≤ 2 % | 0.46 % | ff_hot, 1.75 V | met |
| error_mismatch | ≤ 2 % | 1.03 % | ss_cold, 1.75 V, sample 23 of 30 | met |
| dropout | ≤ 200 mV | 81 mV | ss_cold | met (schematic, extracted core pending) |
| phase_margin | ≥ 45° | 62.6° | ss_cold, 1.95 V, 10 mA | met (schematic, extracted core pending) |
| psr_50k | ≥ 26 dB | 28.95 dB | ss_hot, 1.75 V | met |
| psr_50k_stretch | ≥ 36 dB | 28.95 dB | ss_hot, 1.75 V | stretch, missed |
| undershoot | ≤ 200 mV | 184 mV | ss_hot | met |
| settling | ≤ 3 us | 7.4 us | ss_cold | pending |
| startup_settle | ≤ 50 us | 9.8 us | ss_cold, 1.75 V | met |
| startup_peak | ≤ 1.65 V | 1.576 V | ss_hot, 1.75 V | met |
| quiescent | ≤ 30 uA | 7.3 uA | tt | met |
| quiescent_stretch | ≤ 15 uA | 7.3 uA | tt | stretch, met |
| model_psr | ≤ 3 dB | none | | pending, no model yet |
| startup_slow_ref | ≥ 20 mV | 46.8 mV | ss_cold | met (project row) |
| startup_slow_error | ≤ 2 % | 0.27 % | ss_cold | met (project row) |

The regulation bench also steps vref by 10 mV and prints `ref_gain`, which
reads +1.64 to +1.66 at tt against the ideal +1.667, so the loop's sign is
right.

The curves below come from the same run, redrawn from its run folders by
`make plots` (`doc/plots.py`, which needs matplotlib). The load step and
start-up are shown at all four corners, and the loop gain at ff_hot, the
corner of the lowest light-load margin.

![Load step](doc/plots/load_step.png)
![Loop gain](doc/plots/loop_gain.png)
![Start-up](doc/plots/startup.png)

## 3. Blocks

Each block is one file in `circuit/`, named in its banner by topology. The
following table lists them with their ports.

| Cell | Topology | Ports |
|------|----------|-------|
| boglet_error_amp | five-transistor OTA, lvt nfet pair and lvt pfet mirror, Miller Cc of 4.5 pF | vin vss inp inn out vout tail |
| boglet_bias | beta-multiplier reference (0.5 uA a branch) and cascoded gate-voltage sensor, 1/594 replica | vin vss gate vout tail nbias pbias |
| boglet_boost | droop side: capacitive common-gate detector whose current above a dead zone pulls the pass gate down, once per edge; release side: capacitive rise detector charging a hold node that drives a bleeder at vout that starts at 0.3 to 2 mA and decays over 3 to 4 us and a 1/50 share into the tail, so the loop places the gate for the remaining load | vin vss vout gate tail nbias pbias |
| boglet_startup | current injection into the reference diode, cut off by the reference's own mirror | vin vss pbias nbias |
| boglet_pass | common-source pfet_01v8 array, 2.5 mm at L = 0.18 um, as eight multi-finger devices | vin gate vout |
| boglet_divider | five equal res_high_po units of 60 kOhm, tap at 3/5 | vout fb vss |
| boglet_cap | 110 cap_mim_m3_1 units of 30 x 30 um, 198 pF | vout vss |
| boglet_core | the amplifier, bias, boost and start-up, wired; the cell to be drawn | vin vss vref fb gate vout |
| boglet_loop | the whole regulator with the divider tap and amplifier input brought out apart, for the stability bench | vin vss vref vout fbdiv fbamp |
| boglet | top level with estimated wire loads | vin vss vref vout |

## 4. Ports

| Port | Direction | Range | Function |
|------|-----------|-------|----------|
| vin  | supply | 1.75 to 1.95 V | buck rail, ripple included |
| vss  | ground | 0 V | ground and substrate |
| vref | input  | 0.9 V | reference, behind 10 kOhm in every bench |
| vout | output | 1.5 V | regulated output, 10 uA to 10 mA |

## 5. Setting up and running

The machine must have ngspice 45, the SKY130 PDK under `$PDK_ROOT`,
Python 3 and `signoff`. The Python packages are numpy, scipy and pytest
(`python3 -m pip install numpy scipy pytest`).

Run the main benches at the typical corner:

    make typical

Run the measurement tests and the whole sign-off (the test command that CI
runs, through `.ci/run`):

    make check

`make check` takes under a minute on 8 cores. Its last line is the verdict.
Each bench's decks, logs and data stay in `build/signoff/boglet/spec/`.

## 6. Contents

| Path | Contents |
|------|----------|
| `circuit/` | one block a file, hand-written SPICE; `boglet_cap.sp` is written by `gen_cap.py` |
| `bench/` | ngspice testbenches, one a figure family |
| `meas/` | measurement package: each bench's post script, `python3 -m meas BENCH` |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review table and design notes |
