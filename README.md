# Boglet

Boglet is a capacitor-less low-dropout regulator, hard IP for SKY130. It
turns a rippling 1.75 to 1.95 V buck rail into a quiet 1.5 V supply for the
ADC and clock of a wearable biosignal chip, at loads from 10 uA to 10 mA,
with a 198 pF MIM output capacitor on chip. A cascoded replica of the pass
device sees the pass gate and sets the error amplifier's tail from the
sensed current, so the loop keeps its phase margin from idle to full load.
Its compensation reaches the gate through common-gate current buffers, and
a feed-forward capacitor from vin makes the gate follow the input's ripple,
so the output stays quiet at light load as well as at full load.
It is signed off by `signoff`, a tool that this project needs (see
`signoff help`); only a run whose last line is SIGNOFF PASS is signed off.

```
 vin ──┬────────────┬───────────────────┬─────────────────────┐
       │            │                   │                     │
 ┌─────┴─────┐ ┌────┴────────┐ tail ┌───┴─────────┐  gate ┌───┴────────┐
 │ startup   ├─┤ bias        ├─────►│ error_amp   ├──────►│ pass       │
 │ injector  │ │ beta-mult.  │◄─────┤ inp = fb    │       │ 2.5 mm     │
 └───────────┘ │ gate sensor │ gate │ inn = vref  │◄─┐Cc1 │ pfet_01v8  │
               │             ├─────►│ Cc2, Cff    │  │Cc2 │            │
               └─────────────┘sense └──┬──────┬───┘  │    └───┬────────┘
               ┌─────────────┐  tail   │      │ fb   └─ vout ─┼──────► vout
               │ boost       ├────────►│      │               │
               │ droop pull, │◄── vout ┼──────┼───────────────┤
               │ bleeder     │         │  ┌───┴──────┐   ┌────┴─────┐
               └─────────────┘         │  │ divider  │   │ cap      │
 vref ─────────────────────────────────┘  │ 3/5 tap  │   │ 198 pF   │
                                          └───┬──────┘   └────┬─────┘
 vss ─────────────────────────────────────────┴───────────────┘
```

Boglet is drawn whole as the macro `boglet`, 601.0 x 414.5 um (0.249 mm²),
with pins for vin, vout and vref on its top edge and vss on its bottom edge.
Its views are the GDS (`build/layout/boglet.gds`), the LEF written by Magic
(`build/layout/boglet.lef`), the netlist `circuit/boglet_macro.sp` and the
Verilog-A model `model/boglet.va`. The macro places four drawn leaves: the
core (`boglet_core`: amplifier with its compensation, bias and sensor,
boost, start-up), the pass array, the divider and the 198 pF output
capacitor. Every row runs on the leaves' extractions, with the wiring
between them as wire loads taken from the macro's extraction, and the
macro's own row runs on its flat extraction. The layout and its picture
are in the datasheet's layout section.

![The boglet macro](doc/plots/macro.png)

## Results

The following table gives the worst figure of each row over the four
corners (tt, ss_cold, ss_hot, ff_hot) and, where the row says so, over 30
mismatch samples. Every figure is from `make signoff` on revision 713b8ee,
with every leaf drawn and extracted, which ended in SIGNOFF PASS for all
six configurations in 27 minutes on 8 cores (156 CPU-minutes).
Every transient bench holds the time step under
1 ns through each load edge and the start-up that its figures read. The
load edges and the quiescent reading come 1 ms after start-up, from the
settled idle state.

| Row | Limit | Worst | Where |
|-----|-------|-------|-------|
| Output error, every input and load | ≤ 2 % | 0.44 % | ss_cold, 1.75 V |
| Output error, mismatch | ≤ 2 % | 1.03 % | ss_cold, 1.75 V, sample 30 |
| Dropout at 10 mA | ≤ 200 mV | 88.9 mV | ss_cold |
| Phase margin, 10 uA to 10 mA | ≥ 45° | 59.3° | ff_hot, 10 uA, 1.95 V |
| Supply rejection, 50 kHz, 10 mA | ≥ 26 dB (36 stretch) | 45.6 dB | ss_cold, 1.75 V |
| Supply rejection, 50 kHz, 1 mA | ≥ 26 dB | 38.0 dB | ss_hot, 1.75 V |
| Supply rejection, 50 kHz, 100 uA | ≥ 16 dB | 24.4 dB | ss_hot, 1.75 V |
| Supply rejection, 50 kHz, 10 uA | ≥ 10 dB | 20.6 dB | ss_hot, 1.75 V |
| Undershoot, 10 uA to 10 mA in 1 us | ≤ 200 mV | 157.1 mV | ss_hot |
| Undershoot, mismatch | ≤ 200 mV | 168.8 mV | ss_hot, sample 27 |
| Undershoot on the macro's flat extraction | ≤ 200 mV | 156.9 mV | ss_hot |
| Settling to 1 % after either edge | ≤ 3 us | 2.11 us | ss_hot |
| Settling, mismatch | ≤ 3 us | 2.54 us | ss_hot, sample 12 |
| Peak after the rising edge, mismatch | none (aim 1.65 V) | 1.666 V | ss_hot, sample 11 |
| Peak after the release, mismatch | none | 1.737 V | ff_hot, sample 19 |
| Undershoot through 1 mA | ≤ 200 mV | 88.5 mV | ss_hot |
| Settling through 1 mA | ≤ 3 us | 2.68 us | ss_hot |
| Start-up time to 2 % | ≤ 50 us | 9.95 us | ss_hot |
| Start-up peak | ≤ 1.65 V | 1.619 V | ss_hot |
| Start-up peak, mismatch | ≤ 1.65 V | 1.636 V | ss_hot, sample 21 |
| Quiescent current at 10 uA | ≤ 30 uA (15 stretch) | 13.6 uA | tt |
| Supply current at idle, mismatch | ≤ 30 uA | 21.6 uA | ff_hot, sample 21 |
| Model against transistors, rejection at 10 mA | ≤ 3 dB | 0.98 dB | ss_hot |
| Model against transistors, rejection at 1 mA | aim 3 dB | 3.25 dB | ss_hot |

The rejection at 50 kHz below 10 mA and the start-up peak with mismatch
are the project's own rows. The datasheet, `doc/datasheet.rst`, gives
every characteristic with its least, typical and greatest figure, the
rejection against load, the curves, the layout and the Verilog-A model.
Four items stay in `signoff/pending`, which CI prints: no bench of the
sign-off checks that the reference runs at the operating point of the
rejection and stability benches, the model misses the 3 dB aimed at by
0.25 dB at 1 mA and ss_hot, the peak after the rising load edge passes
the aim of 1.65 V in 13 of 60 mismatch samples, which no row judges, and
the core's layout script is not the short script that it is meant to be.

Run the measurement tests, the layout and the whole sign-off (the test
command that CI runs, through `.ci/run`):

    make check

Run the main benches at the typical corner while working:

    make typical

Sign-off uses `signoff`, the tool that this project needs and that is
installed on its machines (`signoff help`). Other documents: the design
review's findings and their covers (`doc/design_review.rst`), the block
benches at the crossings of the ranges (`doc/crossings.rst`), the records
of supply rejection, regulation and noise that CI does not run
(`doc/records.rst`), and one note for each design failure with its cause
and fix (`doc/notes/`).

## 1. Setting up and running

The machine must have ngspice 45, OpenVAF, Magic, the SKY130 PDK under
`$PDK_ROOT` (with its Magic and KLayout set-up), Python 3 and `signoff`,
which runs netgen and KLayout itself. The Python packages are numpy,
scipy and pytest, which `.ci/run` installs into a virtual environment in
`build/venv` and puts first on PATH; matplotlib draws the plots, and
KLayout's Python module (in `$PYTHON_EXE`) the layout picture.

Build the four leaves' layouts and the macro (`build/layout/*.gds` and
`build/layout/boglet.lef`) from their scripts:

    make layout

Read the IR drops at the ties of the core's supplies and gate from Magic's
resistance extraction (into `build/ir_drop`, with KLayout's Python module):

    make ir-drop

Run the main benches at the typical corner:

    make typical

Run the measurement tests, the layout and the whole sign-off (the test
command that CI runs, through `.ci/run`):

    make check

`make check` builds the layout, signs off each drawn leaf alone
(`signoff/boglet_core.toml`, `boglet_pass.toml`, `boglet_divider.toml` and
`boglet_cap.toml`: DRC, LVS, extraction and one row each), then the macro
(`signoff/boglet_macro.toml`: DRC, LVS, LEF and the load step on its flat
extraction), and then the whole regulator on the extracted leaves
(`signoff/boglet.toml`). On revision 713b8ee this took 27 minutes on 8
cores (156 CPU-minutes), and the datasheet's verification section gives
the CPU time of each row. Its last line is the verdict.
Each bench's decks, logs and data stay in `build/signoff/NAME/spec/`.

Run the same rows on the core's schematic in place of its extraction:

    signoff run signoff/boglet.toml -D core_layout= --only spec

Run the block benches at the crossings and the records (by hand, never in
CI; recorded in `doc/crossings.rst` and `doc/records.rst`), and redraw the
datasheet's curves, model table and layout picture from the last sign-off
run:

    make crossings
    make records
    make plots model-table
    make layout-png

## 2. Contents

| Path | Contents |
|------|----------|
| `circuit/` | one block a file, hand-written SPICE; `boglet_cap.sp` is written by `gen_cap.py` |
| `bench/` | ngspice testbenches of the regulator, one a figure family |
| `bench/blocks/` | one short bench for each core block, run at the crossings |
| `bench/crossings.toml` | the crossings' configuration, kept out of `signoff/` so that CI does not run it |
| `meas/` | measurement package: each bench's post script, `python3 -m meas BENCH` |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/` |
| `tests/faults/` | planted faults, each a patch whose first lines say that it is a deliberate test bug |
| `layout/` | the Magic layout scripts of the four leaves and the macro, the pass array's merge of its fingers, the wiring between the leaves from the macro's extraction, the pictures, the core's IR drops and the capacitor's strap resistance |
| `model/` | the Verilog-A model and its command bench, `python3 -m model` |
| `bench/model/` | the model bench's decks: closed-loop operating points and the blocks held at them |
| `bench/records/`, `bench/records.toml` | the records' decks and configuration, kept out of `signoff/` |
| `signoff/` | the locked limits, the whole regulator's configuration, one configuration for each drawn block with the corners they share, and the pending list |
| `doc/` | datasheet, design review, crossings and records, plots and the scripts that draw them |
| `doc/notes/` | one note for each design failure, with its cause and fix |
