# ============================================================================
# test_record_noise.py  Tests of the output noise record
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import record_noise, wrdata
from meas.errors import DataError, OutOfRange
from meas.record_noise import SilentDevice

sys.path.insert(0, str(Path(__file__).parent))

import test_record_psr                                       # noqa: E402

FREQUENCY = np.logspace(1, 6, 251)
TEMPERATURE = 27.0
REFERENCE = 5 / 3 * math.sqrt(record_noise.thermal(10e3, TEMPERATURE))
DIVIDER = 57.5e-9            # V/rtHz, flat
FLICKER = 1e-11              # V^2, transistor power K/f: 100 nV/rtHz at 1 kHz
TRANSISTOR = "onoise.m.xdut.x7.msky130_fd_pr__nfet_01v8_lvt"


def columns(reference=REFERENCE, divider=DIVIDER, flicker=FLICKER):
    flat = np.ones_like(FREQUENCY)
    devices = {"onoise_rref": reference * flat,
               "onoise_r.xdiv.xr1.rbody": divider * flat,
               TRANSISTOR: np.sqrt(flicker / FREQUENCY)}
    spectrum = np.sqrt(sum(density ** 2 for density in devices.values()))
    parts = {"onoise_rref_thermal": devices["onoise_rref"],
             "onoise_r.xdiv.xr1.rbody_thermal": devices["onoise_r.xdiv.xr1.rbody"],
             TRANSISTOR + ".1overf": devices[TRANSISTOR],
             TRANSISTOR + ".id": 0 * flat}
    return spectrum, devices, parts


def measure(spectrum, devices, **options):
    return record_noise.measure(FREQUENCY, spectrum, devices, TEMPERATURE,
                                **options)


def test_power_law_integral():
    flat = np.full(FREQUENCY.shape, 2e-8)
    assert record_noise.power_between(FREQUENCY, flat, 10, 1e5) == \
        pytest.approx(4e-16 * (1e5 - 10), rel=1e-9)
    flicker = np.sqrt(FLICKER / FREQUENCY)
    assert record_noise.power_between(FREQUENCY, flicker, 10, 1e5) == \
        pytest.approx(FLICKER * math.log(1e4), rel=1e-9)
    assert record_noise.power_between(FREQUENCY, flicker, 15, 2e5) == \
        pytest.approx(FLICKER * math.log(2e5 / 15), rel=1e-6)
    with pytest.raises(OutOfRange):
        record_noise.power_between(FREQUENCY, flat, 10, 2e6)


def test_device_totals_skip_parts():
    spectrum, devices, parts = columns()
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + list(devices) + list(parts)
    assert sorted(record_noise.device_totals(names)) == sorted(devices)


def test_known_noise():
    spectrum, devices, _ = columns()
    figures = measure(spectrum, devices)
    white = REFERENCE ** 2 + DIVIDER ** 2
    assert figures["density_1k_nv"] == pytest.approx(
        math.sqrt(white + FLICKER / 1e3) * 1e9, rel=1e-4)
    assert figures["density_100k_nv"] == pytest.approx(
        math.sqrt(white + FLICKER / 1e5) * 1e9, rel=1e-4)
    assert figures["rms_100k_uv"] == pytest.approx(
        math.sqrt(white * (1e5 - 10) + FLICKER * math.log(1e4)) * 1e6, rel=1e-4)
    assert figures["rms_1m_uv"] == pytest.approx(
        math.sqrt(white * (1e6 - 10) + FLICKER * math.log(1e5)) * 1e6, rel=1e-4)
    assert figures["resistor_rms_100k_uv"] == pytest.approx(
        math.sqrt(white * (1e5 - 10)) * 1e6, rel=1e-4)
    assert figures["transistor_rms_100k_uv"] == pytest.approx(
        math.sqrt(FLICKER * math.log(1e4)) * 1e6, rel=1e-4)
    assert figures["rref_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["rref_1k_nv"] == pytest.approx(REFERENCE * 1e9, rel=1e-6)
    assert figures["resistor_xdiv_1k_nv"] == pytest.approx(DIVIDER * 1e9)
    assert figures["transistor_xdut_1k_nv"] == pytest.approx(100, rel=1e-4)


def test_ngspice_total_agrees():
    spectrum, devices, _ = columns()
    total = math.sqrt(record_noise.power_between(FREQUENCY, spectrum, 10, 1e6))
    measure(spectrum, devices, ngspice_total=total * 1.01)
    with pytest.raises(DataError, match="onoise_total"):
        measure(spectrum, devices, ngspice_total=total * 1.05)


def test_silent_transistors():
    spectrum, devices, _ = columns(flicker=0)
    with pytest.raises(SilentDevice, match="transistors"):
        measure(spectrum, devices)


def test_faint_transistors():
    spectrum, devices, _ = columns(flicker=1e-18)
    with pytest.raises(SilentDevice, match="nearly silent"):
        measure(spectrum, devices)


def test_silent_resistors():
    spectrum, devices, _ = columns(reference=0, divider=0)
    with pytest.raises(SilentDevice, match="resistors"):
        measure(spectrum, devices)


def test_reference_path_off_by_two():
    spectrum, devices, _ = columns(reference=2 * REFERENCE)
    with pytest.raises(DataError, match="rref"):
        measure(spectrum, devices)
    spectrum, devices, _ = columns(reference=REFERENCE / 2)
    with pytest.raises(DataError, match="rref"):
        measure(spectrum, devices)
    spectrum, devices, _ = columns()
    with pytest.raises(DataError, match="rref"):
        record_noise.measure(FREQUENCY, spectrum, devices, 4 * TEMPERATURE + 3 * 273.15)


def test_missing_device():
    spectrum, devices, _ = columns()
    del devices["onoise_r.xdiv.xr1.rbody"]
    with pytest.raises(DataError, match="missing"):
        measure(spectrum, devices)


def write_noise(run_dir, spectrum, devices, parts):
    test_record_psr.write_run(run_dir)
    record = {"frequency": FREQUENCY, "inoise_spectrum": spectrum,
              "onoise_spectrum": spectrum}
    record.update(devices)
    record.update(parts)
    wrdata.write(run_dir / "noise.dat", record, digits=10)
    total = math.sqrt(record_noise.power_between(FREQUENCY, spectrum, 10, 1e6))
    wrdata.write(run_dir / "noise_total.dat",
                 {"onoise_total": [total], "inoise_total": [total]})


def test_command_line(tmp_path):
    write_noise(tmp_path, *columns())
    result = test_record_psr.run("record_noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "rref_ratio = 1\n" in result.stdout


def test_command_line_without_temperature(tmp_path, monkeypatch):
    write_noise(tmp_path, *columns())
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(DataError, match="SIGNOFF_TEMP"):
        record_noise.main(str(tmp_path))


def test_command_line_missing_total(tmp_path):
    write_noise(tmp_path, *columns())
    (tmp_path / "noise_total.dat").unlink()
    result = test_record_psr.run("record_noise", tmp_path)
    assert result.returncode == 1
    assert "noise_total.dat: file missing" in result.stderr
