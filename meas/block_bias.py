# ============================================================================
# block_bias.py  Reference over temperature and the sensor's tail curve
# ============================================================================

import os

import numpy as np

from meas import wrdata
from meas.errors import BadOperatingPoint, DataError, OutOfRange, StimulusError
from meas.waveform import interpolate

# pass current points, A, and their names
PASS_POINTS = ((10e-6, "10u"), (30e-6, "30u"), (100e-6, "100u"),
               (300e-6, "300u"), (1e-3, "1m"), (3e-3, "3m"), (10e-3, "10m"))
RATIO_POINTS = ("1m", "10m")
TEMPERATURES = ((-20.0, "m20c"), (27.0, "27c"), (85.0, "85c"))   # C
REFERENCE_OFF = 50e-9   # A a branch, a reference in its zero-current state
FLOOR_OFF     = 20e-9   # A, tail floor of a sensor whose reference is off
BRANCHES      = 2       # reference branches fed from the bias cell's vin


def measure_sensor(passing, tail_meter):
    tail = np.asarray(tail_meter, dtype=float)
    if not np.all(tail > 0):
        raise StimulusError("tail current reads at or below zero; the tail pin "
                            "must sink current from the 0.5 V node")

    # Leakage of a pass that is off wanders by a few pA, so the curve needs
    # to rise strictly only from half the lowest point on.
    used = np.flatnonzero(passing >= PASS_POINTS[0][0] / 2)
    if used.size == 0:
        raise OutOfRange(f"pass current stays below "
                         f"{PASS_POINTS[0][0] / 2:.3g} A over the sweep")
    rising, following = passing[used[0]:], tail[used[0]:]
    if np.any(np.diff(rising) <= 0):
        raise DataError("pass current does not rise strictly over the sweep")

    # The first point has the gate at vin and the pass off.
    floor = float(tail[0])
    if not floor > FLOOR_OFF:
        raise BadOperatingPoint(f"tail floor is {floor:.3g} A, the sensor's "
                                f"reference is in its zero-current state")
    figures = {"floor_ua": floor * 1e6, "pass_off_ua": float(passing[0]) * 1e6}
    readings = {}
    for current, name in PASS_POINTS:
        value = interpolate(rising, following, current, "pass current (A)")
        readings[name] = (current, value)
        figures[f"tail_{name}_ua"] = value * 1e6
    for name in RATIO_POINTS:
        current, value = readings[name]
        sensed = value - floor
        if not sensed > 0:
            raise StimulusError(f"tail at {name} of pass current is not above "
                                f"the floor ({value:.3g} against {floor:.3g} A)")
        figures[f"ratio_{name}"] = current / sensed
    return figures


def measure_reference(temperature, supply):
    if np.any(np.diff(temperature) <= 0):
        raise DataError("temperature does not rise strictly over the sweep")
    reference = np.asarray(supply, dtype=float) / BRANCHES
    weakest = int(np.argmin(reference))
    if not reference[weakest] > REFERENCE_OFF:
        raise BadOperatingPoint(f"reference carries {reference[weakest]:.3g} A "
                                f"a branch at {float(temperature[weakest]):g} C, "
                                f"it is in its zero-current state")
    figures = {}
    for value, name in TEMPERATURES:
        reading = interpolate(temperature, reference, value, "temperature (C)")
        figures[f"iref_{name}_ua"] = reading * 1e6
    room = interpolate(temperature, reference, 27.0, "temperature (C)")
    figures["iref_spread_pct"] = float(np.ptp(reference)) / room * 100
    return figures


def main(run_dir):
    sensor = wrdata.read(os.path.join(run_dir, "bias_sensor.dat"), scale="v-sweep")
    reference = wrdata.read(os.path.join(run_dir, "bias_reference.dat"),
                            scale="temp-sweep")
    figures = measure_reference(reference["temp-sweep"],
                                reference.real_column("i(vrefmeter)"))
    figures.update(measure_sensor(sensor.real_column("i(vpassmeter)"),
                                  sensor.real_column("i(vtailmeter)")))
    return figures
