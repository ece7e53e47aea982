# ============================================================================
# test_model_bench.py  Tests of the model bench's readings
# ============================================================================

import numpy as np
import pytest

from meas import wrdata
from meas.errors import DataError
from model import bench


def test_agreement_is_a_magnitude_in_both_orders():
    assert bench.agreement(33.6, 32.4) == pytest.approx(1.2)
    assert bench.agreement(32.4, 33.6) == pytest.approx(1.2)


def test_body_drops_title_and_circuit_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include ../circuit/boglet_core.sp\n"
                    ".include ../../circuit/boglet.sp\nvin vin 0 1\n.end\n")
    assert bench.body(deck) == "vin vin 0 1\n.end\n"


def test_wire_loads_read_in_farads(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("cgate  gate  vss 200f\ncvout  vout  vss 0.3p\ncfbdiv fbdiv vss 20f\n")
    loads = bench.wire_loads(top)
    assert loads == pytest.approx({"gate": 200e-15, "vout": 0.3e-12, "fbdiv": 20e-15})


def test_wire_loads_missing_a_net_fail(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("cgate gate vss 200f\n")
    with pytest.raises(DataError, match="vout"):
        bench.wire_loads(top)


def test_project_top_level_has_its_wire_loads():
    assert set(bench.wire_loads()) >= {"gate", "vout", "fbdiv"}


def ac_record(tmp_path, frequencies):
    path = tmp_path / "ac.dat"
    values = np.array([1 + 1j, 2 + 2j, 3 + 3j])[:len(frequencies)]
    wrdata.write(path, {"frequency": np.array(frequencies), "i(x)": values})
    return wrdata.read(path, scale="frequency")


def test_value_taken_at_50_khz(tmp_path):
    assert bench.at_frequency(ac_record(tmp_path, [49e3, 50e3, 51e3]), "i(x)") == 2 + 2j


def test_no_point_at_50_khz_fails(tmp_path):
    with pytest.raises(DataError, match="50000"):
        bench.at_frequency(ac_record(tmp_path, [40e3, 45e3]), "i(x)")


@pytest.mark.parametrize("line", ["Error: no such vector v(vout)",
                                  "Note: Transient op started",
                                  "doAnalyses: op simulation(s) aborted",
                                  "Warning: vector i(x) is not available or has zero length"])
def test_failed_run_voids_the_bench(line):
    with pytest.raises(bench.BenchError):
        bench.check_log("deck.sp", f"Circuit: * deck\n{line}\nNote: done\n")


def test_clean_log_passes():
    bench.check_log("deck.sp", "Circuit: * deck\nWarning: Dynamic gmin stepping failed\n"
                               "Note: Starting source stepping\n")


def test_model_card_holds_every_parameter():
    params = {name: 1.0 for name in bench.MODEL_PARAMETERS}
    card = bench.model_card(params)
    assert card.startswith(".model boglet_model boglet ")
    assert all(f" {name}=1" in card for name in bench.MODEL_PARAMETERS)


def test_model_card_missing_a_parameter_fails():
    params = {name: 1.0 for name in bench.MODEL_PARAMETERS[1:]}
    with pytest.raises(KeyError):
        bench.model_card(params)


def test_parameters_of_the_source_match_the_card():
    source = bench.SOURCE.read_text()
    for name in bench.MODEL_PARAMETERS:
        assert f"parameter real {name} " in source


def test_environment_without_the_run_folder_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR"):
        bench.environment()


def pins(scale=1.0):
    return {"gate": {"vin": 2e-6 - 4e-7j, "gate": -1e-6 + 2e-6j},
            "fb": {"vin": 1.3e-8j * scale, "fb": 1.4e-5 + 4.4e-8j}}


def test_matching_pins_have_no_error():
    assert bench.pin_error_pct(pins(), pins()) == (0.0, None)


@pytest.mark.parametrize("first, second", [(1.3, 0.9), (0.9, 1.3)])
def test_pin_error_is_the_worst_part(first, second):
    modelled = pins()
    modelled["gate"]["vin"] = complex(2e-6 * first, -4e-7)
    modelled["gate"]["gate"] = complex(-1e-6, 2e-6 * second)
    error, where = bench.pin_error_pct(pins(), modelled)
    assert error == pytest.approx(30, rel=1e-6)
    assert where == ("gate", "vin" if first > second else "gate")


def test_sign_of_a_small_coupling_is_caught():
    error, where = bench.pin_error_pct(pins(), pins(scale=-1))
    assert error == pytest.approx(200, rel=1e-6)
    assert where == ("fb", "vin")


def test_tiny_part_is_judged_against_its_row():
    measured = pins()
    modelled = pins()
    measured["fb"]["fb"] = 1.4e-5 + 1e-12j
    modelled["fb"]["fb"] = 1.4e-5 + 2e-12j
    # 1e-12 against a twentieth of the row's largest capacitive part, 6.5e-10
    assert bench.pin_error_pct(measured, modelled)[0] == pytest.approx(100 * 1e-12 / 6.5e-10)


def test_remainders_recover_the_missing_capacitances():
    omega = bench.OMEGA
    modelled = {"gate": {"vin": 1e-6 - 2e-6j, "gate": 3e-6 + 4e-6j},
                "vout": {"vout": 1e-2 + 6e-5j, "vin": -0.1 - 1e-6j, "gate": 0.1 - 1e-6j}}
    measured = {"gate": {"vin": modelled["gate"]["vin"] - 1j * omega * 1.5e-12,
                         "gate": modelled["gate"]["gate"] + 1j * omega * (0.4e-12 + 1.5e-12)},
                "vout": {"vout": modelled["vout"]["vout"] + 1j * omega * 7e-12,
                         "vin": modelled["vout"]["vin"] + 1j * omega * 0.9e-12,
                         "gate": modelled["vout"]["gate"] - 1j * omega * 0.9e-12}}
    fitted = bench.remainders(measured, modelled)
    assert fitted == pytest.approx({"c_gate": 0.4e-12, "c_gate_vin": 1.5e-12,
                                    "c_detector": 7e-12, "c_sense_out": 0.9e-12})


def test_negative_gate_capacitance_fails():
    modelled = {"gate": {"vin": 0j, "gate": 1e-5j}, "vout": {"vout": 0j, "vin": 0j, "gate": 0j}}
    measured = {"gate": {"vin": 0j, "gate": 0j}, "vout": {"vout": 0j, "vin": 0j, "gate": 0j}}
    with pytest.raises(bench.fit.FitError, match="c_gate"):
        bench.remainders(measured, modelled)


def test_rejection_deck_sets_its_load_last_before_end(tmp_path, monkeypatch):
    # stop after the deck is written; the deck is what is judged
    class Written(Exception):
        pass

    def stop(env, deck):
        raise Written(deck)

    monkeypatch.setattr(bench, "ngspice", stop)
    with pytest.raises(Written) as caught:
        bench.supply_rejection({"dir": tmp_path}, "psr_at_10u", "title", "* preamble\n", "10u")
    lines = caught.value.args[0].read_text().splitlines()
    params = [line for line in lines if line.startswith(".param iload")]
    assert params == [".param iload=10m", ".param iload=10u"]
    assert lines[-2:] == [".param iload=10u", ".end"]
