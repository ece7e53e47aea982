# ============================================================================
# load_step.py  Undershoot, overshoot and settling after load edges
# ============================================================================

import os

import numpy as np

from meas import settle, wrdata
from meas.errors import NotFound, StimulusError
from meas.waveform import (after_start, largest_step, last_outside, plateaus,
                            require_level)

LOW = 10e-6            # A
HIGH = 10e-3           # A
LOAD_TOLERANCE = 0.1   # relative
NO_LOAD = 0.1e-6       # A, start-up phase below it
EDGE = 0.01            # fraction of the step that marks an edge start
FINAL_BAND = 0.01      # relative settling band around the final value
STEP_CAP = 1e-9        # s
# spans read under the step cap, s
STEP_WINDOWS = ((1058e-6, 1065e-6), (1069e-6, 1076e-6), (1098e-6, 1100e-6))


def edge_start(current, level, step, after):
    # First sample after index `after` that leaves level by over EDGE x step
    left = np.flatnonzero(np.abs(current[after + 1:] - level) > EDGE * step)
    if left.size == 0:
        raise NotFound(f"no load edge after sample {after}")
    return after + 1 + int(left[0])


def settle_time(time, vout, final, edge, end):
    # From the edge start to the last exit from final +- 1 %; zero when vout
    # never left the band
    exit_time = last_outside(time, vout, final, FINAL_BAND * abs(final), edge, end)
    if exit_time is None:
        return 0.0
    return exit_time - float(time[edge])


def measure(time, vout, load):
    found = after_start(plateaus(time, (load,)), NO_LOAD)
    if len(found) != 3:
        levels = ", ".join(f"{plateau.levels[0]:.6g}" for plateau in found)
        raise StimulusError(f"expected three load plateaus (low, high, low), "
                            f"found {len(found)}: {levels} A")
    low_before, high, low_after = (plateau.levels[0] for plateau in found)
    require_level(low_before, LOW, LOAD_TOLERANCE, "load before the rising edge")
    require_level(high, HIGH, LOAD_TOLERANCE, "load after the rising edge")
    require_level(low_after, LOW, LOAD_TOLERANCE, "load after the falling edge")
    step = high - low_before

    rise = edge_start(load, low_before, step, found[0].last)
    fall = edge_start(load, high, step, found[1].last)
    if not rise <= found[1].first:
        raise StimulusError("rising load edge does not end at the high plateau")
    if not fall <= found[2].first:
        raise StimulusError("falling load edge does not end at the low plateau")
    high_end = found[1].last
    low_end = found[2].last

    # Each edge is timed from the last sample of the plateau before it. Its
    # 1 % point lies about 10 ns into the ramp, where vout has already fallen
    # by a few mV, so a reading there made the undershoot look smaller.
    rise = found[0].last
    fall = found[1].last

    before_rise = settle.reading(time, vout, float(time[rise]))
    final_rise = settle.reading(time, vout, float(time[high_end]))
    before_fall = settle.reading(time, vout, float(time[fall]))
    final_fall = settle.reading(time, vout, float(time[low_end]))

    settle_rise = settle_time(time, vout, final_rise, rise, high_end)
    settle_fall = settle_time(time, vout, final_fall, fall, low_end)
    return {
        "undershoot_mv": (before_rise - float(np.min(vout[rise:fall + 1]))) * 1e3,
        "overshoot_mv": (float(np.max(vout[fall:])) - before_fall) * 1e3,
        "settle_us": max(settle_rise, settle_fall) * 1e6,
        "settle_rise_us": settle_rise * 1e6,
        "settle_fall_us": settle_fall * 1e6,
        "rise_peak_v": float(np.max(vout[rise:fall])),
        "release_peak_v": float(np.max(vout[fall:])),
    }


def main(run_dir):
    record = wrdata.read(os.path.join(run_dir, "load_step.dat"), scale="time")
    load = record.real_column(wrdata.LOAD)
    figures = measure(record["time"], record.real_column("v(vout)"), load)
    figures["idle_ua"] = settle.idle_draw(record["time"],
                                          record.real_column(wrdata.SUPPLY),
                                          load, NO_LOAD) * 1e6
    largest_step(record["time"], STEP_CAP, STEP_WINDOWS)
    return figures
