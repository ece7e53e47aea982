# ============================================================================
# block_amplifier.py  Open-loop gain, offset and gm of the error amplifier
# ============================================================================

import math
import os

import numpy as np

from meas import wrdata
from meas.errors import DataError, NotFound, StimulusError
from meas.waveform import crossing

# Pass current at each tail: 10 uA of load plus the 5 uA divider, and 10 mA
PASS_CURRENT = {"light": 15e-6, "full": 10e-3}   # A
SPAN = 5             # samples each side of a point for the slope fit
FLAT = 1e-6          # V, allowed drift of a held or fixed node over a sweep


def single_crossing(x, y, level, what):
    # x where y passes level; exactly one pass allowed
    above = y > level
    changes = np.flatnonzero(above[1:] != above[:-1]) + 1
    if changes.size == 0:
        raise NotFound(f"{what} never passes {level:.6g} over the sweep "
                       f"({float(np.min(y)):.6g} to {float(np.max(y)):.6g})")
    if changes.size > 1:
        raise NotFound(f"{what} passes {level:.6g} {changes.size} times "
                       f"over the sweep, once expected")
    index = int(changes[0])
    return index, crossing(x, y, level, index)


def local_slope(x, y, index, what):
    # Least-squares slope over SPAN samples each side of index
    first, last = index - SPAN, index + SPAN
    if first < 0 or last >= len(x):
        raise NotFound(f"{what}: the point at sample {index} lies within "
                       f"{SPAN} samples of the sweep's end")
    return float(np.polyfit(x[first:last + 1], y[first:last + 1], 1)[0])


def sweep_input(inp, inn, what):
    if np.any(np.diff(inp) <= 0):
        raise DataError(f"{what}: v(inp) does not rise strictly over the sweep")
    if float(np.ptp(inn)) > FLAT:
        raise StimulusError(f"{what}: v(inn) moves by {float(np.ptp(inn)):.3g} V, "
                            f"it must stay fixed")


def measure(free, held, target):
    inp, inn, out, passing, tail_meter = free
    sweep_input(inp, inn, "free sweep")
    index, point = single_crossing(inp, passing, target, "pass current")

    gain = local_slope(inp, out, index, "gain")
    if not gain > 0:
        raise StimulusError(f"output moves {gain:.3g} V/V with inp, it must "
                            f"rise: inp and inn look swapped")
    offset = point - float(np.interp(point, inp, inn))
    tail = float(np.interp(point, inp, tail_meter))
    if not tail > 0:
        raise StimulusError(f"tail current reads {tail:.3g} A, the sink must "
                            f"draw current out of the tail node")

    held_inp, held_inn, held_out, hold, _ = held
    sweep_input(held_inp, held_inn, "held sweep")
    if float(np.ptp(held_out)) > FLAT:
        raise StimulusError(f"held output moves by {float(np.ptp(held_out)):.3g} V "
                            f"over the sweep, it is not held")
    level = float(held_out[0])
    bracket = out[index - 1:index + 1]
    if not float(np.min(bracket)) - FLAT <= level <= float(np.max(bracket)) + FLAT:
        raise StimulusError(f"output held at {level:.6g} V, the free output "
                            f"passes {target:.6g} A of pass current between "
                            f"{float(bracket[0]):.6g} and {float(bracket[1]):.6g} V")
    zero, _ = single_crossing(held_inp, hold, 0.0, "held output current")
    gm = local_slope(held_inp, hold, zero, "gm")
    if not gm > 0:
        raise StimulusError(f"held output current moves {gm:.3g} A/V with inp, "
                            f"it must rise")

    return {"gain_db": 20 * math.log10(gain), "offset_mv": offset * 1e3,
            "gm_us": gm * 1e6, "tail_ua": tail * 1e6}


def read_sweep(path, current):
    record = wrdata.read(path, scale="v-sweep")
    return tuple(record.real_column(name)
                 for name in ("v(inp)", "v(inn)", "v(out)", current, "i(vtailmeter)"))


def main(run_dir):
    figures = {}
    for case, target in PASS_CURRENT.items():
        free = read_sweep(os.path.join(run_dir, f"amplifier_{case}.dat"),
                          "i(vpassmeter)")
        held = read_sweep(os.path.join(run_dir, f"amplifier_{case}_held.dat"),
                          "i(vhold)")
        for name, value in measure(free, held, target).items():
            quantity, unit = name.split("_")
            figures[f"{quantity}_{case}_{unit}"] = value
    return figures
