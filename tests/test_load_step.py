# ============================================================================
# test_load_step.py  Tests of undershoot, overshoot and settling
# ============================================================================

import math

import numpy as np
import pytest
from scipy.special import lambertw

import timegrid
from meas import load_step, wrdata
from meas.errors import MissingColumn, NotSettled, StimulusError

STEP = 4e-9
TIME = np.arange(10001) * STEP         # 0 to 40 us
RISE = 10e-6                           # ramp corners
FALL = 25e-6
VOUT = 1.5

# as the bench deck: ramp corners at 1060 us and 1071 us, end at 1100 us
DECK_RISE = 1060e-6
DECK_FALL = 1071e-6
CAPPED_TIME = timegrid.capped(1100e-6, load_step.STEP_WINDOWS)
IDLE = 12e-6                           # A drawn beyond the load at idle


def bump(time, corner, peak, width):
    # peak x (x e^(1-x))^2, x = (t - corner) / width: zero slope at the
    # corner, extreme peak at x = 1
    x = np.clip((time - corner) / width, 0, None)
    return peak * (x * np.exp(1 - x)) ** 2


def bump_settle(peak, width):
    # Last x where |bump| > 1 % of VOUT: x e^(1-x) = sqrt(0.01 VOUT / peak)
    level = math.sqrt(0.01 * VOUT / abs(peak))
    return -lambertw(-level / math.e, -1).real * width


def build(dip=0.1, rise_width=0.5e-6, jump=0.06, fall_width=0.3e-6, ring=0.0):
    # ring: a bump 8 us after the rising edge's corner, 0.3 us wide, clear
    # of the undershoot's tail
    load = np.interp(TIME, [0, RISE, RISE + 1e-6, FALL, FALL + 1e-6, TIME[-1]],
                     [10e-6, 10e-6, 10e-3, 10e-3, 10e-6, 10e-6])
    vout = (VOUT - bump(TIME, RISE, dip, rise_width)
            + bump(TIME, RISE + 8e-6, ring, 0.3e-6)
            + bump(TIME, FALL, jump, fall_width))
    return load, vout


def deck_build(time=CAPPED_TIME, dip=0.1, rise_width=0.5e-6, jump=0.06,
               fall_width=0.3e-6):
    # No load while vin rises in 10 us, 10 uA from 11 us, then the edges
    load = np.interp(time, np.array([0, 10, 11, 1060, 1061, 1071, 1072, 1100]) * 1e-6,
                     [0, 0, 10e-6, 10e-6, 10e-3, 10e-3, 10e-6, 10e-6])
    vout = (np.interp(time, [0, 10e-6], [0, VOUT])
            - bump(time, DECK_RISE, dip, rise_width)
            + bump(time, DECK_FALL, jump, fall_width))
    return load, vout


def deck_supply(time, load, idle=IDLE, decay=100e-6):
    # Load plus the idle draw, five times higher at start-up and decaying
    # with `decay`
    return load + idle * (1 + 4 * np.exp(-time / decay))


# Edges are timed from the last sample of the plateau before them, the
# ramp's corner, where the bumps are still zero
DELAY = 0.0


def before(corner, peak, width):
    # The bump at the edge start, already in the reading before the edge
    return float(bump(np.array([corner + DELAY]), corner, peak, width)[0])


def measure(load, vout):
    return load_step.measure(TIME, vout, load)


def test_undershoot_overshoot_and_rise_slower():
    figures = measure(*build())
    assert list(figures) == ["undershoot_mv", "overshoot_mv", "settle_us",
                             "settle_rise_us", "settle_fall_us",
                             "rise_peak_v", "release_peak_v"]
    assert figures["undershoot_mv"] == pytest.approx(
        (0.1 - before(RISE, 0.1, 0.5e-6)) * 1e3, abs=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(
        (0.06 - before(FALL, 0.06, 0.3e-6)) * 1e3, abs=1e-3)
    rise = (bump_settle(0.1, 0.5e-6) - DELAY) * 1e6
    fall = (bump_settle(0.06, 0.3e-6) - DELAY) * 1e6
    assert rise == pytest.approx(1.5352, abs=1e-4)
    assert figures["settle_rise_us"] == pytest.approx(rise, abs=1e-3)
    assert figures["settle_fall_us"] == pytest.approx(fall, abs=1e-3)
    assert figures["settle_us"] == figures["settle_rise_us"]


def test_fall_slower():
    figures = measure(*build(dip=0.04, rise_width=0.3e-6, jump=0.12,
                             fall_width=0.6e-6))
    assert figures["undershoot_mv"] == pytest.approx(
        (0.04 - before(RISE, 0.04, 0.3e-6)) * 1e3, abs=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(
        (0.12 - before(FALL, 0.12, 0.6e-6)) * 1e3, abs=1e-3)
    fall = (bump_settle(0.12, 0.6e-6) - DELAY) * 1e6
    assert figures["settle_us"] == figures["settle_fall_us"]
    assert figures["settle_fall_us"] == pytest.approx(fall, abs=1e-3)
    assert figures["settle_rise_us"] < figures["settle_fall_us"] / 2


def test_peaks_after_both_edges():
    # Ring of 30 mV at 18.3 us after the rise, overshoot of 60 mV at
    # 25.3 us after the release, both on samples
    figures = measure(*build(ring=0.03))
    assert figures["rise_peak_v"] == pytest.approx(1.53, abs=1e-9)
    assert figures["release_peak_v"] == pytest.approx(1.56, abs=1e-9)


def test_peaks_without_overshoot():
    # vout falls below 1.5 V after the rise and stays at it after the
    # release
    figures = measure(*build(jump=0.0))
    assert figures["rise_peak_v"] == pytest.approx(VOUT, abs=1e-9)
    assert figures["release_peak_v"] == pytest.approx(VOUT, abs=1e-9)


def test_ring_higher_than_the_release_overshoot():
    figures = measure(*build(ring=0.12, jump=0.03))
    assert figures["rise_peak_v"] == pytest.approx(1.62, abs=1e-9)
    assert figures["release_peak_v"] == pytest.approx(1.53, abs=1e-9)


def test_within_band_settles_at_once():
    figures = measure(*build(dip=0.01, jump=0.01))
    assert figures["settle_us"] == 0.0
    assert figures["undershoot_mv"] == pytest.approx(10.0, abs=0.1)


def test_unsettled_before_rising_edge():
    load, vout = build()
    vout = vout + np.where(TIME < RISE, 2e3 * (TIME - RISE), 0.0)
    with pytest.raises(NotSettled, match="t = 10 us"):
        measure(load, vout)


def test_unsettled_at_end_of_high_plateau():
    with pytest.raises(NotSettled, match="t = 25"):
        measure(*build(rise_width=4e-6))


def test_wrong_stimulus():
    load, vout = build()
    with pytest.raises(StimulusError, match="three load plateaus"):
        measure(np.where(TIME < FALL, load, 10e-3), vout)
    with pytest.raises(StimulusError, match="after the rising edge is 0.001"):
        measure(np.minimum(load, 1e-3), vout)
    with pytest.raises(StimulusError, match="before the rising edge"):
        measure(load / 10, vout)
    with pytest.raises(StimulusError):
        measure(-load, vout)


def test_deck_stimulus_with_start_up_at_no_load():
    # 20 ns steps throughout
    time = np.arange(55001) * 20e-9
    load, vout = deck_build(time)
    figures = load_step.measure(time, vout, load)
    assert figures["settle_rise_us"] == pytest.approx(
        bump_settle(0.1, 0.5e-6) * 1e6, abs=2e-3)
    assert figures["settle_fall_us"] == pytest.approx(
        bump_settle(0.06, 0.3e-6) * 1e6, abs=2e-3)
    assert figures["undershoot_mv"] == pytest.approx(100.0, abs=1e-3)


def write_deck(tmp_path, decay=100e-6, supply=True):
    load, vout = deck_build()
    columns = {"time": CAPPED_TIME, "v(vout)": vout, "i(vload)": load}
    if supply:
        columns["i(vmeter)"] = deck_supply(CAPPED_TIME, load, decay=decay)
    wrdata.write(tmp_path / "load_step.dat", columns, digits=10)


def test_idle_draw_read_before_the_rising_edge(tmp_path):
    write_deck(tmp_path)
    figures = load_step.main(str(tmp_path))
    assert figures["idle_ua"] == pytest.approx(IDLE * 1e6, rel=1e-3)
    assert figures["undershoot_mv"] == pytest.approx(100.0, abs=1e-3)


def test_supply_still_decaying_at_the_rising_edge(tmp_path):
    # 400 us decay: 4 % over the last 100 us before the edge
    write_deck(tmp_path, decay=400e-6)
    with pytest.raises(NotSettled, match="supply current not settled at t = 1060 us"):
        load_step.main(str(tmp_path))


def test_supply_column_required(tmp_path):
    write_deck(tmp_path, supply=False)
    with pytest.raises(MissingColumn, match="i\\(vmeter\\)"):
        load_step.main(str(tmp_path))
