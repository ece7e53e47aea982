# ============================================================================
# regulation.py  Output error and reference gain over load plateaus
# ============================================================================

import os

from meas import settle, wrdata
from meas.errors import NotFound, StimulusError
from meas.waveform import after_start, largest_step, plateaus

NOMINAL = 1.5                                   # V, vref x 5/3
LOADS = {"10u": 10e-6, "1m": 1e-3, "10m": 10e-3}  # A
LOAD_TOLERANCE = 0.1                            # relative
NO_LOAD = 0.1e-6                                # A, start-up phase below it
VREF_BASE = 0.9                                 # V
VREF_STEP = 0.91                                # V
VREF_TOLERANCE = 1e-3                           # V
STEP_CAP = 50e-9                                # s, the deck's coarse step
STEP_WINDOWS = ((0.0, 230e-6),)                 # s, the whole record


def load_name(current):
    name = min(LOADS, key=lambda key: abs(current - LOADS[key]) / LOADS[key])
    if abs(current - LOADS[name]) <= LOAD_TOLERANCE * LOADS[name]:
        return name
    return None


def measure(time, vout, vref, load):
    found = after_start(plateaus(time, (load, vref)), NO_LOAD)
    if not found:
        raise NotFound("no plateau of constant load and reference found")

    readings = []
    for plateau in found:
        current, reference = plateau.levels
        end = float(time[plateau.last])
        name = load_name(current)
        if name is None:
            raise StimulusError(f"plateau ending at t = {end * 1e6:.6g} us: load "
                                f"{current:.6g} A is not within 10 % of "
                                f"10 uA, 1 mA or 10 mA")
        if abs(reference - VREF_BASE) <= VREF_TOLERANCE:
            stepped = False
        elif abs(reference - VREF_STEP) <= VREF_TOLERANCE:
            stepped = True
        else:
            raise StimulusError(f"plateau ending at t = {end * 1e6:.6g} us: "
                                f"reference {reference:.6g} V is neither "
                                f"{VREF_BASE:g} V nor {VREF_STEP:g} V")
        value = settle.reading(time, vout, end)
        readings.append((name, stepped, reference, value))

    figures = {}
    errors = {}
    for name, stepped, _, value in readings:
        if not stepped:
            error = abs(value - NOMINAL) / NOMINAL * 100
            errors[name] = max(errors.get(name, error), error)
    missing = [name for name in LOADS if name not in errors]
    if missing:
        raise NotFound(f"no {VREF_BASE:g} V plateau at load "
                       f"{', '.join(missing)}")
    figures["error_pct"] = max(errors.values())
    for name in LOADS:
        figures[f"error_{name}_pct"] = errors[name]

    steps = [index for index, reading in enumerate(readings) if reading[1]]
    if len(steps) != 1:
        raise NotFound(f"expected one {VREF_STEP:g} V reference plateau, "
                       f"found {len(steps)}")
    step = steps[0]
    name, _, reference, value = readings[step]
    before = [reading for reading in readings[:step]
              if reading[0] == name and not reading[1]]
    if not before:
        raise NotFound(f"no {VREF_BASE:g} V plateau at load {name} before "
                       f"the reference step")
    _, _, base_reference, base_value = before[-1]
    figures["ref_gain"] = (value - base_value) / (reference - base_reference)
    return figures


def main(run_dir):
    record = wrdata.read(os.path.join(run_dir, "regulation.dat"), scale="time")
    figures = measure(record["time"], record.real_column("v(vout)"),
                      record.real_column("v(vrefsrc)"),
                      record.real_column(wrdata.LOAD))
    largest_step(record["time"], STEP_CAP, STEP_WINDOWS)
    return figures
