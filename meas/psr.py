# ============================================================================
# psr.py  Supply rejection from an AC sweep on the input
# ============================================================================

import math
import os

import numpy as np

from meas import op, wrdata
from meas.errors import DataError, OutOfRange
from meas.waveform import interpolate, log_scale

FREQUENCY = 50e3     # Hz
FREQUENCY_LOW = 1e3  # Hz
FREQUENCY_MID = 10e3  # Hz


def measure(frequency, vout, vin):
    log_frequency = log_scale(frequency)
    if np.any(vin == 0) or np.any(vout == 0):
        raise DataError("V(vout) or V(vin) is zero at a sweep point")
    rejection_db = -20 * np.log10(np.abs(vout / vin))
    if not frequency[0] <= FREQUENCY <= frequency[-1]:
        raise OutOfRange(f"{FREQUENCY:g} Hz lies outside the sweep "
                         f"{frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    figures = {"psr_db": interpolate(log_frequency, rejection_db,
                                     math.log10(FREQUENCY), "psr")}
    for name, point in (("psr_1k_db", FREQUENCY_LOW), ("psr_10k_db", FREQUENCY_MID)):
        if frequency[0] <= point <= frequency[-1]:
            figures[name] = interpolate(log_frequency, rejection_db,
                                        math.log10(point), "psr")
    return figures


def main(run_dir):
    vout = op.read_vout(run_dir)
    record = wrdata.read(os.path.join(run_dir, "psr.dat"), scale="frequency")
    figures = {"op_vout_v": vout}
    figures.update(measure(record["frequency"],
                           record.complex_column("v(vout)"),
                           record.complex_column("v(vin)")))
    return figures
