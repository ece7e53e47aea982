# ============================================================================
# test_settle.py  Tests of the settling detector
# ============================================================================

import numpy as np
import pytest

from meas import settle
from meas.errors import DataError, NotSettled, StimulusError

TIME = np.linspace(0, 20e-6, 2001)   # 10 ns steps


def ramp(rate_mv_per_us):
    return 1.5 + rate_mv_per_us * 1e-3 / 1e-6 * TIME


def test_ramp_2mv_per_us_rejected():
    with pytest.raises(NotSettled, match=r"t = 10 us: slope 2 mV/us"):
        settle.reading(TIME, ramp(2.0), 10e-6)


def test_ramp_half_mv_per_us_accepted():
    value = settle.reading(TIME, ramp(0.5), 10e-6)
    assert value == pytest.approx(1.5 + 0.5e3 * 10e-6, abs=1e-9)


def test_falling_ramp_rejected():
    with pytest.raises(NotSettled, match="slope -2 mV/us"):
        settle.reading(TIME, ramp(-2.0), 10e-6)


def test_exponential_rejected_early_accepted_late():
    # Slope 100 mV/us x exp(-t / 1 us): below 1 mV/us about 5.6 us in
    value = 1.5 - 0.1 * np.exp(-TIME / 1e-6)
    with pytest.raises(NotSettled):
        settle.reading(TIME, value, 5e-6)
    assert settle.reading(TIME, value, 7e-6) == pytest.approx(
        1.5 - 0.1 * np.exp(-7.0), abs=1e-6)


def test_band_rejects_spike_at_zero_slope():
    value = np.full_like(TIME, 1.5)
    value[900] = 1.5 + 0.01         # 0.67 % at 9 us
    with pytest.raises(NotSettled, match=r"at t = 9 us it lies 0.667 %"):
        settle.reading(TIME, value, 10e-6)
    value[900] = 1.5 + 0.006        # 0.4 %
    assert settle.reading(TIME, value, 10e-6) == 1.5


def test_value_interpolated_between_samples():
    assert settle.reading(TIME, ramp(0.5), 10.005e-6) == pytest.approx(
        1.5 + 0.5e3 * 10.005e-6, abs=1e-12)


def test_parameters_change_the_limits():
    assert settle.reading(TIME, ramp(2.0), 10e-6, slope=3e3) == pytest.approx(
        1.52, abs=1e-9)
    value = 1.5 - 0.1 * np.exp(-TIME / 1e-6)
    with pytest.raises(NotSettled):
        settle.reading(TIME, value, 7e-6, band=1e-6)
    with pytest.raises(NotSettled):
        settle.reading(TIME, value, 7e-6, window=6e-6)


def test_window_must_be_covered():
    with pytest.raises(DataError, match="not covered"):
        settle.reading(TIME + 1e-6, ramp(0.0), 2.5e-6)
    assert settle.reading(TIME, ramp(0.0), 2e-6) == 1.5
    with pytest.raises(DataError, match="outside the record"):
        settle.reading(TIME, ramp(0.0), 21e-6)


def test_too_few_samples():
    time = np.array([0.0, 1e-6, 3e-6, 4e-6])
    with pytest.raises(DataError, match="samples"):
        settle.reading(time, np.full(4, 1.5), 4e-6)


# ============================================================================
# Supply current at idle
# ============================================================================

IDLE_TIME = np.linspace(0, 300e-6, 3001)    # 100 ns steps
IDLE_LOAD = np.where(IDLE_TIME < 10e-6, 0.0, 10e-6)


def test_idle_draw_is_supply_less_load():
    supply = IDLE_LOAD + 12e-6
    assert settle.idle_draw(IDLE_TIME, supply, IDLE_LOAD, 0.1e-6) == pytest.approx(
        12e-6, rel=1e-9)


def test_idle_draw_reads_the_first_plateau_after_start_up():
    # 10 uA to 200 us, then 1 mA; the supply steps with the load
    load = np.where(IDLE_TIME < 200e-6, IDLE_LOAD, 1e-3)
    supply = load + np.where(IDLE_TIME < 200e-6, 12e-6, 30e-6)
    assert settle.idle_draw(IDLE_TIME, supply, load, 0.1e-6) == pytest.approx(
        12e-6, rel=1e-9)


def test_idle_draw_refuses_a_decaying_supply():
    # A 50 us decay moves the supply 0.9 % over the last 100 us, a 20 us
    # decay stays within the band
    supply = IDLE_LOAD + 12e-6 * (1 + np.exp(-IDLE_TIME / 50e-6))
    with pytest.raises(NotSettled, match="supply current not settled at t = 300 us"):
        settle.idle_draw(IDLE_TIME, supply, IDLE_LOAD, 0.1e-6)
    supply = IDLE_LOAD + 12e-6 * (1 + np.exp(-IDLE_TIME / 20e-6))
    assert settle.idle_draw(IDLE_TIME, supply, IDLE_LOAD, 0.1e-6) == pytest.approx(
        12e-6, rel=1e-5)


def test_idle_draw_refuses_a_supply_below_the_load():
    with pytest.raises(StimulusError, match="positive"):
        settle.idle_draw(IDLE_TIME, -(IDLE_LOAD + 12e-6), IDLE_LOAD, 0.1e-6)
    with pytest.raises(StimulusError, match="not above the load"):
        settle.idle_draw(IDLE_TIME, IDLE_LOAD * 0.5, IDLE_LOAD, 0.1e-6)


def test_idle_draw_without_a_loaded_plateau():
    with pytest.raises(StimulusError, match="no load plateau"):
        settle.idle_draw(IDLE_TIME, IDLE_LOAD + 12e-6, np.zeros_like(IDLE_TIME), 0.1e-6)


def test_idle_draw_with_a_nan_supply():
    supply = IDLE_LOAD + 12e-6
    supply[-1] = np.nan
    with pytest.raises(NotSettled):
        settle.idle_draw(IDLE_TIME, supply, IDLE_LOAD, 0.1e-6)
