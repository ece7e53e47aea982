# ============================================================================
# settle.py  Settling detector for operating readings
# ============================================================================

import numpy as np

from meas.errors import DataError, NotSettled
from meas.waveform import interpolate

WINDOW = 2e-6        # s
SLOPE = 1e3          # V/s, that is 1 mV/us
BAND = 0.005         # relative to the reading
MIN_SAMPLES = 5      # samples inside the window
GRID = 1001          # points of the time-uniform resampling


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
