# ============================================================================
# startup_slow.py  Reference and output after a slow soft-start
# ============================================================================

import os

import numpy as np

from meas import settle, startup, wrdata
from meas.errors import StimulusError
from meas.waveform import largest_step, mean_over

NOMINAL = 1.5        # V
RAMP_END = 0.999     # fraction of the final vin that ends the ramp
HOLD = 100e-6        # s of record needed after the ramp
WINDOW = 20e-6       # s
STEP_CAP = 1e-9      # s
STEP_WINDOWS = ((10.18e-3, 10.2e-3),)   # s, read under STEP_CAP
REFERENCE = startup.REFERENCE


def measure(time, vin, vout, reference):
    final = float(vin[-1])
    if not final > 1.0:
        raise StimulusError(f"vin ends at {final:.6g} V, it does not ramp up")
    if not float(vin[0]) < 0.01 * final:
        raise StimulusError(f"vin starts at {float(vin[0]):.6g} V, not discharged")
    ramp_end = float(time[np.flatnonzero(vin >= RAMP_END * final)[0]])
    if time[-1] - ramp_end < HOLD:
        raise StimulusError(f"record ends {(time[-1] - ramp_end) * 1e6:.3g} us "
                            f"after the ramp, {HOLD * 1e6:g} us needed")

    # The solver takes 2 us steps once the output is quiet, so the settling
    # window is widened to 20 us to hold enough samples.
    end = float(time[-1])
    vout_end = settle.reading(time, vout, end, window=WINDOW)
    drop = mean_over(time, reference, end - WINDOW, end, "reference drop")
    return {"error_pct": abs(vout_end - NOMINAL) / NOMINAL * 100,
            "ref_mv": drop * 1e3}


def main(run_dir):
    record = wrdata.read(os.path.join(run_dir, "startup_slow.dat"), scale="time")
    figures = measure(record["time"], record.real_column("v(vin)"),
                      record.real_column("v(vout)"),
                      record.real_column(REFERENCE))
    largest_step(record["time"], STEP_CAP, STEP_WINDOWS)
    return figures
