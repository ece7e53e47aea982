# ============================================================================
# test_block_bias.py  Tests of the reference and sensor readings
# ============================================================================

import numpy as np
import pytest

from meas import block_bias, wrdata
from meas.errors import BadOperatingPoint, DataError, OutOfRange, StimulusError

TEMPERATURE = np.arange(-20.0, 86.0)
PASSING = np.concatenate(([2e-12], np.geomspace(1e-9, 40e-3, 1300)))
FLOOR = 0.1e-6
RATIO = 594.0


def reference(slope=0.002, room=0.48e-6):
    # Branch current linear in temperature; the meter reads both branches
    return 2 * room * (1 + slope * (TEMPERATURE - 27))


def tail(passing=PASSING, floor=FLOOR):
    return floor + passing / RATIO


def test_reference_at_three_temperatures():
    figures = block_bias.measure_reference(TEMPERATURE, reference())
    assert figures["iref_m20c_ua"] == pytest.approx(0.48 * (1 - 0.094), rel=1e-9)
    assert figures["iref_27c_ua"] == pytest.approx(0.48, rel=1e-9)
    assert figures["iref_85c_ua"] == pytest.approx(0.48 * (1 + 0.116), rel=1e-9)
    assert figures["iref_spread_pct"] == pytest.approx(21.0, rel=1e-9)


def test_spread_same_for_either_slope():
    rising = block_bias.measure_reference(TEMPERATURE, reference(slope=0.002))
    falling = block_bias.measure_reference(TEMPERATURE, reference(slope=-0.002))
    assert falling["iref_spread_pct"] == pytest.approx(rising["iref_spread_pct"],
                                                       rel=1e-9)
    assert falling["iref_m20c_ua"] > falling["iref_85c_ua"]


def test_reference_off_fails():
    supply = reference()
    supply[:10] = 1e-11
    with pytest.raises(BadOperatingPoint, match="-20 C"):
        block_bias.measure_reference(TEMPERATURE, supply)


def test_temperature_range_short_fails():
    inside = TEMPERATURE <= 60
    with pytest.raises(OutOfRange, match="temperature .C.: 85 lies outside"):
        block_bias.measure_reference(TEMPERATURE[inside], reference()[inside])


def test_sensor_curve_and_ratio():
    figures = block_bias.measure_sensor(PASSING, tail())
    assert figures["floor_ua"] == pytest.approx(0.1, rel=1e-6)
    assert figures["tail_10u_ua"] == pytest.approx(0.1 + 10 / RATIO, rel=1e-6)
    assert figures["tail_1m_ua"] == pytest.approx(0.1 + 1000 / RATIO, rel=1e-6)
    assert figures["tail_10m_ua"] == pytest.approx(0.1 + 10000 / RATIO, rel=1e-6)
    assert figures["ratio_1m"] == pytest.approx(RATIO, rel=1e-6)
    assert figures["ratio_10m"] == pytest.approx(RATIO, rel=1e-6)


def test_leakage_wander_below_the_curve_is_accepted():
    passing = PASSING.copy()
    passing[1:20] = 2e-12 + 1e-14 * np.sin(np.arange(19))
    figures = block_bias.measure_sensor(passing, tail(passing))
    assert figures["ratio_1m"] == pytest.approx(RATIO, rel=1e-6)


def test_pass_current_falling_on_the_curve_fails():
    passing = PASSING.copy()
    passing[900] = passing[898]
    with pytest.raises(DataError, match="rise strictly"):
        block_bias.measure_sensor(passing, tail(passing))


def test_reversed_tail_meter_fails():
    with pytest.raises(StimulusError, match="at or below zero"):
        block_bias.measure_sensor(PASSING, -tail())


def test_sweep_short_of_10ma_fails():
    inside = PASSING < 5e-3
    with pytest.raises(OutOfRange, match="pass current .A.: 0.01 lies outside"):
        block_bias.measure_sensor(PASSING[inside], tail()[inside])


def test_sensor_reference_off_fails():
    with pytest.raises(BadOperatingPoint):
        block_bias.measure_sensor(PASSING, tail(floor=1e-12))


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match="missing"):
        block_bias.main(str(tmp_path))


def test_garbled_file(tmp_path):
    wrdata.write(tmp_path / "bias_sensor.dat",
                 {"v-sweep": np.arange(len(PASSING)) * 1e-3,
                  "i(vpassmeter)": PASSING, "i(vtailmeter)": tail()})
    path = tmp_path / "bias_reference.dat"
    wrdata.write(path, {"temp-sweep": TEMPERATURE, "i(vrefmeter)": reference()})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50] + [lines[50].split()[0]] + lines[51:]) + "\n")
    with pytest.raises(DataError, match="values"):
        block_bias.main(str(tmp_path))
