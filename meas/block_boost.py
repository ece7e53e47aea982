# ============================================================================
# block_boost.py  Pull-down pulses, bleeder and idle current of the boost
# ============================================================================

import math
import os

import numpy as np

from meas import wrdata
from meas.errors import (BadOperatingPoint, NotFound, NotSettled, OutOfRange,
                         StimulusError)
from meas.waveform import crossing, mean_over, require_level

LEVEL = 1.5            # V, vout at rest
STEP = 0.15            # V, each step of vout
STEP_TOLERANCE = 0.1   # relative, on the level of each plateau's step
EDGE = 1e-6            # s, length of an edge
IDLE = 10e-6           # s, idle window before the first edge
IDLE_SPREAD = 0.01     # relative, allowed drift of the idle supply current
FIRED = 1e-6           # A above the edge's start that counts as firing
ARM = 0.2              # of the edge's peak: a pulse starts above this
REARM = 0.1            # of the edge's peak: the next pulse needs a fall below
REFERENCE_OFF = 50e-9  # A a branch, a reference in its zero-current state
BRANCHES = 2           # reference branches fed through the bias meter

# Edges in the order the bench drives them: half-step level and direction
SEQUENCE = (("droop", -1), ("recovery", +1), ("rise", +1), ("return", -1))
HALF_LEVELS = {"droop": LEVEL - STEP / 2, "recovery": LEVEL - STEP / 2,
               "rise": LEVEL + STEP / 2, "return": LEVEL + STEP / 2}


def find_edges(time, vout):
    # Moment each edge passes its half-step level
    found = []
    for level in sorted(set(HALF_LEVELS.values())):
        above = vout > level
        for index in np.flatnonzero(above[1:] != above[:-1]) + 1:
            direction = 1 if above[index] else -1
            found.append((crossing(time, vout, level, index), level, direction))
    found.sort()
    expected = [(HALF_LEVELS[name], direction) for name, direction in SEQUENCE]
    seen = [(level, direction) for _, level, direction in found]
    if seen != expected:
        described = ", ".join(f"{'up' if direction > 0 else 'down'} through "
                              f"{level:.4g} V" for level, direction in seen)
        raise StimulusError(f"vout edges are [{described or 'none'}], expected "
                            f"a step down by {STEP * 1e3:g} mV and back, then "
                            f"up by {STEP * 1e3:g} mV and back")
    moments = {name: moment for (name, _), (moment, _, _) in zip(SEQUENCE, found)}

    # plateau levels between edges
    plateaus = (("before the droop", time[0], moments["droop"], LEVEL),
                ("low plateau", moments["droop"], moments["recovery"], LEVEL - STEP),
                ("middle plateau", moments["recovery"], moments["rise"], LEVEL),
                ("high plateau", moments["rise"], moments["return"], LEVEL + STEP))
    for what, start, stop, target in plateaus:
        value = float(np.interp((start + stop) / 2, time, vout))
        if abs(value - target) > STEP_TOLERANCE * STEP:
            raise StimulusError(f"vout on the {what} is {value:.6g} V, expected "
                                f"{target:.6g} V within "
                                f"{STEP_TOLERANCE * STEP * 1e3:g} mV")
    return moments


def windows(time, moments):
    # From one edge's start to the next edge's start, the last to the end
    names = [name for name, _ in SEQUENCE]
    starts = [moments[name] - EDGE for name in names]
    stops = starts[1:] + [float(time[-1])]
    return {name: (time >= start) & (time <= stop)
            for name, start, stop in zip(names, starts, stops)}


def count_pulses(current, start_level):
    # Distinct pulses above start_level, with hysteresis between ARM and REARM
    current = np.asarray(current, dtype=float)
    height = float(np.max(current)) - start_level
    if height < FIRED:
        return 0
    armed, pulses = True, 0
    for value in current - start_level:
        if armed and value > ARM * height:
            pulses += 1
            armed = False
        elif not armed and value < REARM * height:
            armed = True
    return pulses


def decay_time(time, current, start_level):
    # Peak of a pulse and the time from it to 1/e of its height
    peak_index = int(np.argmax(current))
    peak = float(current[peak_index])
    if peak - start_level < FIRED:
        raise NotFound(f"bleeder did not fire: the vout pin peaks at "
                       f"{peak * 1e6:.4g} uA against {start_level * 1e6:.4g} uA "
                       f"before the rise")
    target = start_level + (peak - start_level) / math.e
    below = np.flatnonzero(current[peak_index:] < target)
    if below.size == 0:
        raise NotFound(f"bleeder current is still above {target * 1e6:.4g} uA "
                       f"(1/e of its peak) when the next edge starts")
    index = peak_index + int(below[0])
    moment = crossing(time, current, target, index)
    return peak, moment - float(time[peak_index])


def measure_idle(time, vout, supply, output, reference, moments):
    stop = moments["droop"] - EDGE
    start = stop - IDLE
    if start < time[0]:
        raise OutOfRange(f"the first edge starts at {stop * 1e6:.4g} us, "
                         f"{IDLE * 1e6:g} us of idle are needed before it")
    inside = (time >= start) & (time <= stop)
    require_level(mean_over(time, vout, start, stop, "vout"), LEVEL, 1e-3,
                  "idle vout")
    branch = mean_over(time, reference, start, stop, "reference current") / BRANCHES
    if not branch > REFERENCE_OFF:
        raise BadOperatingPoint(f"reference carries {branch:.3g} A a branch, "
                                f"it is in its zero-current state")

    drawn = mean_over(time, supply, start, stop, "vin current")
    if not drawn > 0:
        raise StimulusError(f"vin current reads {drawn:.3g} A, the meter must "
                            f"read the current drawn from vin, positive")
    spread = float(np.ptp(supply[inside]))
    if spread > IDLE_SPREAD * drawn:
        raise NotSettled(f"vin current moves {spread * 1e9:.3g} nA over the idle "
                         f"window, more than {IDLE_SPREAD * 100:g} % of "
                         f"{drawn * 1e6:.4g} uA")
    return {"idle_vin_ua": drawn * 1e6,
            "idle_vout_na": mean_over(time, output, start, stop, "vout current") * 1e9}


def measure(time, vout, supply, output, gate, reference):
    moments = find_edges(time, vout)
    spans = windows(time, moments)
    figures = {}

    droop = spans["droop"]
    start_level = float(gate[droop][0])
    figures["pulldown_peak_ua"] = (float(np.max(gate[droop])) - start_level) * 1e6
    figures["droop_pulses"] = float(count_pulses(gate[droop], start_level))
    returning = spans["return"]
    figures["return_pulses"] = float(count_pulses(gate[returning],
                                                  float(gate[returning][0])))

    rise = spans["rise"]
    start_level = float(output[rise][0])
    peak, decay = decay_time(time[rise], output[rise], start_level)
    figures["bleeder_peak_ua"] = (peak - start_level) * 1e6
    figures["bleeder_decay_us"] = decay * 1e6

    figures.update(measure_idle(time, vout, supply, output, reference, moments))
    return figures


def main(run_dir):
    record = wrdata.read(os.path.join(run_dir, "boost.dat"), scale="time")
    return measure(record["time"], record.real_column("v(vout)"),
                   record.real_column("i(vboostmeter)"),
                   record.real_column("i(voutmeter)"),
                   record.real_column("i(vgatemeter)"),
                   record.real_column("i(vrefmeter)"))
