# ============================================================================
# test_merge_pass.py  Tests of the pass array's finger merge
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_pass", ROOT / "layout" / "merge_pass.py")
merge_pass = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_pass)

MODEL = "sky130_fd_pr__pfet_01v8"

# two devices of two fingers of 3 um
SCHEMATIC = f"""* pass
.subckt boglet_pass vin gate vout
xp1 vout gate vin vin {MODEL} w=6 l=0.18 nf=2 ad=1 as=1 pd=8 ps=8
xp2 vout gate vin vin {MODEL} w=6 l=0.18 nf=2 ad=1 as=1 pd=8 ps=8
.ends boglet_pass
"""


def finger(name, drain="vout", source="vin", gate="gate", bulk="vin", model=MODEL, w=3, l=0.18,
           ad=0.5, as_=0.6, pd=4, ps=5):
    return f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}"


def extraction(*fingers):
    body = "\n".join(fingers)
    return f"""* boglet_pass, extracted by Magic
.subckt boglet_pass vin gate vout
{body}
Cw0 gate vin 1e-14
Cw1 vin vout
+ 2e-14
Cw2 vout untied_substrate 3e-15
Rsubstrate untied_substrate 0 1m
.ends boglet_pass
"""


def run(tmp_path, extracted):
    (tmp_path / "pass.spice").write_text(extracted)
    (tmp_path / "schematic.sp").write_text(SCHEMATIC)
    return merge_pass.main(["merge_pass", str(tmp_path / "pass.spice"), str(tmp_path / "schematic.sp"),
                            str(tmp_path / "merged.spice")])


def test_known_answer(tmp_path):
    # X1 and X3 have their drain on vin, so their source side goes to vout
    fingers = [finger("X0"), finger("X1", drain="vin", source="vout"),
               finger("X2"), finger("X3", drain="vin", source="vout", ad=0.7, ps=6)]
    assert run(tmp_path, extraction(*fingers)) == 0
    lines = (tmp_path / "merged.spice").read_text().splitlines()
    devices = [line for line in lines if line.startswith("xp")]
    # vout: 0.5 + 0.6 + 0.5 + 0.6 = 2.2 (pd 4 + 5 + 4 + 6 = 19); vin: 0.6 + 0.5 + 0.6 + 0.7 = 2.4 (ps 5 + 4 + 5 + 4 = 18)
    expected = f"vout gate vin vin {MODEL} w=6 l=0.18 nf=2 ad=1.1 as=1.2 pd=9.5 ps=9"
    assert devices == [f"xp1 {expected}", f"xp2 {expected}"]
    assert not [line for line in lines if line.startswith("X")]
    assert "Cw1 vin vout 2e-14" in lines
    assert "Cw2 vout untied_substrate 3e-15" in lines
    assert "Rsubstrate untied_substrate 0 1m" in lines
    assert lines[1] == ".subckt boglet_pass vin gate vout"
    assert lines[-1] == ".ends boglet_pass"


def test_foreign_net_fails(tmp_path, capsys):
    fingers = [finger("X0"), finger("X1", source="x_tap"), finger("X2"), finger("X3")]
    assert run(tmp_path, extraction(*fingers)) == 1
    assert "X1 has terminals vout gate x_tap vin" in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()


def test_gate_on_another_net_fails(tmp_path, capsys):
    fingers = [finger("X0"), finger("X1"), finger("X2", gate="vout"), finger("X3")]
    assert run(tmp_path, extraction(*fingers)) == 1
    assert "X2 has terminals" in capsys.readouterr().err


def test_wrong_width_fails(tmp_path, capsys):
    # 3 + 3 + 3 + 3.3 = 12.3 against 12: 2.5 % apart
    fingers = [finger("X0"), finger("X1"), finger("X2"), finger("X3", w=3.3)]
    assert run(tmp_path, extraction(*fingers)) == 1
    assert "more than 1% apart" in capsys.readouterr().err


def test_width_within_tolerance_passes(tmp_path):
    # 12.06 against 12: 0.5 % apart
    fingers = [finger("X0"), finger("X1"), finger("X2"), finger("X3", w=3.06)]
    assert run(tmp_path, extraction(*fingers)) == 0
    assert "w=6.03 " in (tmp_path / "merged.spice").read_text()


@pytest.mark.parametrize("change, message", [
    ({"model": "sky130_fd_pr__pfet_01v8_lvt"}, "only sky130_fd_pr__pfet_01v8 fingers"),
    ({"l": 0.15}, "l=0.15, the schematic l=0.18"),
])
def test_unexpected_device_fails(tmp_path, capsys, change, message):
    fingers = [finger("X0"), finger("X1"), finger("X2"), finger("X3", **change)]
    assert run(tmp_path, extraction(*fingers)) == 1
    assert message in capsys.readouterr().err


def test_odd_finger_count_fails(tmp_path, capsys):
    fingers = [finger("X0", w=4), finger("X1", w=4), finger("X2", w=4)]
    assert run(tmp_path, extraction(*fingers)) == 1
    assert "3 fingers do not split evenly over 2 devices" in capsys.readouterr().err
