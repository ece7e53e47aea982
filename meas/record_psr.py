# ============================================================================
# record_psr.py  Supply rejection from 10 Hz to 10 MHz
# ============================================================================

import os

import numpy as np

from meas import record_op, wrdata
from meas.errors import DataError, OutOfRange
from meas.waveform import interpolate, log_scale

BAND = (10.0, 10e6)                          # Hz
POINTS = {"10": 10.0, "100": 100.0, "1k": 1e3, "10k": 10e3, "100k": 100e3,
          "1m": 1e6, "10m": 10e6}           # Hz


def rejection(vout, vin):
    if np.any(vin == 0) or np.any(vout == 0):
        raise DataError("V(vout) or V(vin) is zero at a sweep point")
    return -20 * np.log10(np.abs(vout / vin))


def measure(frequency, vout, vin):
    log_frequency = log_scale(frequency)
    rejection_db = rejection(vout, vin)
    low, high = BAND
    # 1 ppm of slack for the sweep's rounded end points
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise OutOfRange(f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz "
                         f"does not cover {low:g} to {high:g} Hz")

    figures = {}
    for name, point in POINTS.items():
        target = min(max(np.log10(point), log_frequency[0]), log_frequency[-1])
        figures[f"psr_{name}_db"] = interpolate(log_frequency, rejection_db,
                                                target, "psr")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    worst = int(np.argmin(np.where(inside, rejection_db, np.inf)))
    figures["psr_min_db"] = float(rejection_db[worst])
    figures["psr_min_hz"] = float(frequency[worst])
    return figures


def main(run_dir):
    figures = record_op.read(run_dir)
    record = wrdata.read(os.path.join(run_dir, "psr.dat"), scale="frequency")
    figures.update(measure(record["frequency"],
                           record.complex_column("v(vout)"),
                           record.complex_column("v(vin)")))
    return figures
