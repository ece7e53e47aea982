# ============================================================================
# test_dropout.py  Tests of the dropout voltage
# ============================================================================

import numpy as np
import pytest

import timegrid
from meas import dropout
from meas.errors import DataError, NotFound, StimulusError

TIME = np.linspace(0, 105e-6, 10501)   # 10 ns steps
# as the bench deck: the fall from 40 us to 240 us, under the step cap
CAPPED_TIME = timegrid.capped(240e-6, dropout.STEP_WINDOWS,
                              fine=0.8 * dropout.STEP_CAP)


def build(top=1.95, bottom=1.4, hold=5e-6, fall=100e-6, time=TIME):
    # vin holds at top, then falls linearly to bottom in `fall`;
    # vout = min(regulated 1.5 V with line slope 0.002, 0.9 x (vin - 0.12))
    vin = np.interp(time, [0, hold, hold + fall], [top, top, bottom])
    vout = np.minimum(1.5 + 0.002 * (vin - 1.95), 0.9 * (vin - 0.12))
    return vin, vout


def deck_build(time=CAPPED_TIME):
    # 1.95 V to 1.45 V from 40 us to 240 us, 2.5 mV/us as the deck
    return build(bottom=1.45, hold=40e-6, fall=200e-6, time=time)


def test_known_knee():
    # 0.9 (vin - 0.12) = 1.485 at vin = 1.77: dropout 1.77 - 1.485 = 285 mV
    figures = dropout.measure(TIME, *build())
    assert list(figures) == ["dropout_mv", "vout_195_v"]
    assert figures["dropout_mv"] == pytest.approx(285.0, abs=0.01)
    assert figures["vout_195_v"] == pytest.approx(1.5, abs=1e-9)


def test_reference_interpolated_when_vin_starts_just_above():
    # vin 1.9505 V: reference still taken at vin = 1.95 V
    figures = dropout.measure(TIME, *build(top=1.9505))
    assert figures["vout_195_v"] == pytest.approx(1.5, abs=1e-9)
    assert figures["dropout_mv"] == pytest.approx(285.0, abs=0.01)


def test_first_fall_counts():
    vin, vout = build(bottom=1.6)
    later = TIME > 104e-6
    vin[later] = 1.95
    vout[later] = 1.3
    figures = dropout.measure(TIME, vin, vout)
    assert figures["dropout_mv"] == pytest.approx(285.0, abs=0.01)


def test_vin_must_reach_195():
    with pytest.raises(StimulusError, match="1.95"):
        dropout.measure(TIME, *build(top=1.9))


def test_vout_never_drops():
    with pytest.raises(NotFound, match="never falls"):
        dropout.measure(TIME, *build(bottom=1.8))


def test_reference_needs_settling_window():
    with pytest.raises(DataError, match="not covered"):
        dropout.measure(TIME, *build(hold=0.0))


def test_ramp_from_above_195_reads_at_195():
    # vout follows vin - 0.2 V below 1.7 V, so the knee stays at 200 mV
    # whether the ramp starts at 1.95 V or 10 mV higher
    time = np.linspace(0, 240e-6, 24001)
    vin = np.interp(time, [0, 40e-6, 240e-6], [1.96, 1.96, 1.46])
    vout = np.minimum(1.5, vin - 0.2)
    figures = dropout.measure(time, vin, vout)
    assert figures["vout_195_v"] == pytest.approx(1.5, abs=1e-9)
    assert figures["dropout_mv"] == pytest.approx(200.0, abs=0.5)
