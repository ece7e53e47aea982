# ============================================================================
# waveform.py  Interpolation, crossings, plateaus, means and step checks
# ============================================================================

from dataclasses import dataclass

import numpy as np

from meas.errors import DataError, NotFound, OutOfRange, StimulusError


def interpolate(x, y, x_at, what="value"):
    # Linear in x; x non-decreasing
    if not x[0] <= x_at <= x[-1]:
        raise OutOfRange(f"{what}: {x_at:.6g} lies outside the recorded range "
                         f"{x[0]:.6g} to {x[-1]:.6g}")
    return float(np.interp(x_at, x, y))


def crossing(x, y, level, index):
    # x where y passes level between samples index-1 and index
    y0, y1 = float(y[index - 1]), float(y[index])
    if y1 == y0:
        return float(x[index])
    fraction = (level - y0) / (y1 - y0)
    if not 0.0 <= fraction <= 1.0:
        raise NotFound(f"level {level:.6g} is not between samples "
                       f"{index - 1} and {index}")
    return float(x[index - 1] + fraction * (x[index] - x[index - 1]))


def last_outside(time, value, center, band, first, last):
    # Time value last re-enters center +- band within samples first..last;
    # None when no sample there lies outside the band
    segment = np.abs(value[first:last + 1] - center) > band
    if not segment.any():
        return None
    index = first + int(np.flatnonzero(segment)[-1])
    if index == last:
        raise NotFound(f"output is still outside {center:.6g} +- {band:.3g} "
                       f"at t = {time[last] * 1e6:.6g} us")
    side = 1.0 if value[index] > center else -1.0
    return crossing(time, value, center + side * band, index + 1)


def mean_over(time, value, start, stop, what="value"):
    # Time-weighted mean over [start, stop]
    if not stop > start:
        raise OutOfRange(f"{what}: empty averaging window")
    low = interpolate(time, value, start, what)
    high = interpolate(time, value, stop, what)
    inner = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inner], [stop]))
    samples = np.concatenate(([low], value[inner], [high]))
    area = np.sum((samples[1:] + samples[:-1]) * 0.5 * np.diff(moments))
    return float(area / (stop - start))


@dataclass
class Plateau:
    first: int
    last: int
    levels: tuple


def plateaus(time, columns, relative=1e-6, floor=1e-9, shortest=100e-9):
    # Maximal runs over which every column stays at its run's first value,
    # lasting at least `shortest` seconds, so that densely sampled ramps give
    # none; tolerance per column: relative * |value| + floor * max |column|;
    # levels are the values at the run's last sample
    columns = [np.asarray(column, dtype=float) for column in columns]
    floors = [floor * float(np.max(np.abs(column))) for column in columns]
    lists = [column.tolist() for column in columns]
    found = []
    start = 0
    count = len(time)
    for index in range(1, count + 1):
        ended = index == count
        if not ended:
            for values, column_floor in zip(lists, floors):
                level = values[start]
                if abs(values[index] - level) > relative * abs(level) + column_floor:
                    ended = True
                    break
        if ended:
            if time[index - 1] - time[start] >= shortest:
                levels = tuple(values[index - 1] for values in lists)
                found.append(Plateau(start, index - 1, levels))
            start = index
    return found


def require_level(value, target, relative, what):
    if not abs(value - target) <= relative * abs(target):
        raise StimulusError(f"{what} is {value:.6g}, expected {target:.6g} "
                            f"within {relative * 100:g} %")
    return value


def log_scale(frequency):
    # log10 of a positive, strictly increasing frequency sweep
    if np.any(frequency <= 0):
        raise DataError("frequency sweep holds a point at or below 0 Hz")
    if np.any(np.diff(frequency) <= 0):
        raise DataError("frequency sweep is not strictly increasing")
    return np.log10(frequency)


def after_start(found, threshold, column=0):
    # Drops the leading plateaus whose level in `column` is within threshold
    # of zero: a start-up phase at no load before the measured sequence
    index = 0
    while index < len(found) and abs(found[index].levels[column]) <= threshold:
        index += 1
    return found[index:]


def largest_step(time, cap, windows, slack=1e-3):
    # Largest time step that overlaps any (start, stop) window; fails above
    # cap. wrdata writes every accepted point, so this is ngspice's own step.
    # A step within `slack` of the cap passes, because the printed times
    # round a step that ngspice held at the cap to a few fs above it.
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise DataError("time: fewer than two samples")
    if not np.all(np.isfinite(time)):
        raise DataError("time: non-finite sample")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise DataError(f"time is not strictly increasing at sample "
                        f"{index + 1} (t = {time[index + 1] * 1e6:.6g} us)")
    if not cap > 0:
        raise OutOfRange(f"step cap {cap:.6g} s is not positive")

    windows = list(windows)
    if not windows:
        raise OutOfRange("no window to check the time step in")
    largest = 0.0
    for start, stop in windows:
        if not stop > start:
            raise OutOfRange(f"step window {start * 1e6:.6g} to "
                             f"{stop * 1e6:.6g} us is empty")
        if start < time[0] or stop > time[-1]:
            raise OutOfRange(f"step window {start * 1e6:.6g} to "
                             f"{stop * 1e6:.6g} us lies outside the record, "
                             f"{time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us")
        inside = (time[1:] > start) & (time[:-1] < stop)
        over = np.flatnonzero(inside & (steps > cap * (1 + slack)))
        if over.size:
            index = int(over[0])
            raise DataError(f"time step of {steps[index] * 1e9:.4g} ns at "
                            f"t = {time[index] * 1e6:.6g} us exceeds the "
                            f"{cap * 1e9:.4g} ns cap in the window "
                            f"{start * 1e6:.6g} to {stop * 1e6:.6g} us")
        largest = max(largest, float(np.max(steps[inside])))
    return largest
