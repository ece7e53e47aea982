Reference starts without its injector
=====================================

**Seen.** The slow start-up bench (10 ms input ramp from a discharged
state) was run on a copy of the design whose start-up injector had its
drain moved to vin, so that it could inject nothing. The reference still
reached half its final PTAT drop at vin = 0.43 V at ff_hot, the same as the
intact design, and the output regulated at both ss_cold and ff_hot
(``signoff sim signoff/boglet.toml startup_slow``, schematic, outside CI,
with the lvt injector of the first landing).

**Cause.** In the kit's models the leakage of the reference's devices is
enough to lift it out of the zero-current state at ff_hot, so that state is
not a stable operating point there in simulation.

**Fix.** Resolved at ss_cold. Once the injector was a regular-threshold
device and the start-up bench read the reference's PTAT drop (row
``startup_ref``), the same cut was made again as the planted fault
``no_injector``, which removes the injector from the netlist. On that copy
the reference is still in its zero state at the end of both start-up
benches at ss_cold. Its PTAT drop is 0.00099 mV 200 us after the 10 ms
ramp and 0.00044 mV 90 us after the 10 us ramp, against 20 mV for the rows,
where the intact design gives 46.7 mV at ss_cold (``signoff sim
startup_slow`` and ``startup`` at ss_cold on a patched copy, schematic). At
ff_hot the cut copy still starts by leakage (63.8 mV), so that corner
cannot show the injector's work. ss_cold does, and the fault is judged
there.

The ``startup_off`` block bench, which leaves the injector out, shows how
long the zero state lasts at the slow crossings (Block benches at the
crossings, section 5). With the injector the reference starts at 1.35 V
during a 1 ms ramp. Without it the reference stays off through the ramp,
and leakage starts it 110 us after vin has settled. The injector is
therefore what starts the reference at the slow corners, and the leakage
that would start it there comes only after the output should already
regulate.
