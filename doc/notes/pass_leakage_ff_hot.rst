Pass array leaked out of regulation at ff_hot
=============================================

**Seen.** At ff_hot and 10 uA load vout stood at 1.523 V (1.5 % high), the
DC loop gain was 23 dB and the phase margin 35 degrees (``stability``,
ff_hot, vdd 1.95, iload 10u and 30u, schematic).

**Cause.** With L = 0.15 um the 2.5 mm array carried 16 uA at a Vsg of only
0.13 V, because the short-channel threshold falls with drain voltage and
temperature. The amplifier cannot pull the gate closer to vin than its
mirror allows, so the load and divider could not absorb the current and the
offset comparator's sink took over regulation.

**Fix.** The pass array and its replica use L = 0.18 um. At the same point
the gate now sits at 1.64 V and vout at 1.504 V. Dropout at ss_cold rose
from 64 mV to 79 mV against the 200 mV limit. L = 0.25 um was also run and
gave 114 mV of dropout with no further gain in regulation.
