How the regulator simulates the drawn pass array
================================================

1. Decision
-----------

The pass array is drawn as one row of 320 fingers of 7.8/0.18 um, and
Magic extracts each finger as a device of its own. Its own configuration
(``signoff/boglet_pass.toml``) simulates that extraction as it is, in one
row, the dropout at ss_cold.

Every row of the whole regulator simulates the pass as
``build/extracted/boglet_pass_merged.spice`` instead. ``make pass-merged``
writes it with ``layout/merge_pass.py`` from Magic's extraction. The
netlist keeps every capacitor and net of the extraction and replaces the
fingers, which all join gate, vin and vout, by the schematic's eight
devices with the drawn total width, finger count and length and the summed
junction areas and perimeters of the fingers. The generator stops with an
error where a finger reaches another net, has another model or length, or
where the drawn width is more than 1 % from the schematic's. Because every
capacitor is kept, the netlist holds all of Magic's capacitance, and it
matches the schematic device for device.

The reason is CPU time. The 320 fingers make a load step or a dropout run
about eight times slower than the merged netlist, which agrees with them
to 0.01 mV in undershoot, 1 ns in settling and 0.44 mV in dropout, while
make check must run every configuration within the 30 minutes of CI.

2. Comparison
-------------

The whole regulator was simulated with the core, divider and capacitor as
schematics and the pass in three forms, each from a scratch copy of
``signoff/boglet.toml`` under ``build/`` (the wire loads of
``circuit/boglet.sp``, 200 fF on the gate among them, stay in all three).
Each run was ``signoff sim CONFIG BENCH --corner CORNER --samples 0`` on the
layout of this commit, and CPU is the total analysis time in the run's
``run.log``. The dropout on Magic's extraction is the row of the pass
array's own configuration (``signoff run signoff/boglet_pass.toml``).

The following table gives the load step (``bench/load_step.sp``) at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Pass simulated as
     - Undershoot
     - Settling
     - CPU
   * - Magic's extraction, 320 fingers
     - 145.90 mV
     - 1.7269 us
     - 175.5 s
   * - merged extraction, 8 devices
     - 145.90 mV
     - 1.7262 us
     - 22.0 s
   * - schematic, 8 devices
     - 143.54 mV
     - 1.7270 us
     - 22.7 s

The following table gives the dropout at 10 mA (``bench/dropout.sp``) at
ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Pass simulated as
     - Dropout
     - CPU
   * - Magic's extraction, 320 fingers
     - 89.26 mV
     - 535.5 s
   * - merged extraction, 8 devices
     - 88.82 mV
     - 67.9 s
   * - schematic, 8 devices
     - 88.81 mV
     - 68.2 s

The merged netlist costs what the schematic costs. The 2.4 mV more
undershoot than on the schematic comes from the extracted wiring of the
array (313 fF on the gate, 652 fF between vin and vout), which the
merged netlist keeps, so it stays in every row of the regulator.

3. Not covered
--------------

The extraction is capacitance only. The IR drop of the buses is estimated
by hand: metal3 and metal4 in parallel, 22 um wide and 160.5 um long, fed
at one end with the 12.1 mA drawn evenly along the row, drop about 1 mV
each on vin and vout. Magic's resistance extraction of the array was not
run.
