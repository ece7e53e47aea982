Block benches and the bias cell's new port
==========================================

**Seen.** The bias, boost and start-up block benches stopped at once with
``Too few parameters for subcircuit type "boglet_bias"`` (``signoff sim
bench/crossings.toml boost --corner slow_cold --samples 0`` on revision
45896ed). The same happened to ``startup`` and ``startup_off``.

**Cause.** The current-buffer compensation gave the bias cell a new port,
sense, for the buffers' share of the sensed current. The core and the
amplifier's own bench were updated, but the other block benches still
instanced the bias cell with its former ports. The block benches run by
hand at the crossings and never in CI, so nothing caught it.

**Fix.** Each bias instance in ``bench/blocks`` names the sense port. The
whole crossings run then ended with no run failed (the record of the
block benches at the crossings, section 9).
