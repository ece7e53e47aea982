# ============================================================================
# test_sensor.py  Tests of the gate sensor's reading
# ============================================================================

import numpy as np
import pytest

from meas import sensor, wrdata
from meas.errors import DataError, NotFound


def sweep(floor=0.15e-6, ratio=600, bump=None):
    i_pass = np.logspace(-8, -1.5, 200)
    i_tail = floor + i_pass / ratio
    if bump is not None:
        index, scale = bump
        i_tail[index] *= scale
    return i_pass, i_tail


def test_known_ratio_and_floor():
    figures = sensor.fit(*sweep())
    assert figures["sensor_ratio"] == pytest.approx(600, rel=1e-9)
    assert figures["tail_floor"] == pytest.approx(0.15e-6, rel=1e-9)
    assert figures["sensor_fit_error_pct"] == pytest.approx(0, abs=1e-9)


def test_half_the_replica_doubles_the_ratio():
    assert sensor.fit(*sweep(ratio=1200))["sensor_ratio"] == pytest.approx(1200, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.25, 0.95), (0.95, 1.25)])
def test_tracking_error_is_the_worst_point(first, second):
    i_pass, i_tail = sweep()
    inside = np.flatnonzero((i_pass > 1e-4) & (i_pass < 1e-3))
    i_tail[inside[0]] *= first
    i_tail[inside[-1]] *= second
    error = sensor.fit(i_pass, i_tail)["sensor_fit_error_pct"]
    assert error == pytest.approx(100 * (1 - 1 / 1.25), rel=1e-6)


def test_steered_copies_give_the_tail():
    tail = sensor.tail_from_steered(np.array([-2e-6, -19e-6]), np.array([1e-6, 17e-6]))
    assert tail == pytest.approx([1.5e-6, 18e-6])


def test_negative_floor_fails():
    i_pass, i_tail = sweep(floor=-1e-8)
    with pytest.raises(DataError, match="floor"):
        sensor.fit(i_pass, np.maximum(i_tail, 1e-12))


def test_sweep_short_of_full_load_fails():
    i_pass, i_tail = sweep()
    keep = i_pass < 5e-3
    with pytest.raises(NotFound, match="does not span"):
        sensor.fit(i_pass[keep], i_tail[keep])


def test_falling_pass_current_fails():
    i_pass, i_tail = sweep()
    i_pass[150] = i_pass[149]
    with pytest.raises(DataError, match="does not rise"):
        sensor.fit(i_pass, i_tail)


def test_negative_tail_fails():
    i_pass, i_tail = sweep()
    with pytest.raises(DataError, match="not positive"):
        sensor.fit(i_pass, -i_tail)


def test_main_reads_the_sweep(tmp_path):
    i_pass, i_tail = sweep()
    wrdata.write(tmp_path / "sensor.dat", {"v-sweep": np.linspace(0, 1.1, len(i_pass)),
                                           "i(vpass_in)": i_pass,
                                           "i(vhigh_gate)": -i_tail,
                                           "i(vlow_gate)": i_tail})
    figures = sensor.main(str(tmp_path))
    assert figures["ratio"] == pytest.approx(600, rel=1e-5)
    assert figures["floor_ua"] == pytest.approx(0.15, rel=1e-4)
    assert figures["tail_full_ua"] == pytest.approx(0.15 + 1e4 / 600, rel=1e-4)
    assert figures["tracking_pct"] == pytest.approx(0, abs=1e-3)


def test_main_without_a_column_fails(tmp_path):
    i_pass, i_tail = sweep()
    wrdata.write(tmp_path / "sensor.dat", {"v-sweep": np.linspace(0, 1.1, len(i_pass)),
                                           "i(vpass_in)": i_pass, "i(vhigh_gate)": -i_tail})
    with pytest.raises(DataError, match="vlow_gate"):
        sensor.main(str(tmp_path))


def test_main_without_the_sweep_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        sensor.main(str(tmp_path))


def test_main_with_a_garbled_sweep_fails(tmp_path):
    (tmp_path / "sensor.dat").write_text(" v-sweep i(vpass_in) i(vhigh_gate) i(vlow_gate)\n"
                                         " 0 1e-9 -1e-7 1e-7\n 0.1 x1e-8 -1e-7 1e-7\n")
    with pytest.raises(DataError, match="x1e-8"):
        sensor.main(str(tmp_path))
