# ============================================================================
# sensor.py  Gate sensor's tail against the pass current
# ============================================================================

import os

import numpy as np

from meas import wrdata
from meas.errors import DataError, NotFound

LIGHT = 10e-6   # A
FULL = 10e-3    # A


def tail_from_steered(high_gate, low_gate):
    # Each steered copy carries the whole tail, out of the gate pin on the
    # high side and into it on the low side
    return (np.asarray(low_gate, float) - np.asarray(high_gate, float)) / 2


def fit(i_pass, i_tail, light=LIGHT, full=FULL):
    # tail = floor + pass / ratio, exact at the lightest and the full load;
    # the tracking error is the worst between them
    i_pass = np.asarray(i_pass, float)
    i_tail = np.asarray(i_tail, float)
    # leakage below the load range may sit flat
    if len(i_pass) != len(i_tail):
        raise DataError("pass and tail currents differ in length")
    upper = i_pass >= light / 2
    i_pass, i_tail = i_pass[upper], i_tail[upper]
    if np.any(np.diff(i_pass) <= 0):
        raise DataError("pass current does not rise along the sensor sweep")
    if not (len(i_pass) and i_pass[0] <= light and i_pass[-1] >= full):
        raise NotFound(f"sensor sweep does not span {light:g} to {full:g} A")
    keep = (i_pass >= light) & (i_pass <= full)
    if np.any(i_tail[keep] <= 0):
        raise DataError("tail current is not positive in the load range")
    tail_light = float(np.interp(light, i_pass, i_tail))
    tail_full = float(np.interp(full, i_pass, i_tail))
    inverse = (tail_full - tail_light) / (full - light)
    floor = tail_light - inverse * light
    if floor < 0 or inverse <= 0:
        raise DataError(f"sensor fit gives floor {floor:g} A and slope {inverse:g}")
    error = (floor + inverse * i_pass[keep]) / i_tail[keep] - 1
    return {"tail_floor": float(floor), "sensor_ratio": float(1 / inverse),
            "sensor_fit_error_pct": float(100 * np.max(np.abs(error)))}


def main(run_dir):
    record = wrdata.read(os.path.join(run_dir, "sensor.dat"))
    i_pass = record.real_column("i(vpass_in)")
    i_tail = tail_from_steered(record.real_column("i(vhigh_gate)"),
                               record.real_column("i(vlow_gate)"))
    figures = fit(i_pass, i_tail)
    return {"ratio": figures["sensor_ratio"],
            "floor_ua": 1e6 * figures["tail_floor"],
            "tracking_pct": figures["sensor_fit_error_pct"],
            "tail_full_ua": 1e6 * float(np.interp(FULL, i_pass, i_tail))}
