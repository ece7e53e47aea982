# ============================================================================
# test_wire_loads.py  Tests of the wiring estimate between the leaves
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import wire_loads  # noqa: E402


def netlist(tmp_path, name, lines):
    path = tmp_path / f"{name}.spice"
    path.write_text(f".subckt {name} a b\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_wiring_is_the_macro_less_the_leaves(tmp_path, capsys):
    macro = netlist(tmp_path, "boglet", ["C0 gate vss 60f", "C1 vout vss 1.2p",
                                         "C2 vss gate 5f", "X0 vout gate vin vin pfet"])
    core = netlist(tmp_path, "core", ["C0 gate vss 10f", "C1 xamp_tail vss 3f"])
    cap = netlist(tmp_path, "cap", ["C0 vout vss 1p"])
    other = netlist(tmp_path, "other", ["C0 inner vss 1f"])
    wire_loads.main(macro, {"boglet_core": core, "boglet_pass": other,
                            "boglet_divider": other, "boglet_cap": cap})
    lines = {line.split()[0]: line.split()[1:] for line in capsys.readouterr().out.splitlines()[1:]}
    assert float(lines["gate-vss"][2]) == pytest.approx(55.0)
    assert float(lines["vout-vss"][2]) == pytest.approx(200.0)


def test_leaf_nets_outside_its_ports_are_left_out(tmp_path):
    # the pass has no vss port, so its gate-to-vss capacitor is inside it
    path = netlist(tmp_path, "pass", ["C0 gate vss 4f", "C1 gate vin 2f"])
    pairs = wire_loads.capacitances(path, {port: port for port in wire_loads.LEAVES["boglet_pass"]})
    assert dict(pairs) == {("gate", "vin"): pytest.approx(2e-15)}


@pytest.mark.parametrize("lines", [[], ["C0 gate vss 4q"]], ids=["no_capacitor", "bad_unit"])
def test_unreadable_netlist_fails(tmp_path, lines):
    with pytest.raises(ValueError):
        wire_loads.capacitances(netlist(tmp_path, "bad", lines))
