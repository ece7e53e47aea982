# ============================================================================
# settle.py  Settling detector for operating readings
# ============================================================================

import math

import numpy as np

from meas.errors import DataError, NotSettled, StimulusError
from meas.waveform import after_start, interpolate, plateaus

WINDOW = 2e-6        # s
SLOPE = 1e3          # V/s, that is 1 mV/us
BAND = 0.005         # relative to the reading
MIN_SAMPLES = 5      # samples inside the window
GRID = 1001          # points of the time-uniform resampling

IDLE_WINDOW = 100e-6  # s
IDLE_BAND = 0.005     # relative to the supply current read


def window_slope(time, value, start, stop):
    # Least-squares slope on a time-uniform resampling, so that dense
    # time steps do not weigh more than sparse ones
    grid = np.linspace(start, stop, GRID)
    resampled = np.interp(grid, time, value)
    centred = grid - grid.mean()
    return float(np.sum(centred * (resampled - resampled.mean()))
                 / np.sum(centred * centred))


def reading(time, value, t_read, window=WINDOW, slope=SLOPE, band=BAND,
            min_samples=MIN_SAMPLES, name="vout"):
    start = t_read - window
    if t_read > time[-1] or t_read < time[0]:
        raise DataError(f"{name}: reading at t = {t_read * 1e6:.6g} us lies "
                        f"outside the record ({time[0] * 1e6:.6g} to "
                        f"{time[-1] * 1e6:.6g} us)")
    if time[0] > start + 1e-9 * window:
        raise DataError(f"{name}: record starts at {time[0] * 1e6:.6g} us, the "
                        f"{window * 1e6:g} us settling window before "
                        f"t = {t_read * 1e6:.6g} us is not covered")
    start = max(start, float(time[0]))
    inside = (time >= start) & (time <= t_read)
    if int(inside.sum()) < min_samples:
        raise DataError(f"{name}: only {int(inside.sum())} samples in the "
                        f"{window * 1e6:g} us window before t = "
                        f"{t_read * 1e6:.6g} us, at least {min_samples} needed")

    value_read = interpolate(time, value, t_read, name)
    fitted = window_slope(time, value, start, t_read)
    where = (f"{name} not settled at t = {t_read * 1e6:.6g} us: slope "
             f"{fitted * 1e-3:.3g} mV/us over the last {window * 1e6:g} us")
    if not abs(fitted) < slope:
        raise NotSettled(f"{where} (limit {slope * 1e-3:g} mV/us)")

    samples = np.concatenate(([interpolate(time, value, start, name)],
                              value[inside]))
    moments = np.concatenate(([start], time[inside]))
    deviation = np.abs(samples - value_read)
    worst = int(np.argmax(deviation))
    if deviation[worst] > band * abs(value_read):
        raise NotSettled(f"{where}; at t = {moments[worst] * 1e6:.6g} us it lies "
                         f"{deviation[worst] / abs(value_read) * 100:.3g} % from "
                         f"the reading {value_read:.6g} (band {band * 100:g} %)")
    return value_read


def idle_draw(time, supply, load, no_load):
    # Supply current less the load at the end of the first load plateau after
    # start-up. The supply must have stayed within IDLE_BAND of its reading
    # for IDLE_WINDOW, so that a helper still decaying from start-up shows;
    # the band alone judges it, since the supply has no slope limit of its own.
    found = after_start(plateaus(time, (load,)), no_load)
    if not found:
        raise StimulusError("no load plateau after start-up")
    first = found[0]
    load_level = first.levels[0]
    drawn = reading(time, supply, float(time[first.last]), window=IDLE_WINDOW,
                    slope=math.inf, band=IDLE_BAND, name="supply current")
    if not drawn > load_level:
        raise StimulusError(f"supply current {drawn:.6g} A is not above the "
                            f"load current {load_level:.6g} A; it must be the "
                            f"current drawn from vin, positive")
    return drawn - load_level
