# Boglet

Boglet is a capacitor-less low-dropout regulator, hard IP for SKY130. It
turns a rippling 1.75 to 1.95 V buck rail into a quiet 1.5 V supply for the
ADC and clock of a wearable biosignal chip, at loads from 10 uA to 10 mA.
The error amplifier's bias is set from a sensed copy of the pass device's
current, taken by a cascoded replica that sees the pass gate, so the loop
keeps its phase margin from idle to full load with a 198 pF output
capacitor on chip.

The datasheet, `doc/datasheet.rst`, gives the pins, the blocks, the
electrical characteristics over the corners, the curves, the layout and
the Verilog-A model (`model/boglet.va`) with its agreement with the
transistors.

Sign-off uses `signoff`, the tool that this project needs and that is
installed on its machines (`signoff help`). Only a run whose last line is
SIGNOFF PASS is signed off. Both configurations, the drawn core's and the
whole regulator's, end in SIGNOFF PASS. The stretch goal on supply
rejection that is missed, and one check that no bench makes yet, are
listed with their reasons in `signoff/pending`, which CI prints.

Other documents: the design review's findings and their covers
(`doc/design_review.rst`), the block benches at the crossings of the
ranges (`doc/crossings.rst`), the records of supply rejection, regulation
and noise that CI does not run (`doc/records.rst`), and one note for each
design failure with its cause and fix (`doc/notes/`).

## 1. Setting up and running

The machine must have ngspice 45, OpenVAF, Magic, the SKY130 PDK under
`$PDK_ROOT` (with its Magic and KLayout set-up), Python 3 and `signoff`,
which runs netgen and KLayout itself. The Python packages are numpy,
scipy and pytest (`python3 -m pip install numpy scipy pytest`), matplotlib for the plots,
and KLayout's Python module (in `$PYTHON_EXE`) for the layout picture.

Build the core's layout (`build/layout/boglet_core.gds`) from its script:

    make layout

Run the main benches at the typical corner:

    make typical

Run the measurement tests, the layout and the whole sign-off (the test
command that CI runs, through `.ci/run`):

    make check

`make check` builds the layout, signs off the drawn core
(`signoff/boglet_core.toml`: DRC, LVS, extraction and core_dropout) and
then the whole regulator on the extracted core (`signoff/boglet.toml`).
It takes about ten minutes on 8 cores, most of it in the planted faults,
each of which rebuilds the layout and reruns its row in a copy of the
project. Its last line is the verdict. Each bench's decks, logs and data
stay in `build/signoff/boglet/spec/`.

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
| `layout/` | the core's Magic layout script, and the script that draws its picture |
| `model/` | the Verilog-A model and its command bench, `python3 -m model` |
| `bench/model/` | the model bench's decks: closed-loop operating points and the blocks held at them |
| `bench/records/`, `bench/records.toml` | the records' decks and configuration, kept out of `signoff/` |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `doc/` | datasheet, design review, crossings and records, plots and the scripts that draw them |
| `doc/notes/` | one note for each design failure, with its cause and fix |
