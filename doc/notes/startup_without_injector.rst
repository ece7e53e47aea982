Reference starts without its injector
=====================================

**Seen.** The slow start-up bench (10 ms input ramp from a discharged
state) was run on a copy of the design whose start-up injector had its
drain moved to vin, so that it could inject nothing. The reference still
reached half its final PTAT drop at vin = 0.43 V at ff_hot, the same as the
intact design, and the output regulated at both ss_cold and ff_hot
(``signoff sim signoff/boglet.toml startup_slow``, schematic, outside CI).

**Cause.** In the kit's models the leakage of the reference's devices is
enough to lift it out of the zero-current state, so that state is not a
stable operating point in simulation.

**Fix.** None yet. The start-up circuit stays, since silicon leakage is not
to be relied on, but the benches do not show that it works. This is listed
in the pending list.
