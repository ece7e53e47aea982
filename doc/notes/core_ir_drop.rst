IR drops of the core's supplies and gate
========================================

1. Supplies as drawn
--------------------

The heavy currents of the core have rails of their own that run into the
pins on the core's right edge. The bleeder xn42 sits at the right end of
its own level with a 3 um metal3 rail on vss and one on vout, each taken
straight onto its pin. The gate pull-down xn16 has a 3 um metal3 rail on
vss with a metal4 trunk to the vss pin, and a 1.4 um metal3 rail and a 2 um
metal4 trunk to the gate pin. The boost's pfets have a 1.4 um metal3 rail
on vin. The reference, the amplifier, the start-up and the MIM plates reach
the same pins over quiet metal4 trunks of their own (vss, vin, vout and
gate), which meet the heavy lines only on the pin's metal4. The design
aims for less than 2 mV at the ties of the reference and the amplifier.
The former layout shared 15.5 Ohm of vss between the bleeder and the pin,
which lifted those ties by 20 to 32 mV.

2. Current limits
-----------------

Every path that carries more than 0.1 mA is sized to the kit's average
current limits at Tj = 90 C, as the SKY130 technology LEF of the
sky130_fd_sc_hd library gives them (DCCURRENTDENSITY AVERAGE of each
layer): 0.36 mA for an mcon cut, 0.29 mA for a via1 cut, 0.48 mA for a
via2 or via3 cut, 2.8 mA/um for metal1 and metal2 and 6.8 mA/um for
metal3 and metal4. The paths are listed in the following table, with the
cuts counted in the written GDS. The pull-down's current is bounded by the
saturation current of xn16 with gate and drain at 1.95 V at ff and -40 C
(1.07 mA), and its mirror's by that over the gain of 4.3 onto the gate.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 12 12

   * - Path
     - Layer
     - Width (um)
     - Cuts
     - Current (mA)
     - Limit (mA)
   * - bleeder xn42, each stripe to its riser
     - via1
     -
     - 4
     - 0.19
     - 1.16
   * - bleeder xn42, each riser
     - metal2
     - 0.6
     -
     - 0.19
     - 1.68
   * - bleeder xn42, each riser onto its rail
     - via2
     -
     - 3
     - 0.19
     - 1.44
   * - bleeder's vss rail to the pin
     - metal3
     - 3.0
     -
     - 2.22
     - 20.4
   * - bleeder's vss rail onto the pin
     - via3
     -
     - 28
     - 2.22
     - 13.4
   * - bleeder's vout rail to the pin
     - metal3
     - 3.0
     -
     - 2.22
     - 20.4
   * - bleeder's vout rail onto the pin
     - via3
     -
     - 28
     - 2.22
     - 13.4
   * - pull-down xn16, each stripe
     - mcon
     -
     - 8
     - 1.07
     - 2.88
   * - pull-down xn16, each stripe to its riser
     - via1
     -
     - 4
     - 1.07
     - 1.16
   * - pull-down xn16, each riser
     - metal2
     - 0.6
     -
     - 1.07
     - 1.68
   * - pull-down xn16, each riser onto its rail
     - via2
     -
     - 3
     - 1.07
     - 1.44
   * - gate rail of the pull-down
     - metal3
     - 1.4
     -
     - 1.07
     - 9.52
   * - gate rail onto its trunk
     - via3
     -
     - 12
     - 1.07
     - 5.76
   * - gate trunk and strap to the pin
     - metal4, metal3
     - 2.0, 1.4
     -
     - 1.07
     - 13.6, 9.52
   * - gate strap onto the pin
     - via3
     -
     - 12
     - 1.07
     - 5.76
   * - pull-down's vss rail
     - metal3
     - 3.0
     -
     - 1.07
     - 20.4
   * - pull-down's vss rail onto its trunk
     - via3
     -
     - 14
     - 1.07
     - 6.72
   * - pull-down's vss trunk and strap to the pin
     - metal4, metal3
     - 1.0, 1.0
     -
     - 1.07
     - 6.8, 6.8
   * - pull-down's vss strap at the trunk, and onto the pin
     - via3
     -
     - 4, 8
     - 1.07
     - 1.92, 3.84
   * - pull mirror xn15, each stripe to its riser
     - via1
     -
     - 1
     - 0.25
     - 0.29
   * - pull mirror xp12, each stripe to its riser
     - via1
     -
     - 4
     - 0.25
     - 1.16
   * - pull mirror, risers, cuts and x_pull rail
     - metal2, via2, metal3
     - 0.3, 0.5
     - 1
     - 0.25
     - 0.84, 0.48, 3.4
   * - boost's vin rail to the pin
     - metal3
     - 1.4
     -
     - 0.31
     - 9.52
   * - boost's vin rail onto the pin
     - via3
     -
     - 12
     - 0.31
     - 5.76

xn15 is 0.7 um wide, so its stripes hold one via1 cut, which is within its
limit by 16 %.

3. Method
---------

The figures below were made by ``make ir-drop`` (``layout/ir_drop.py``) on
the layout of 713b8ee. The run folder is ``build/ir_drop``. The steps are as follows.

1. Magic flattens ``build/layout/boglet_core.gds`` and extracts it with
   ``extresist`` (threshold 0, tolerance 1e-6). The resistance network of
   every net is read from ``flat.res.ext``, with its nodes' positions and
   each device's terminal nodes.
2. The current of every core device comes from a 120 us transient of the
   whole regulator on the schematic at tt, 1.85 V and a 10 mA load, read at
   its end (``op.sp`` and ``op.log`` in the run folder). Each extracted
   finger or unit carries its share of its device's current, and the
   reference resistor's vss end carries the current of the reference's
   K = 4 branch.
3. Each case injects these currents at the device terminal nodes of vss,
   vin, vout and gate. ngspice solves the four resistance networks with
   each pin's label node held at 0 V (``drops.sp`` in each case's folder).
4. A device's tie is where its terminal's metal leaves the generated cell,
   which is the inner end of each resistor that crosses the instance's box.
   The drop at a tie leaves out the device's own diffusion and contacts.
   The table gives the worst tie of each group.

The cases are these. The bleeder's peak is 2.22 mA (ss_passives_low
crossing). With it, the tail share xn43 carries 2.22 mA / 50, and each half
of the input pair and of the mirror carries half of that share on top of
its operating current. The pull-down case drives xn16 at its bound of
1.07 mA. Adding the currents at 10 mA to the bleeder's peak is
conservative, because the bleeder fires after a release to light load.

4. Results
----------

The worst drop at the ties of each group is listed in the following table,
in mV against the pin, for the case named in each column.

.. list-table::
   :header-rows: 1
   :widths: 22 10 17 17 17 17

   * - Group
     - Net
     - Operating point
     - Bleeder alone
     - Bleeder with the operating point
     - Pull-down with the operating point
   * - reference and sensor
     - vss
     - +0.944
     - +0.106
     - +1.052
     - +1.132
   * - reference and sensor
     - vin
     - -0.367
     - 0.000
     - -0.468
     - -0.367
   * - reference and sensor
     - vout
     - -0.390
     - -0.104
     - -0.494
     - -0.390
   * - amplifier
     - vss
     - +0.891
     - +0.107
     - +0.999
     - +1.080
   * - amplifier
     - vin
     - -0.391
     - 0.000
     - -0.950
     - -0.391
   * - start-up
     - vss
     - +0.319
     - +0.106
     - +0.427
     - +0.507
   * - MIM plates
     - vss
     - +0.062
     - +0.106
     - +0.169
     - +0.248
   * - MIM plates
     - vout
     - -0.017
     - -0.104
     - -0.121
     - -0.017
   * - boost
     - vss
     - +0.032
     - +2.069
     - +2.565
     - +8.113
   * - boost
     - vout
     - -0.006
     - -2.432
     - -2.433
     - -0.006
   * - boost (xn16's drain)
     - gate
     - 0.000
     - 0.000
     - 0.000
     - -10.348

Every tie of the reference and the amplifier is within 1.14 mV of its pin.
The bleeder alone lifts the quiet ties by 0.11 mV, so the resistance that
they share with it is about 0.05 Ohm, in the pin's own metal4. The rest of
their drop comes from their own currents in the quiet trunks. The MIM
plates' vout moves by 0.12 mV, where the former layout gave a false droop
of about 28 mV to the detector. The pull-down's drain sits 10.3 mV below the
gate pin while it draws 1.07 mA, most of it in one resistor of 9.6 Ohm
that extresist gives for its riser, rail, trunk and strap, and its source
rises by 8.1 mV on its own vss path.

5. Limits
---------

Magic's resistance extraction does not model the substrate, so the heavy
and quiet guard rings, which share it, are joined only through the wiring
here. Displacement currents of the capacitors are not included. The
operating currents are taken at tt only.
