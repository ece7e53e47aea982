# ============================================================================
# test_block_startup.py  Tests of the reference start-up readings
# ============================================================================

import numpy as np
import pytest

from meas import block_startup, block_startup_off, wrdata
from meas.errors import DataError, NotFound, NotSettled, StimulusError

TIME = np.linspace(0, 3e-3, 3001)       # 1 us steps
VDD = 1.75


def build(final=0.44e-6, on=0.4, full=1.4, start=0.0, end=3e-3):
    # Branch current rises linearly from vin = on to vin = full, so 90 %
    # falls at vin = on + 0.9 (full - on); the meter reads both branches
    time = TIME[TIME <= end]
    vin = np.interp(time, [0, 1e-3, 1], [start, VDD, VDD])
    branch = final * np.clip((vin - on) / (full - on), 0, 1)
    return time, vin, 2 * branch


def test_start_vin_and_final_current():
    figures = block_startup.measure(*build())
    assert figures["ref_ua"] == pytest.approx(0.44, rel=1e-9)
    assert figures["started"] == 1.0
    assert figures["start_vin_v"] == pytest.approx(1.3, abs=1e-6)
    assert figures["start_us"] == pytest.approx(1.3 / VDD * 1e3, abs=1e-3)


def test_late_start_after_the_ramp():
    time, vin, supply = build()
    branch = 0.44e-6 * np.clip((time - 1.1e-3) / 0.1e-3, 0, 1)
    figures = block_startup.measure(time, vin, 2 * branch + 2e-12)
    assert figures["start_vin_v"] == pytest.approx(VDD, abs=1e-6)
    assert figures["start_us"] == pytest.approx(1190.0, abs=1e-3)


def test_reference_left_off():
    time, vin, _ = build()
    figures = block_startup.measure(time, vin, np.full_like(time, 2e-11))
    assert figures == {"ref_ua": pytest.approx(1e-5, rel=1e-9), "started": 0.0}


def test_current_still_moving_fails():
    time, vin, supply = build()
    supply = supply * (1 + 0.2 * np.clip(time - 2.9e-3, 0, None) / 0.1e-3)
    with pytest.raises(NotSettled):
        block_startup.measure(time, vin, supply)


def test_charged_start_fails():
    with pytest.raises(StimulusError, match="not discharged"):
        block_startup.measure(*build(start=0.5))


def test_record_too_short_fails():
    with pytest.raises(StimulusError, match="after the ramp"):
        block_startup.measure(*build(end=1.05e-3))


def write(path, time, vin, supply, injector=None):
    columns = {"time": time, "v(vin)": vin, "i(vrefmeter)": supply}
    if injector is not None:
        columns["i(vstartmeter)"] = injector
    wrdata.write(path, columns, digits=9)


def test_main_with_injector(tmp_path):
    time, vin, supply = build()
    write(tmp_path / "startup.dat", time, vin, supply, np.full_like(time, 3e-12))
    figures = block_startup.main(str(tmp_path))
    assert list(figures) == ["ref_ua", "start_vin_v", "start_us", "injector_na"]
    assert figures["injector_na"] == pytest.approx(0.003, rel=1e-6)


def test_main_with_injector_left_off_fails(tmp_path):
    time, vin, _ = build()
    write(tmp_path / "startup.dat", time, vin, np.full_like(time, 2e-11),
          np.full_like(time, 3e-12))
    with pytest.raises(NotFound, match="did not start"):
        block_startup.main(str(tmp_path))


def test_main_without_injector_column_fails(tmp_path):
    write(tmp_path / "startup.dat", *build())
    with pytest.raises(DataError, match="vstartmeter"):
        block_startup.main(str(tmp_path))


def test_main_injector_removed(tmp_path):
    write(tmp_path / "startup_off.dat", *build())
    figures = block_startup_off.main(str(tmp_path))
    assert figures["started"] == 1.0
    assert figures["start_vin_v"] == pytest.approx(1.3, abs=1e-6)


def test_missing_files(tmp_path):
    with pytest.raises(DataError, match="missing"):
        block_startup.main(str(tmp_path))
    with pytest.raises(DataError, match="missing"):
        block_startup_off.main(str(tmp_path))


def test_garbled_file(tmp_path):
    path = tmp_path / "startup_off.dat"
    write(path, *build())
    text = path.read_text().replace("e-", "e--", 1)
    path.write_text(text)
    with pytest.raises(DataError):
        block_startup_off.main(str(tmp_path))


def test_reference_starting_at_the_end_fails():
    time, vin, _ = build()
    branch = 0.44e-6 * np.clip((time - 2.95e-3) / 0.04e-3, 0, 1)
    with pytest.raises(NotSettled, match="still starting"):
        block_startup.measure(time, vin, 2 * branch)
