# ============================================================================
# test_stability.py  Tests of loop gain, phase margin and gain margin
# ============================================================================

import math

import numpy as np
import pytest

from meas import stability
from meas.errors import NotFound, StimulusError

FREQUENCY = np.logspace(0, 9, 451)   # 50 points a decade


def nodes(gain):
    # Series source of 1 V between y and x: V(x) = V(y) + 1, T = -V(y) / V(x)
    vx = 1 / (1 + gain)
    return vx, -gain * vx


def injections(gain, source=1e-3, load=1e12):
    # Tap as a Thevenin source -gain V(x) behind `source` ohms, amplifier
    # input as `load` ohms: voltage run V(x), V(y) and the probe current of
    # the current run; the true loop gain is gain load / (load + source)
    vx = 1 / (1 + gain + source / load)
    vy = vx - 1
    node = 1 / (1 / load + (1 + gain) / source)
    return vx, vy, node * (1 + gain) / source


def poles(dc, *corners):
    gain = np.full(FREQUENCY.shape, dc, dtype=complex)
    for corner in corners:
        gain = gain / (1 + 1j * FREQUENCY / corner)
    return gain


def test_first_order_loop():
    dc, pole = 1000.0, 100.0
    figures = stability.measure(FREQUENCY, *nodes(poles(dc, pole)))
    ft = pole * math.sqrt(dc ** 2 - 1)
    assert figures["dc_gain_db"] == pytest.approx(
        60 - 10 * math.log10(1 + (FREQUENCY[0] / pole) ** 2), abs=1e-9)
    assert figures["ft_hz"] == pytest.approx(ft, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(
        180 - math.degrees(math.atan(ft / pole)), abs=0.01)
    assert "gm_db" not in figures


def test_two_pole_loop():
    dc, first, second = 1000.0, 100.0, 1e5
    figures = stability.measure(FREQUENCY, *nodes(poles(dc, first, second)))
    # (1 + f^2 / p1^2)(1 + f^2 / p2^2) = dc^2, a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc ** 2
    ft = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ft / first) + math.atan(ft / second))
    assert ft == pytest.approx(78615.1, rel=1e-5)
    assert figures["ft_hz"] == pytest.approx(ft, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert margin == pytest.approx(51.90, abs=0.005)


def test_three_pole_gain_margin_through_unwrapped_phase():
    # Phase -180 deg at f = sqrt(3) x pole, where |T| = dc / 8
    dc, pole = 4.0, 1e4
    figures = stability.measure(FREQUENCY, *nodes(poles(dc, pole, pole, pole)))
    x = math.sqrt(dc ** (2 / 3) - 1)
    assert figures["ft_hz"] == pytest.approx(pole * x, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(
        180 - 3 * math.degrees(math.atan(x)), abs=0.05)
    assert figures["gm_db"] == pytest.approx(20 * math.log10(8 / dc), abs=0.02)


def test_wrong_loop_sign():
    with pytest.raises(StimulusError, match="wrong sign"):
        stability.measure(FREQUENCY, *nodes(-poles(1000.0, 100.0)))


def test_swapped_nodes():
    vx, vy = nodes(poles(1000.0, 100.0))
    with pytest.raises(NotFound, match="lowest"):
        stability.measure(FREQUENCY, vy, vx)


def test_gain_still_above_one_at_top():
    with pytest.raises(NotFound, match="highest"):
        stability.measure(FREQUENCY, *nodes(poles(1e8, 100.0)))


def test_double_injection_removes_loading():
    # Tap impedance equal to the input impedance halves the loop gain,
    # which the voltage run alone reads as gain + 1
    gain = poles(1000.0, 100.0, 1e5)
    vx, vy, probe = injections(gain, source=1e4, load=1e4)
    assert stability.loop_gain(vx, vy, probe) == pytest.approx(gain / 2, rel=1e-9)
    assert stability.loop_gain(vx, vy) == pytest.approx(gain + 1, rel=1e-9)
    halved = stability.measure(FREQUENCY, vx, vy, probe)
    assert halved["dc_gain_db"] == pytest.approx(20 * math.log10(500), abs=0.01)


def test_voltage_run_alone_crosses_late_where_loaded():
    # A capacitive tap lighter than the input keeps |Tv| above 1 at high
    # frequency; the double injection still finds the true crossover
    gain = poles(1000.0, 100.0)
    load = 1 / (2j * math.pi * FREQUENCY * 1e-12)
    source = 1 / (2j * math.pi * FREQUENCY * 0.4e-12)
    vx, vy, probe = injections(gain, source=source, load=load)
    with pytest.raises(NotFound):
        stability.measure(FREQUENCY, vx, vy)
    figures = stability.measure(FREQUENCY, vx, vy, probe)
    ft = 100.0 * math.sqrt((1000.0 * 0.4 / 1.4) ** 2 - 1)
    assert figures["ft_hz"] == pytest.approx(ft, rel=2e-3)
