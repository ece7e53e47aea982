# ============================================================================
# test_startup_slow.py  Tests of the slow soft-start reading
# ============================================================================

import numpy as np
import pytest

import timegrid
from meas import startup_slow, wrdata
from meas.errors import NotSettled, StimulusError

TIME = np.linspace(0, 10.2e-3, 10201)      # 1 us steps
# as the bench deck: 2 us steps on the ramp, under the step cap over the
# last 20 us
CAPPED_TIME = timegrid.capped(10.2e-3, startup_slow.STEP_WINDOWS, coarse=2e-6)


def build(vout_final=1.5, drop=0.047, start=0.0, end=10.2e-3, time=TIME):
    time = time[time <= end]
    vin = np.interp(time, [0, 10e-3, 1], [start, 1.75, 1.75])
    vout = np.minimum(vin, vout_final)
    reference = np.where(vin > 1.2, drop, 0.0)
    return time, vin, vout, reference


def test_normal_start():
    figures = startup_slow.measure(*build())
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ref_mv"] == pytest.approx(47.0, rel=1e-6)


def test_error_sign_free_and_scaled():
    # 1.47 V and 1.53 V are both 2 % off
    low = startup_slow.measure(*build(vout_final=1.47))
    high = startup_slow.measure(*build(vout_final=1.53))
    assert low["error_pct"] == pytest.approx(2.0, rel=1e-6)
    assert high["error_pct"] == pytest.approx(2.0, rel=1e-6)


def test_zero_current_reference_reads_near_zero():
    figures = startup_slow.measure(*build(drop=0.0))
    assert figures["ref_mv"] == pytest.approx(0.0, abs=1e-9)


def test_output_still_rising_is_no_reading():
    time, vin, vout, reference = build()
    vout = vout + np.clip(time - 10.1e-3, 0, None) * 5e3   # 5 mV/us at the end
    with pytest.raises(NotSettled):
        startup_slow.measure(time, vin, vout, reference)


def test_record_too_short_after_ramp():
    with pytest.raises(StimulusError):
        startup_slow.measure(*build(end=10.05e-3))


def test_charged_start_is_refused():
    with pytest.raises(StimulusError):
        startup_slow.measure(*build(start=0.5))


def test_missing_file(tmp_path):
    from meas.errors import DataError
    with pytest.raises(DataError):
        startup_slow.main(str(tmp_path))


def test_main_reads_a_capped_record(tmp_path):
    # Times to 11 digits, because 0.8 ns steps near 10 ms need them
    time, vin, vout, reference = build(time=CAPPED_TIME)
    wrdata.write(tmp_path / "startup_slow.dat",
                 {"time": time, "v(vin)": vin, "v(vout)": vout,
                  startup_slow.REFERENCE[0]: reference}, digits=10)
    figures = startup_slow.main(str(tmp_path))
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ref_mv"] == pytest.approx(47.0, rel=1e-6)
