# ============================================================================
# test_record_psr.py  Tests of the 10 Hz to 10 MHz rejection record
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import record_op, record_psr, wrdata
from meas.errors import BadOperatingPoint, DataError, OutOfRange

ROOT = Path(__file__).resolve().parents[1]


def sweep(start=1, stop=7, points=20):
    frequency = np.logspace(start, stop, int(points * (stop - start)) + 1)
    vin = np.full(frequency.shape, 1.0 + 0.0j)
    # 60 dB with a zero at 10 kHz
    return frequency, 1e-3 * (1 + 1j * frequency / 1e4) * vin, vin


def dips(first, second):
    # 40 dB with dips to `first` dB at 1 kHz and to `second` dB at 1 MHz
    frequency = np.logspace(1, 7, 121)
    decades = np.log10(frequency)
    rejection = (40 - (40 - first) * np.exp(-((decades - 3) / 0.2) ** 2)
                 - (40 - second) * np.exp(-((decades - 6) / 0.2) ** 2))
    vin = np.full(frequency.shape, 0.5 + 0.5j)
    return frequency, vin * 10 ** (-rejection / 20), vin


def write_run(run_dir, vout=1.5, drop=0.05, load=10e-3, extracted=True):
    header = record_op.EXTRACTED if extracted else "* boglet_core, schematic"
    (run_dir / "cells.spice").write_text(
        f"* The cells of bench psr\n{header}\n.subckt boglet_core vin vss\n.ends\n")
    wrdata.write(run_dir / "op.dat", {"v(vout)": [vout],
                                      record_op.REFERENCE[1]: [drop],
                                      "i(vload)": [load]})


def run(bench, run_dir):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", "meas", bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True,
                          timeout=60)


def test_known_rejection():
    figures = record_psr.measure(*sweep())
    assert figures["psr_10_db"] == pytest.approx(60, abs=0.01)
    assert figures["psr_1k_db"] == pytest.approx(60 - 10 * math.log10(1.01), abs=0.01)
    assert figures["psr_100k_db"] == pytest.approx(60 - 10 * math.log10(101), abs=0.05)
    assert figures["psr_10m_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["psr_min_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["psr_min_hz"] == pytest.approx(1e7)


def test_rejection_is_output_over_input():
    frequency, vout, vin = sweep()
    figures = record_psr.measure(frequency, vin, vout)
    assert figures["psr_10_db"] == pytest.approx(-60, abs=0.01)
    assert figures["psr_min_db"] == pytest.approx(-60, abs=0.01)


def test_worst_dip_either_order():
    figures = record_psr.measure(*dips(20, 10))
    assert figures["psr_min_db"] == pytest.approx(10, abs=0.01)
    assert figures["psr_min_hz"] == pytest.approx(1e6)
    figures = record_psr.measure(*dips(10, 20))
    assert figures["psr_min_db"] == pytest.approx(10, abs=0.01)
    assert figures["psr_min_hz"] == pytest.approx(1e3)


def test_worst_stays_inside_band():
    frequency, vout, vin = sweep(0, 8)
    figures = record_psr.measure(frequency, vout, vin)
    assert figures["psr_min_hz"] == pytest.approx(1e7)


def test_sweep_short_of_band():
    with pytest.raises(OutOfRange, match="does not cover"):
        record_psr.measure(*sweep(1, 6))
    with pytest.raises(OutOfRange, match="does not cover"):
        record_psr.measure(*sweep(2, 7))


def test_zero_input():
    frequency, vout, vin = sweep()
    vin[5] = 0
    with pytest.raises(DataError):
        record_psr.measure(frequency, vout, vin)


def test_reference_state(tmp_path):
    write_run(tmp_path, drop=0.05)
    assert record_op.read(tmp_path)["op_ref_mv"] == pytest.approx(50)
    write_run(tmp_path, drop=0.002)
    with pytest.raises(BadOperatingPoint, match="zero-current"):
        record_op.read(tmp_path)


def test_schematic_core_fails(tmp_path):
    write_run(tmp_path, extracted=False)
    with pytest.raises(DataError, match="not the extracted"):
        record_op.read(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(DataError, match="missing"):
        record_op.read(tmp_path)


def test_command_line(tmp_path):
    write_run(tmp_path)
    frequency, vout, vin = sweep()
    wrdata.write(tmp_path / "psr.dat",
                 {"frequency": frequency, "v(vout)": vout, "v(vin)": vin})
    result = run("record_psr", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "psr_10_db = 60" in result.stdout


def test_command_line_garbled(tmp_path):
    write_run(tmp_path)
    frequency, vout, vin = sweep()
    wrdata.write(tmp_path / "psr.dat",
                 {"frequency": frequency, "v(vout)": vout, "v(vin)": vin})
    lines = (tmp_path / "psr.dat").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "psr.dat").write_text("\n".join(lines) + "\n")
    result = run("record_psr", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    (tmp_path / "psr.dat").unlink()
    result = run("record_psr", tmp_path)
    assert result.returncode == 1
    assert "file missing" in result.stderr
