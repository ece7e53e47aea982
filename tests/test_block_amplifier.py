# ============================================================================
# test_block_amplifier.py  Tests of the error amplifier's block figures
# ============================================================================

import math

import numpy as np
import pytest

from meas import block_amplifier, wrdata
from meas.errors import DataError, NotFound, StimulusError

INP = np.linspace(0.86, 0.94, 4001)     # 20 uV steps
VREF = 0.9
LEVEL = 1.03                            # V, output at the operating point


def free(gain=63.0, offset=-1.81e-3, target=15e-6, tail=0.3e-6):
    # Linear output about LEVEL; pass current falls through target there
    # and is limited at 0.2 A
    out = LEVEL + gain * (INP - VREF - offset)
    passing = np.minimum(target * np.exp(-(out - LEVEL) / 0.05), 0.2)
    return (INP, np.full_like(INP, VREF), out, passing, np.full_like(INP, tail))


def held(gm=5e-6, offset=-1.81e-3, level=LEVEL, tail=0.3e-6):
    hold = gm * (INP - VREF - offset)
    return (INP, np.full_like(INP, VREF), np.full_like(INP, level), hold,
            np.full_like(INP, tail))


def test_known_figures():
    figures = block_amplifier.measure(free(), held(), 15e-6)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(63.0), abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(-1.81, abs=1e-3)
    assert figures["gm_us"] == pytest.approx(5.0, rel=1e-6)
    assert figures["tail_ua"] == pytest.approx(0.3, rel=1e-9)


def test_offset_sign_follows_inp():
    figures = block_amplifier.measure(free(offset=2.33e-3),
                                      held(offset=2.33e-3), 15e-6)
    assert figures["offset_mv"] == pytest.approx(2.33, abs=1e-3)


def test_full_load_target():
    figures = block_amplifier.measure(free(gain=300.0, target=10e-3, tail=17e-6),
                                      held(gm=190e-6, tail=17e-6), 10e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(300.0), abs=1e-6)
    assert figures["gm_us"] == pytest.approx(190.0, rel=1e-6)
    assert figures["tail_ua"] == pytest.approx(17.0, rel=1e-9)


def test_swapped_inputs_fail():
    with pytest.raises(StimulusError, match="swapped"):
        block_amplifier.measure(free(gain=-63.0), held(), 15e-6)


def test_negative_gm_fails():
    with pytest.raises(StimulusError, match="must rise"):
        block_amplifier.measure(free(), held(gm=-5e-6), 15e-6)


def test_reversed_tail_meter_fails():
    with pytest.raises(StimulusError, match="tail"):
        block_amplifier.measure(free(tail=-0.3e-6), held(), 15e-6)


def test_held_level_off_the_operating_point_fails():
    with pytest.raises(StimulusError, match="held at"):
        block_amplifier.measure(free(), held(level=LEVEL + 0.05), 15e-6)


def test_target_outside_the_sweep_fails():
    with pytest.raises(NotFound):
        block_amplifier.measure(free(), held(), 1.0)


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match="missing"):
        block_amplifier.main(str(tmp_path))


def test_garbled_file(tmp_path):
    path = tmp_path / "amplifier_light.dat"
    columns = dict(zip(("v-sweep", "v(inp)", "v(inn)", "v(out)", "i(vpassmeter)",
                        "i(vtailmeter)"), (INP,) + free()))
    wrdata.write(path, columns)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="non-numeric"):
        block_amplifier.main(str(tmp_path))
