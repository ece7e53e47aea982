Model disagreed with the transistors
====================================

**Seen.** The model's first operating point failed to converge at tt, with
gmin and source stepping both failing, while ss_cold and ss_hot converged.
Once it converged, its supply rejection at 50 kHz read 32.39 dB at ss_hot
against 33.60 dB on the transistors, and 53 dB against 49 dB at 1 kHz
(``python3 -m model`` on the run folder of ``signoff sim
signoff/boglet.toml model --corner ss_hot``, extracted core).

**Cause.** From an all-zero start the pass law gives about 0.1 A, and the
amplifier's microamperes cannot pull the gate up from there. For the
agreement, the block admittances at 50 kHz were put together by hand into
the regulator's node equations, which reproduced the transistors' 33.63 dB
and so showed which block row was wrong. Three effects were missing or
counted twice.

- The fb wire couples 60 fF from the gate, which swings slightly more than
  vin at 50 kHz, into the divider's tap.
- A tail change at a fixed input moves the output current by about 2 % of
  itself, because the mirror diode's vsg rises with current. The first fit
  took this share from the gate pin's conductances and then added the
  offset's own share on top. The same rising vsg lowers the measured
  transconductance by about 2.5 %.
- The gate has a conductance to vss of about a third of its total at full
  load, so the rejection at low frequency read 5 dB high without it.

At ff_hot the bench first failed before any fit, because its gate sweep
began at a vsg of 0.3 V, where the fast pass array already leaks more
than the 10 uA at which the sensor is read.

**Fix.** The gate sweep starts at a vsg of 0 V. The model brings the gate
and fb out as pins, and its deck starts
the operating point from the transistors' (``.nodeset``). The fb-to-gate
coupling is a model line, fitted from the core's fb pin. The amplifier's
Early voltages, the mirror's beta and the pair's specific current are now
solved together from the gate pin's conductances to the gate, vout and vin
and the transconductance at full load, with a copy of the model's
amplifier equations in the fit. The pass law is matched to the measured
current, transconductance and output conductance at the operating point.
A review found that a sign slip in a small coupling could hide inside the
3 dB of the row, so the bench now also holds the compiled model at the
operating point and fails unless its pin admittances match the blocks'
within 10 %. That check showed a 5 fF coupling from vout into fb, now a
model line too, and Cc no longer counts the sensor's lagged share twice.
The model now agrees within 0.04 dB at 50 kHz and 0.01 dB at 1 kHz at
every corner.
