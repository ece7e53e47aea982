# ============================================================================
# dropout.py  Dropout voltage from a falling input ramp
# ============================================================================

import os

import numpy as np

from meas import settle, wrdata
from meas.errors import NotFound, StimulusError
from meas.waveform import crossing, largest_step

VIN_REFERENCE = 1.95   # V
VIN_TOLERANCE = 1e-3   # V
DROP = 0.01            # relative fall of vout that marks dropout
STEP_CAP = 20e-9       # s, the deck's coarse step
STEP_WINDOWS = ((0.0, 240e-6),)   # s, the whole record


def measure(time, vin, vout):
    top = float(np.max(vin))
    # The ramp may start above 1.95 V, since the pin sits a few mV below
    # the bench source behind its series resistance
    if top < VIN_REFERENCE - VIN_TOLERANCE:
        raise StimulusError(f"vin peaks at {top:.6g} V, it must reach "
                            f"{VIN_REFERENCE:g} V within "
                            f"{VIN_TOLERANCE * 1e3:g} mV")
    level = min(VIN_REFERENCE, top)

    # Reference: last instant at vin = 1.95 V before it falls
    index = int(np.argmax(vin))
    while index + 1 < len(vin) and vin[index + 1] >= level:
        index += 1
    if vin[index] > level and index + 1 < len(vin):
        t_reference = crossing(time, vin, level, index + 1)
    else:
        t_reference = float(time[index])
    reference = settle.reading(time, vout, t_reference)

    # Dropout: first fall of vout below 99 % while vin falls
    lowest = index + int(np.argmin(vin[index:]))
    threshold = (1 - DROP) * reference
    below = np.flatnonzero(vout[index + 1:lowest + 1] < threshold)
    if below.size == 0:
        raise NotFound(f"vout never falls below {threshold:.6g} V while vin "
                       f"falls to {vin[lowest]:.6g} V")
    point = index + 1 + int(below[0])
    vin_point = crossing(vin, vout, threshold, point)
    return {"dropout_mv": (vin_point - threshold) * 1e3,
            "vout_195_v": reference}


def main(run_dir):
    record = wrdata.read(os.path.join(run_dir, "dropout.dat"), scale="time")
    figures = measure(record["time"], record.real_column("v(vin)"),
                      record.real_column("v(vout)"))
    largest_step(record["time"], STEP_CAP, STEP_WINDOWS)
    return figures
