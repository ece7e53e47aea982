# ============================================================================
# test_record_resistor_noise.py  Tests of the lone resistor noise check
# ============================================================================

import math

import numpy as np
import pytest

from meas import record_noise, record_resistor_noise, wrdata
from meas.errors import DataError
from meas.record_noise import SilentDevice

FREQUENCY = np.logspace(3, 5, 21)
TEMPERATURE = 85.0
VOLTAGES = {"v(nbody)": 0.060, "v(nsegment)": 0.017}     # V at 1 uA
BODY = "onoise_r.xbody.rbody"
HEAD = "onoise_r.xbody.rhead"
SEGMENT = "onoise_r.xsegment.x0.rbody"


def columns(body_scale=1.0, segment_scale=1.0):
    flat = np.ones_like(FREQUENCY)
    body = record_noise.thermal(60e3, TEMPERATURE)
    segment = record_noise.thermal(17e3, TEMPERATURE)
    # the body resistor split 9 to 1 between its body and heads
    devices = {BODY: math.sqrt(0.9 * body) * body_scale * flat,
               HEAD: math.sqrt(0.1 * body) * body_scale * flat,
               SEGMENT: math.sqrt(segment) * segment_scale * flat}
    spectrum = np.sqrt(sum(density ** 2 for density in devices.values()))
    return spectrum, devices


def measure(spectrum, devices, voltages=VOLTAGES):
    return record_resistor_noise.measure(FREQUENCY, spectrum, devices,
                                         voltages, TEMPERATURE)


def test_known_resistors():
    figures = measure(*columns())
    assert figures["body_kohm"] == pytest.approx(60)
    assert figures["segment_kohm"] == pytest.approx(17)
    assert figures["body_ratio"] == pytest.approx(1)
    assert figures["segment_ratio"] == pytest.approx(1)
    assert figures["body_nv"] == pytest.approx(
        math.sqrt(record_noise.thermal(60e3, TEMPERATURE)) * 1e9)


def test_silent_resistor():
    with pytest.raises(SilentDevice, match="segment"):
        measure(*columns(segment_scale=0))
    with pytest.raises(SilentDevice, match="body"):
        measure(*columns(body_scale=0))


def test_factor_of_two():
    with pytest.raises(SilentDevice, match="4kTR"):
        measure(*columns(body_scale=math.sqrt(2)))
    with pytest.raises(SilentDevice, match="4kTR"):
        measure(*columns(segment_scale=math.sqrt(0.5)))


def test_wrong_resistance():
    voltages = dict(VOLTAGES, **{"v(nbody)": 0.120})
    with pytest.raises(SilentDevice, match="body"):
        measure(*columns(), voltages=voltages)
    voltages = dict(VOLTAGES, **{"v(nsegment)": 0.0})
    with pytest.raises(DataError, match="segment"):
        measure(*columns(), voltages=voltages)


def test_missing_resistor():
    spectrum, devices = columns()
    del devices[SEGMENT]
    with pytest.raises(DataError, match="segment"):
        measure(spectrum, devices)


def test_main_reads_files(tmp_path, monkeypatch):
    spectrum, devices = columns()
    record = {"frequency": FREQUENCY, "inoise_spectrum": spectrum}
    record.update(devices)
    record[BODY + "_thermal"] = devices[BODY]
    record["onoise_spectrum"] = spectrum
    wrdata.write(tmp_path / "resistor_noise.dat", record, digits=10)
    wrdata.write(tmp_path / "resistor_op.dat",
                 {"v(nbody)": [VOLTAGES["v(nbody)"]],
                  "v(nsegment)": [VOLTAGES["v(nsegment)"]]}, digits=10)
    monkeypatch.setenv("SIGNOFF_TEMP", str(TEMPERATURE))
    figures = record_resistor_noise.main(str(tmp_path))
    assert figures["body_ratio"] == pytest.approx(1, rel=1e-6)
    (tmp_path / "resistor_op.dat").write_text(" v(nbody)\n")
    with pytest.raises(DataError):
        record_resistor_noise.main(str(tmp_path))
