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

The boost helps the loop on both load edges and hands back to it at the
operating point of the load that remains. Its droop side is a capacitive
common-gate detector that pulls the pass gate down once for each falling
edge of vout. Its release side is a decaying bleeder: a rise of vout
charges a hold node that sinks 0.3 to 2 mA from vout and decays over 3 to
4 us, so the pass carries the bleeder's current while the gate sensor
raises the tail, and the loop walks the gate to the new load as the
bleeder dies away.

## 2. Results

The table gives every row of the specification's limits and the project's
own rows, from the closing run of this revision: `bash .ci/run` on a fresh
clone, which runs `make check`. All figures come from the schematic (every
block as transistors, with estimated wire loads). No layout is drawn yet,
so the rows that the specification sets on the extracted core are judged on
the schematic. The mismatch rows take 30 fixed-seed samples at the corners
named.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| function_typical | ≤ 2 % | 0.44 % | tt, 1.75 V | met |
| function | ≤ 2 % | 0.44 % | tt, 1.75 V | met |
| error_mismatch | ≤ 2 % | 0.90 % | ss_cold, 1.75 V, sample 1 of 30 | met |
| dropout | ≤ 200 mV | 61 mV | ss_cold | met (schematic, extracted core pending) |
| phase_margin | ≥ 45° | 65.9° | ss_cold, 1.95 V, 10 mA | met (schematic, extracted core pending) |
| psr_50k | ≥ 26 dB | 33.75 dB | ss_hot, 1.75 V | met |
| psr_50k_stretch | ≥ 36 dB | 33.75 dB | ss_hot, 1.75 V | stretch, missed |
| undershoot | ≤ 200 mV | 172 mV | ss_hot | met, 14 % margin |
| settling | ≤ 3 us | 1.75 us | ss_hot | met, 42 % margin |
| startup_settle | ≤ 50 us | 9.9 us | ss_hot, 1.75 V | met |
| startup_peak | ≤ 1.65 V | 1.602 V | ss_hot, 1.75 V | met |
| quiescent | ≤ 30 uA | 7.9 uA | tt | met |
| quiescent_stretch | ≤ 15 uA | 7.9 uA | tt | stretch, met |
| model_psr | ≤ 3 dB | none | | pending, no model yet |
| startup_slow_ref | ≥ 20 mV | 46.8 mV | ss_cold | met (project row) |
| startup_slow_error | ≤ 2 % | 0.27 % | ss_cold | met (project row) |
| startup_ref | ≥ 20 mV | 46.7 mV | ss_cold | met (project row) |
| load_step_mismatch_undershoot | ≤ 200 mV | 187 mV | ss_hot, sample 21 of 30 | met (project row), 6.7 % margin |
| load_step_mismatch_settling | ≤ 3 us | 1.92 us | ss_hot, sample 23 of 30 | met (project row) |
| mid_undershoot | ≤ 200 mV | 103 mV | ss_hot, 10 uA to 1 mA | met (project row) |
| mid_settling | ≤ 3 us | 2.14 us | ss_hot | met (project row), 29 % margin |
| mid_dip | ≤ 15 mV | 6.9 mV | ss_hot | met (project row) |
| idle_quiescent | ≤ 30 uA | 9.8 uA | ff_hot, 1.95 V, sample 29 of 30 | met (project row) |
| idle_error | ≤ 2 % | 0.67 % | ff_hot, 1.95 V, sample 1 of 30 | met (project row) |

The margin on undershoot with mismatch, 6.7 %, is short of the 10 % that
the project aims for; every other transient row has at least 10 %. The
release overshoot is not a row of the specification; it reaches about
280 mV at ff_hot for under 1 us (the load-step plot).

The project's rows cover the load step with mismatch (ss_hot and ff_hot),
edges through an intermediate load (10 uA to 1 mA, 1 mA to 10 mA, 10 mA
to 1 mA and 1 mA to 10 uA, 1 us each), idle at ff_hot and 1.95 V with mismatch, taken from a
transient so that a helper that fires at idle would show, and start-up on
a slow and a fast input ramp. Two planted faults are run in copies of the
project. Leaving out the start-up injector (`no_injector`) is caught by
startup_slow_ref at ss_cold. Leaving out the sensor's cascode
(`no_cascode`) is not caught: phase_margin then gives no value from 1 mA
up, which is no catch, and every other row passes, so it is listed in
`signoff/pending` with its analysis.

The regulation bench also steps vref by 10 mV and prints `ref_gain`, which
reads +1.661 to +1.665 over the corners against the ideal +1.667, so the
loop's sign is right.

The curves below come from the same revision, redrawn by `make plots`
(`doc/plots.py`, which needs matplotlib) from the run folders of
`make signoff` and of `make crossings BLOCKS=bias`. The load step and
start-up are shown at all four corners, the loop gain at ff_hot, and the
gate sensor's tail against pass current at the four crossings; that last
curve is the technique: the tail follows the load from a floor of 0.1 to
0.2 uA to 17 to 18 uA at 10 mA.

![Load step](doc/plots/load_step.png)
![Loop gain](doc/plots/loop_gain.png)
![Start-up](doc/plots/startup.png)
![Gate sensor](doc/plots/sensor.png)

The block benches and their runs at the crossings of the ranges are
recorded in `doc/crossings.rst`, the design review's findings and their
covers in `doc/design_review.rst`, and each design failure with its cause
and fix in `doc/notes/`.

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
(`python3 -m pip install numpy scipy pytest`), and matplotlib for the
plots.

Run the main benches at the typical corner:

    make typical

Run the measurement tests and the whole sign-off (the test command that CI
runs, through `.ci/run`):

    make check

`make check` takes a few minutes on 8 cores, most of it in the planted
faults, each of which reruns the rows in a copy of the project. Its last
line is the verdict. Each bench's decks, logs and data stay in
`build/signoff/boglet/spec/`.

Run the block benches at the crossings (by hand, never in CI; recorded in
`doc/crossings.rst`), and redraw the README's curves:

    make crossings
    make plots

## 6. Contents

| Path | Contents |
|------|----------|
| `circuit/` | one block a file, hand-written SPICE; `boglet_cap.sp` is written by `gen_cap.py` |
| `bench/` | ngspice testbenches of the regulator, one a figure family |
| `bench/blocks/` | one short bench for each core block, run at the crossings |
| `bench/crossings.toml` | the crossings' configuration, kept out of `signoff/` so that CI does not run it |
| `meas/` | measurement package: each bench's post script, `python3 -m meas BENCH` |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/` |
| `tests/faults/` | planted faults, each a patch whose first lines say that it is a deliberate test bug |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review, crossings record, plots and their script |
| `doc/notes/` | one note for each design failure, with its cause and fix |
