# ============================================================================
# test_startup.py  Tests of start-up settling and peak
# ============================================================================

import math

import numpy as np
import pytest

import timegrid
from meas import startup, wrdata
from meas.errors import DataError, NotSettled, StimulusError

TIME = np.linspace(0, 100e-6, 10001)   # 10 ns steps
START = 5e-6                           # vin ramp start
DELAY = 8e-6                           # vout starts rising
TAU = 3e-6
# under the step cap through the first 50 us, as the bench deck
CAPPED_TIME = timegrid.capped(100e-6, startup.STEP_WINDOWS)


def build(end=None, bump=0.0, floor=0.0, time=TIME):
    time = time if end is None else time[time <= end]
    vin = np.interp(time, [0, START, START + 10e-6, 1], [floor, floor, 1.75, 1.75])
    rising = np.clip(time - DELAY, 0, None)
    vout = 1.5 * (1 - np.exp(-rising / TAU))
    vout = vout + bump * np.exp(-((time - 60e-6) / 1e-6) ** 2)
    reference = np.interp(time, [0, 20e-6, 30e-6, 1], [0, 0, 0.045, 0.045])
    return time, vin, vout, reference


def test_exponential_settle():
    # 1.5 exp(-(t - 8 us) / 3 us) = 0.03 V: 3 us ln 50 after 8 us
    figures = startup.measure(*build())
    assert list(figures) == ["settle_us", "peak_v", "ref_mv"]
    assert figures["ref_mv"] == pytest.approx(45, abs=1e-9)
    assert figures["settle_us"] == pytest.approx(
        (DELAY - START + TAU * math.log(50)) * 1e6, abs=1e-3)
    assert figures["peak_v"] == pytest.approx(1.5, abs=1e-9)


def test_last_exit_counts_after_a_late_bump():
    # 0.1 exp(-u^2) = 0.03 at u = sqrt(ln(10 / 3)) us after 60 us
    figures = startup.measure(*build(bump=0.1))
    assert figures["settle_us"] == pytest.approx(
        60 + math.sqrt(math.log(10 / 3)) - START * 1e6, abs=2e-3)
    assert figures["peak_v"] == pytest.approx(1.6, abs=1e-6)


def test_outside_band_at_end():
    with pytest.raises(NotSettled, match="outside"):
        startup.measure(*build(end=15e-6))


def test_record_too_short_after_settle():
    # Settles at about 19.7 us
    with pytest.raises(DataError, match="5 us needed"):
        startup.measure(*build(end=23e-6))


def test_vin_must_start_from_zero():
    with pytest.raises(StimulusError, match="1 mV"):
        startup.measure(*build(floor=0.01))


def write_record(tmp_path, names):
    time, vin, vout, reference = build(time=CAPPED_TIME)
    columns = {"time": time, "v(vin)": vin, "v(vout)": vout}
    for name in names:
        columns[name] = reference
    wrdata.write(tmp_path / "startup.dat", columns)


@pytest.mark.parametrize("name", startup.REFERENCE)
def test_reference_read_on_schematic_or_extraction(tmp_path, name):
    write_record(tmp_path, [name])
    assert startup.main(str(tmp_path))["ref_mv"] == pytest.approx(45.0, abs=0.5)


def test_both_reference_names_is_refused(tmp_path):
    write_record(tmp_path, startup.REFERENCE)
    with pytest.raises(DataError):
        startup.main(str(tmp_path))


def test_reference_that_starts_late_reads_low():
    time, vin, vout, _ = build()
    late = np.interp(time, [0, 90e-6, 95e-6, 1], [0, 0, 0.045, 0.045])
    assert startup.measure(time, vin, vout, late)["ref_mv"] < 1.0
