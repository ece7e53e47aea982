Reference left off by a fast input ramp
=======================================

**Seen.** After the injector was changed to a regular-threshold device (see
the note on injector leakage), the intermediate-load bench failed at
ss_cold: after the 1 mA to 10 uA release the output rose to 1.690 V and was
still falling at 1.3 mV/us when the record ended, and at 10 uA the start-up
crawled from 0.93 V to 1.0 V between 12 and 30 us. The saved nodes showed
pbias at 1.68 V and nbias at 0.09 V for the whole run, so the reference never
left its zero-current state (``signoff sim signoff/boglet.toml load_mid
--corner ss_cold --samples 0`` with the internal nodes added to the record,
schematic).

**Cause.** On the 10 us input ramp the injector's gate capacitance and the
drain junction of xp1 couple the start-up sense node up with vin, and only
leakage pulls it down. It settled at 1.08 V, so the injector saw 0.67 V of
Vsg, which is below the regular threshold at ss_cold. The earlier lvt
injector had conducted at that bias. At 10 mA the gate sensor sets the
tail, so the output regulated and no row noticed. Without pbias the boost's
charge ceiling passes nothing and the release bleeder cannot fire.

**Fix.** A 130 fF MIM capacitor from the sense node to ground outweighs the
coupling, so the node stays low through the ramp, and xp1 charges it to vin
in about 2 us once the reference runs. The start-up bench now also reads the
reference's PTAT drop, held by the row ``startup_ref`` at every corner.

The following table gives the runs at ss_cold on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Without the capacitor
     - With it
   * - ``startup --corner ss_cold``, reference drop
     - 0.0014 mV (missed)
     - 46.7 mV
   * - ``load_mid --corner ss_cold``, settling
     - no figure (not settled at 120 us)
     - 1.80 us, dip 5.6 mV
