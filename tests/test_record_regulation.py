# ============================================================================
# test_record_regulation.py  Tests of the load and line regulation record
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from meas import record_op, record_regulation, wrdata
from meas.errors import (BadOperatingPoint, DataError, NotFound, NotSettled,
                         StimulusError)

sys.path.insert(0, str(Path(__file__).parent))

import test_record_psr                                       # noqa: E402

STEP = 0.5e-6      # s
PLATEAU = 120      # steps, 60 us
RAMP = 20          # steps, 10 us
ORDER = (("1v75", "10u"), ("1v75", "10m"), ("1v95", "10m"), ("1v95", "10u"))
SUPPLY = {"1v75": 1.75, "1v95": 1.95}
LOAD = {"10u": 10e-6, "10m": 10e-3}


def build(outputs, order=ORDER, drop=0.05):
    # outputs: vout per (supply, load); start-up at no load first
    corners, values = [0, PLATEAU], [(0.0, 1.75, 1.5, drop), (0.0, 1.75, 1.5, drop)]
    position = PLATEAU
    for key in order:
        position += RAMP
        level = (LOAD[key[1]], SUPPLY[key[0]], outputs[key], drop)
        corners += [position, position + PLATEAU]
        values += [level, level]
        position += PLATEAU
    steps = np.arange(position + 1)
    values = np.array(values)
    columns = {"time": steps * STEP}
    for column, name in enumerate(("i(vload)", "v(vbuck)", "v(vout)",
                                   record_op.REFERENCE[0])):
        columns[name] = np.interp(steps, corners, values[:, column])
    return columns


def measure(columns):
    return record_regulation.measure(columns["time"], columns["v(vout)"],
                                     columns["v(vbuck)"], columns["i(vload)"],
                                     columns[record_op.REFERENCE[0]])


def outputs(light_low, heavy_low, heavy_high, light_high):
    return {("1v75", "10u"): light_low, ("1v75", "10m"): heavy_low,
            ("1v95", "10m"): heavy_high, ("1v95", "10u"): light_high}


def test_known_regulation():
    figures = measure(build(outputs(1.5000, 1.4990, 1.4996, 1.5004)))
    assert figures["vout_1v95_10m_v"] == pytest.approx(1.4996)
    assert figures["load_1v75_mv"] == pytest.approx(-1.0)
    assert figures["load_1v75_mv_per_ma"] == pytest.approx(-1.0 / 9.99)
    assert figures["load_1v95_mv"] == pytest.approx(-0.8)
    assert figures["load_1v95_mv_per_ma"] == pytest.approx(-0.8 / 9.99)
    assert figures["line_10u_mv_per_v"] == pytest.approx(2.0)
    assert figures["line_10m_mv_per_v"] == pytest.approx(3.0)


def test_worst_either_order():
    figures = measure(build(outputs(1.5000, 1.4990, 1.4996, 1.5004)))
    assert figures["load_worst_mv_per_ma"] == pytest.approx(-1.0 / 9.99)
    assert figures["line_worst_mv_per_v"] == pytest.approx(3.0)
    figures = measure(build(outputs(1.5000, 1.4995, 1.4991, 1.5007)))
    assert figures["load_worst_mv_per_ma"] == pytest.approx(-1.6 / 9.99)
    assert figures["line_worst_mv_per_v"] == pytest.approx(3.5)
    figures = measure(build(outputs(1.5000, 1.4990, 1.4984, 1.5002)))
    assert figures["line_worst_mv_per_v"] == pytest.approx(-3.0)


def test_plateau_order_does_not_matter():
    order = (("1v95", "10u"), ("1v75", "10u"), ("1v75", "10m"), ("1v95", "10m"))
    figures = measure(build(outputs(1.5000, 1.4990, 1.4996, 1.5004), order))
    assert figures["line_10u_mv_per_v"] == pytest.approx(2.0)


def test_missing_plateau():
    with pytest.raises(NotFound, match="1v95 10u"):
        measure(build(outputs(1.5, 1.499, 1.4996, 1.5004), ORDER[:3]))


def test_repeated_plateau():
    with pytest.raises(StimulusError, match="second plateau"):
        measure(build(outputs(1.5, 1.499, 1.4996, 1.5004), ORDER + ORDER[:1]))


def test_unknown_supply():
    columns = build(outputs(1.5, 1.499, 1.4996, 1.5004))
    columns["v(vbuck)"] = np.where(columns["v(vbuck)"] > 1.9, 1.9,
                                   columns["v(vbuck)"])
    with pytest.raises(StimulusError, match="1.9 V"):
        measure(columns)


def test_drifting_output():
    columns = build(outputs(1.5, 1.499, 1.4996, 1.5004))
    columns["v(vout)"] = columns["v(vout)"] + 10 * columns["time"]
    with pytest.raises(NotSettled):
        measure(columns)


def test_reference_off():
    with pytest.raises(BadOperatingPoint, match="zero-current"):
        measure(build(outputs(1.5, 1.499, 1.4996, 1.5004), drop=0.001))


def test_command_line(tmp_path):
    test_record_psr.write_run(tmp_path)
    wrdata.write(tmp_path / "regulation.dat",
                 build(outputs(1.5000, 1.4990, 1.4996, 1.5004)))
    result = test_record_psr.run("record_regulation", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "line_10m_mv_per_v = 3" in result.stdout


def test_command_line_failures(tmp_path):
    test_record_psr.write_run(tmp_path, extracted=False)
    wrdata.write(tmp_path / "regulation.dat",
                 build(outputs(1.5000, 1.4990, 1.4996, 1.5004)))
    result = test_record_psr.run("record_regulation", tmp_path)
    assert result.returncode == 1
    assert "not the extracted" in result.stderr
    test_record_psr.write_run(tmp_path)
    columns = build(outputs(1.5000, 1.4990, 1.4996, 1.5004))
    del columns["v(vbuck)"]
    wrdata.write(tmp_path / "regulation.dat", columns)
    result = test_record_psr.run("record_regulation", tmp_path)
    assert result.returncode == 1
    assert "v(vbuck)" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "regulation.dat"
    path.write_text(" time v(vout)\n 0 1.5\n 1e-6 oops\n")
    with pytest.raises(DataError):
        wrdata.read(path, scale="time")
