# ============================================================================
# test_waveform.py  Tests of the shared waveform helpers
# ============================================================================

import numpy as np
import pytest

from meas import waveform
from meas.errors import DataError, NotFound, OutOfRange, StimulusError


def test_plateaus_split_at_ramps_of_either_column():
    # 0.9 V for 5 us, 1 us ramp sampled every 0.1 ns to 0.91 V, then 4 us
    time = np.concatenate((np.linspace(0, 5e-6, 51),
                           np.linspace(5e-6, 6e-6, 10001)[1:],
                           np.linspace(6e-6, 10e-6, 41)[1:]))
    vref = np.interp(time, [0, 5e-6, 6e-6, 10e-6], [0.9, 0.9, 0.91, 0.91])
    load = np.where(time < 8e-6, 1e-3, 1e-2)
    found = waveform.plateaus(time, (load, vref))
    spans = [time[p.first] for p in found] + [time[p.last] for p in found]
    assert spans == pytest.approx([0.0, 6e-6, 8e-6, 5e-6, 7.9e-6, 10e-6],
                                  abs=1e-12)
    assert found[0].levels == (1e-3, 0.9)
    assert found[2].levels == pytest.approx((1e-2, 0.91))


def test_plateaus_ignore_runs_shorter_than_shortest():
    time = np.array([0.0, 1.0, 1.0, 2.0, 2.05, 3.0])
    found = waveform.plateaus(time, ([0.0, 1.0, 1.0, 2.0, 2.0, 3.0],),
                              shortest=0.1)
    assert found == []
    found = waveform.plateaus(time, ([0.0, 1.0, 1.0, 2.0, 2.0, 3.0],),
                              shortest=0.01)
    assert [(p.first, p.last) for p in found] == [(3, 4)]


def test_interpolate_and_range():
    x = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 10.0, 30.0])
    assert waveform.interpolate(x, y, 1.5) == 20.0
    with pytest.raises(OutOfRange):
        waveform.interpolate(x, y, 2.5)


def test_crossing_both_directions():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 4.0, 0.0, -4.0])
    assert waveform.crossing(x, y, 1.0, 1) == 0.25
    assert waveform.crossing(x, y, 1.0, 2) == 1.75
    with pytest.raises(NotFound):
        waveform.crossing(x, y, 5.0, 1)


def test_last_outside_from_above_and_below():
    time = np.arange(6.0)
    above = np.array([1.0, 1.2, 1.1, 1.04, 1.0, 1.0])
    below = 2.0 - above
    assert waveform.last_outside(time, above, 1.0, 0.05, 0, 5) == pytest.approx(
        2 + 0.05 / 0.06)
    assert waveform.last_outside(time, below, 1.0, 0.05, 0, 5) == pytest.approx(
        2 + 0.05 / 0.06)
    assert waveform.last_outside(time, above, 1.0, 0.05, 3, 5) is None
    with pytest.raises(NotFound):
        waveform.last_outside(time, above, 1.0, 0.05, 0, 2)


def test_mean_over_is_time_weighted():
    time = np.array([0.0, 0.1, 0.2, 1.0, 2.0])
    value = np.array([5.0, 5.0, 1.0, 1.0, 3.0])
    # 1 from 0.2 to 1, then 1 to 3 linearly: mean over [0.5, 2] = (0.5 + 2) / 1.5
    assert waveform.mean_over(time, value, 0.5, 2.0) == pytest.approx(2.5 / 1.5)


def test_require_level_and_log_scale():
    assert waveform.require_level(10.5e-6, 10e-6, 0.1, "load") == 10.5e-6
    with pytest.raises(StimulusError):
        waveform.require_level(-10e-6, 10e-6, 0.1, "load")
    with pytest.raises(DataError):
        waveform.log_scale(np.array([0.0, 1.0]))
    with pytest.raises(DataError):
        waveform.log_scale(np.array([1.0, 1.0]))
