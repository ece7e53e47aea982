# ============================================================================
# test_quiescent.py  Tests of the quiescent current reading
# ============================================================================

import numpy as np
import pytest

import timegrid
from meas import quiescent
from meas.errors import DataError, NotSettled, StimulusError

TIME = np.linspace(0, 200e-6, 20001)
# as the bench deck: end at 1100 us, under the step cap at the reading
CAPPED_TIME = timegrid.capped(1100e-6, quiescent.STEP_WINDOWS)


def build(iq=12e-6, load=10e-6, early=50e-6, vout=1.5, time=TIME):
    # Supply current settles from `early` to load + iq by 18 us, with a
    # ripple of 0.1 % of it
    supply = np.where(time < 18e-6, early, load + iq)
    return {"time": time,
            "v(vout)": vout - 0.2 * np.exp(-time / 1e-6),
            "i(vin)": supply + 2e-8 * np.sin(2 * np.pi * time / 0.1e-6),
            "i(load)": np.full_like(time, load)}


def measure(columns):
    return quiescent.measure(columns["time"], columns["v(vout)"],
                             columns["i(vin)"], columns["i(load)"])


def test_known_quiescent_current_last_microsecond_only():
    figures = measure(build(iq=12e-6))
    assert list(figures) == ["iq_ua", "vout_v", "error_pct"]
    assert figures["iq_ua"] == pytest.approx(12.0, abs=1e-3)
    assert figures["vout_v"] == pytest.approx(1.5, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("vout", [1.485, 1.515])
def test_error_from_the_settled_reading_either_side(vout):
    # 15 mV from 1.5 V is 1 %, low or high
    figures = measure(build(vout=vout))
    assert figures["vout_v"] == pytest.approx(vout, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(1.0, abs=1e-4)
    assert figures["error_pct"] == pytest.approx(
        abs(figures["vout_v"] - 1.5) / 1.5 * 100, rel=1e-9)


def test_supply_current_sign_checked():
    columns = build()
    columns["i(vin)"] = -columns["i(vin)"]
    with pytest.raises(StimulusError, match="positive"):
        measure(columns)


def test_load_must_be_10ua():
    with pytest.raises(StimulusError, match="load current"):
        measure(build(load=1e-3))


def test_unsettled_output():
    columns = build()
    # 2 mV/us at the end
    columns["v(vout)"] = 1.5 - 0.2 * np.exp(-(TIME - TIME[-1] + 20e-6) / 8e-6)
    with pytest.raises(NotSettled, match="vout not settled"):
        measure(columns)


def test_supply_still_decaying():
    # falls by 1 % over the last 100 us, vout settled
    columns = build()
    columns["i(vin)"] = columns["i(vin)"] * (1 + 0.01 * (TIME[-1] - TIME) / 100e-6)
    with pytest.raises(NotSettled, match="supply current not settled at t = 200 us"):
        measure(columns)


def test_supply_read_over_the_last_100_us():
    columns = build(time=np.linspace(0, 80e-6, 8001))
    with pytest.raises(DataError, match="100 us settling window"):
        measure(columns)
