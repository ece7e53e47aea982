# ============================================================================
# test_stability.py  Tests of loop gain, phase margin and gain margin
# ============================================================================

import math

import numpy as np
import pytest
from scipy.optimize import brentq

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


# ============================================================================
# Loops that cross 0 dB or -180 deg more than once
# ============================================================================

FINE = np.logspace(0, 9, 9001)       # 1000 points a decade


def response(frequency, dc, poles=(), zeros=(), resonances=(), notches=()):
    # Gain of real poles and zeros and of second-order sections
    # 1 - x^2 + 2j zeta x (x = f / f0) below or above the line, and its
    # phase in degrees summed section by section, so that no unwrapping
    # is needed
    frequency = np.asarray(frequency, dtype=float)
    gain = np.full(frequency.shape, dc, dtype=complex)
    phase = np.zeros(frequency.shape)
    for corner in poles:
        gain = gain / (1 + 1j * frequency / corner)
        phase = phase - np.degrees(np.arctan(frequency / corner))
    for corner in zeros:
        gain = gain * (1 + 1j * frequency / corner)
        phase = phase + np.degrees(np.arctan(frequency / corner))
    for sections, sign in ((resonances, -1), (notches, 1)):
        for center, damping in sections:
            x = frequency / center
            section = 1 - x * x + 2j * damping * x
            gain = gain * section ** sign
            phase = phase + sign * np.degrees(np.arctan2(2 * damping * x,
                                                         1 - x * x))
    return gain, phase


def roots(function):
    # Every sign change on a grid of 10^4 points a decade, refined by Brent's
    # method on the closed form
    grid = np.logspace(0, 9, 90001)
    values = function(grid)
    changes = np.flatnonzero(np.signbit(values[1:]) != np.signbit(values[:-1]))
    return [brentq(lambda f: float(function(np.array([f]))[0]),
                   grid[index], grid[index + 1], xtol=1e-9 * grid[index])
            for index in changes]


def margins(**loop):
    # Phase margin at every gain crossover and gain margin at every
    # crossing of -180 deg, from the closed form
    def gain_db(f):
        return 20 * np.log10(np.abs(response(f, **loop)[0]))

    def phase(f):
        return response(f, **loop)[1]

    crossovers = roots(gain_db)
    phase_crossovers = roots(lambda f: phase(f) + 180)
    return (crossovers,
            [180 + float(phase(np.array([f]))[0]) for f in crossovers],
            [-float(gain_db(np.array([f]))[0]) for f in phase_crossovers])


# Two-pole loop of 60 dB with a resonance at 10 MHz, 1.6 % damped, that
# lifts |T| to about 3 there
RESONANT = {"dc": 1000.0, "poles": (1e3, 1e8), "resonances": ((1e7, 1 / 60),)}


def test_resonance_past_crossover_sets_both_margins():
    crossovers, phase_margins, gain_margins = margins(**RESONANT)
    assert len(crossovers) == 3
    assert crossovers[0] == pytest.approx(1.0103e6, rel=1e-4)
    assert phase_margins[0] > 89
    assert min(phase_margins) == phase_margins[2]
    assert phase_margins[2] == pytest.approx(-74.55, abs=0.01)
    assert gain_margins == [pytest.approx(-9.485, abs=1e-3)]

    figures = stability.measure(FINE, *nodes(response(FINE, **RESONANT)[0]))
    assert figures["ft_hz"] == pytest.approx(crossovers[0], rel=1e-4)
    assert figures["pm_deg"] == pytest.approx(phase_margins[2], abs=0.2)
    assert figures["gm_db"] == pytest.approx(gain_margins[0], abs=0.02)


def test_resonance_past_crossover_on_the_bench_sweep():
    # 40 points a decade from 10 Hz, as the bench deck sweeps
    sweep = np.logspace(1, 9, 321)
    figures = stability.measure(sweep, *nodes(response(sweep, **RESONANT)[0]))
    assert figures["pm_deg"] < 0
    assert figures["gm_db"] < 0


def test_notch_before_crossover_least_margin_first():
    # 60 dB and two poles, with a notch at 100 kHz that dips |T| below 1
    # and back: the first crossing, on the notch's lagging side, has the
    # least margin
    loop = {"dc": 1000.0, "poles": (1e3, 1e7), "notches": ((1e5, 0.01),),
            "resonances": ((1e5, 0.3),)}
    crossovers, phase_margins, gain_margins = margins(**loop)
    assert len(crossovers) == 3
    assert min(phase_margins) == phase_margins[0]
    assert phase_margins[0] == pytest.approx(25.23, abs=0.01)
    assert min(phase_margins[1:]) > phase_margins[0] + 60
    assert gain_margins == []

    figures = stability.measure(FINE, *nodes(response(FINE, **loop)[0]))
    assert figures["ft_hz"] == pytest.approx(crossovers[0], rel=1e-4)
    assert figures["pm_deg"] == pytest.approx(phase_margins[0], abs=0.2)
    assert "gm_db" not in figures


@pytest.mark.parametrize("damping, worst", [(0.01, 2), (0.3, 0)])
def test_gain_margin_is_the_least_of_every_phase_crossing(damping, worst):
    # A notch at 2 MHz pulls the phase below -180 deg and back; the
    # resonance at 10 MHz crosses it again, with |T| above 1 when lightly
    # damped and well below when not
    loop = {"dc": 1000.0, "poles": (1e3, 1e6), "zeros": (3e6,),
            "notches": ((2e6, 0.03),),
            "resonances": ((2e6, 0.5), (1e7, damping))}
    crossovers, phase_margins, gain_margins = margins(**loop)
    assert len(gain_margins) == 3
    assert min(gain_margins) == gain_margins[worst]
    others = [margin for index, margin in enumerate(gain_margins)
              if index != worst]
    assert min(others) > gain_margins[worst] + 10

    figures = stability.measure(FINE, *nodes(response(FINE, **loop)[0]))
    assert figures["gm_db"] == pytest.approx(gain_margins[worst], abs=0.02)
    assert figures["pm_deg"] == pytest.approx(min(phase_margins), abs=0.2)
    assert figures["ft_hz"] == pytest.approx(crossovers[0], rel=1e-4)
