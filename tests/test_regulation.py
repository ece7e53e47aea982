# ============================================================================
# test_regulation.py  Tests of the output error and reference gain
# ============================================================================

import numpy as np
import pytest

import timegrid
from meas import regulation
from meas.errors import NotFound, NotSettled, StimulusError

STEP = 20e-9       # s
PLATEAU = 300      # steps, 6 us
RAMP = 50          # steps, 1 us

# as the bench deck: end at 230 us, under the step cap at the readings
CAPPED_TIME = timegrid.capped(230e-6, regulation.STEP_WINDOWS,
                              fine=0.8 * regulation.STEP_CAP)


def build(levels):
    # levels: (load A, vref V, vout V) per plateau; 1 us ramps between
    corners, values = [], []
    position = 0
    for index, level in enumerate(levels):
        if index:
            position += RAMP
        corners += [position, position + PLATEAU]
        values += [level, level]
        position += PLATEAU
    steps = np.arange(position + 1)
    values = np.array(values)
    columns = {"time": steps * STEP}
    for column, name in enumerate(("i(load)", "v(vrefsrc)", "v(vout)")):
        columns[name] = np.interp(steps, corners, values[:, column])
    return columns


def sequence(first, middle, last, stepped=1.5 + 0.01 * 5 / 3):
    # Output errors as fractions at 10 uA, 1 mA, 10 mA, then a 0.91 V step
    return [(10e-6, 0.9, 1.5 * (1 + first)),
            (1e-3, 0.9, 1.5 * (1 + middle)),
            (10e-3, 0.9, 1.5 * (1 + last)),
            (10e-3, 0.91, stepped + 1.5 * last),
            (10e-3, 0.9, 1.5 * (1 + last))]


def measure(levels):
    columns = build(levels)
    return regulation.measure(columns["time"], columns["v(vout)"],
                              columns["v(vrefsrc)"], columns["i(load)"])


def test_worst_load_first():
    figures = measure(sequence(0.003, -0.001, 0.002))
    assert list(figures) == ["error_pct", "error_10u_pct", "error_1m_pct",
                             "error_10m_pct", "ref_gain"]
    assert figures["error_pct"] == pytest.approx(0.3)
    assert figures["error_10u_pct"] == pytest.approx(0.3)
    assert figures["error_1m_pct"] == pytest.approx(0.1)
    assert figures["error_10m_pct"] == pytest.approx(0.2)
    assert figures["ref_gain"] == pytest.approx(5 / 3)


def test_worst_load_last():
    figures = measure(sequence(0.001, 0.002, -0.004))
    assert figures["error_pct"] == pytest.approx(0.4)
    assert figures["error_10m_pct"] == pytest.approx(0.4)
    assert figures["error_10u_pct"] == pytest.approx(0.1)


def test_worst_of_two_plateaus_at_one_load():
    levels = sequence(0.001, 0.002, 0.001) + [(1e-3, 0.9, 1.5 * 0.995)]
    figures = measure(levels)
    assert figures["error_1m_pct"] == pytest.approx(0.5)
    assert figures["error_pct"] == pytest.approx(0.5)


def test_reference_gain_sign_kept():
    figures = measure(sequence(0.0, 0.0, 0.0, stepped=1.5 - 0.01 * 5 / 3))
    assert figures["ref_gain"] == pytest.approx(-5 / 3)


def test_reference_gain_uses_plateau_before_step_at_same_load():
    levels = sequence(0.0, 0.0, 0.0)
    levels.insert(0, (10e-3, 0.9, 1.4))          # earlier 10 mA plateau, ignored
    assert measure(levels)["ref_gain"] == pytest.approx(5 / 3)


def test_missing_load_plateau():
    levels = [level for level in sequence(0.0, 0.0, 0.0) if level[0] != 1e-3]
    with pytest.raises(NotFound, match="1m"):
        measure(levels)


def test_missing_reference_step():
    levels = [level for level in sequence(0.0, 0.0, 0.0) if level[1] == 0.9]
    with pytest.raises(NotFound, match="0.91"):
        measure(levels)


def test_unknown_load_and_reference():
    with pytest.raises(StimulusError, match="load"):
        measure(sequence(0.0, 0.0, 0.0) + [(3e-3, 0.9, 1.5)])
    with pytest.raises(StimulusError, match="reference"):
        measure(sequence(0.0, 0.0, 0.0) + [(1e-3, 0.95, 1.5)])


def test_unsettled_plateau():
    columns = build(sequence(0.0, 0.0, 0.0))
    late = columns["time"] > 4.5e-6
    columns["v(vout)"][late] += 2e3 * (columns["time"][late] - 4.5e-6)
    with pytest.raises(NotSettled, match="t = 6 us"):
        regulation.measure(columns["time"], columns["v(vout)"],
                           columns["v(vrefsrc)"], columns["i(load)"])


def deck_record(time=None, levels=(1.503, 1.4985, 1.497, 1.51367)):
    # Stimulus as the bench deck drives it: no load while vin rises in
    # 10 us, then 10 uA, 1 mA, 10 mA, and the 0.91 V step at 180 us;
    # levels: vout on each, 50 ns steps unless a time grid is given
    if time is None:
        time = np.arange(4601) * 50e-9
    corners = np.array([0, 10, 11, 80, 81, 130, 131, 180, 181, 230]) * 1e-6
    load = np.interp(time, corners, [0, 0, 10e-6, 10e-6, 1e-3, 1e-3,
                                     10e-3, 10e-3, 10e-3, 10e-3])
    vref = np.interp(time, corners, [0.9] * 8 + [0.91, 0.91])
    at_10u, at_1m, at_10m, stepped = levels
    vout = np.interp(time, corners, [0, 1.5, at_10u, at_10u, at_1m, at_1m,
                                     at_10m, at_10m, stepped, stepped])
    return time, vout, vref, load


def test_deck_stimulus_with_start_up_at_no_load():
    figures = regulation.measure(*deck_record())
    assert figures["error_10u_pct"] == pytest.approx(0.2)
    assert figures["error_1m_pct"] == pytest.approx(0.1)
    assert figures["error_pct"] == pytest.approx(0.2)
    assert figures["ref_gain"] == pytest.approx((1.51367 - 1.497) / 0.01)


def test_no_load_plateau_later_in_the_run():
    time, vout, vref, load = deck_record()
    load = load.copy()
    load[(time > 140e-6) & (time < 150e-6)] = 0.0
    with pytest.raises(StimulusError, match="load 0 A"):
        regulation.measure(time, vout, vref, load)
