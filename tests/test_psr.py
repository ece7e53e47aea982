# ============================================================================
# test_psr.py  Tests of the supply rejection reading
# ============================================================================

import math

import numpy as np
import pytest

from meas import op, psr
from meas.errors import BadOperatingPoint, OutOfRange


def sweep(start, stop):
    frequency = np.logspace(start, stop, int(20 * (stop - start)) + 1)
    vin = np.full(frequency.shape, 1.0 + 0.0j)
    # Rejection falls from 60 dB with a zero at 10 kHz
    return frequency, 1e-3 * (1 + 1j * frequency / 1e4) * vin, vin


def test_known_rejection():
    figures = psr.measure(*sweep(0, 8))
    assert list(figures) == ["psr_db", "psr_1k_db", "psr_10k_db"]
    assert figures["psr_db"] == pytest.approx(
        60 - 10 * math.log10(1 + 25), abs=0.05)
    assert figures["psr_1k_db"] == pytest.approx(
        60 - 10 * math.log10(1.01), abs=0.01)
    assert figures["psr_10k_db"] == pytest.approx(
        60 - 10 * math.log10(2), abs=0.05)


def test_rejection_is_output_over_input():
    frequency, vout, vin = sweep(0, 8)
    assert psr.measure(frequency, vin, vout)["psr_db"] == pytest.approx(
        -(60 - 10 * math.log10(26)), abs=0.05)


def test_50k_outside_sweep():
    with pytest.raises(OutOfRange, match="50000 Hz"):
        psr.measure(*sweep(0, 4))


def test_1k_absent_below_sweep():
    assert list(psr.measure(*sweep(3.5, 8))) == ["psr_db", "psr_10k_db"]


def test_1k_and_10k_absent_below_sweep():
    assert list(psr.measure(*sweep(4.5, 8))) == ["psr_db"]


def test_operating_point_check():
    assert op.check(1.52) == 1.52
    with pytest.raises(BadOperatingPoint):
        op.check(1.535)
    with pytest.raises(BadOperatingPoint):
        op.check(1.465)
