# ============================================================================
# test_main.py  End-to-end tests of the command line
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))

import test_dropout                                          # noqa: E402
import test_load_step                                        # noqa: E402
import test_psr                                              # noqa: E402
import test_quiescent                                        # noqa: E402
import test_regulation                                       # noqa: E402
import test_stability                                        # noqa: E402
import test_startup                                          # noqa: E402
from meas import startup, wrdata                             # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def run(bench, run_dir):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if run_dir is not None:
        environment["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run([sys.executable, "-m", "meas", bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True,
                          timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    printed = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def failed(result, bench):
    assert result.returncode == 1
    assert " = " not in result.stdout
    assert result.stdout == ""
    assert result.stderr.startswith(f"meas {bench}: ")


def write_op(run_dir, vout=1.501):
    wrdata.write(run_dir / "op.dat", {"v(vout)": [vout], "i(vvin)": [-2e-5]})


def write_probe(run_dir, gain):
    probe = test_stability.injections(gain)[2]
    wrdata.write(run_dir / "stability_i.dat",
                 {"frequency": test_stability.FREQUENCY, "i(vinject)": probe})


def write_bench(bench, run_dir):
    # Transient records on the deck's timing, under the step cap where the
    # measurement checks it
    if bench == "regulation":
        # The sequence's first four plateaus, at the deck's times
        levels = test_regulation.sequence(0.003, -0.001, 0.002)[:4]
        time, vout, vref, load = test_regulation.deck_record(
            test_regulation.CAPPED_TIME, [level[2] for level in levels])
        columns = {"time": time, "i(load)": load, "v(vrefsrc)": vref,
                   "v(vout)": vout}
    elif bench == "quiescent":
        columns = test_quiescent.build(iq=12e-6,
                                       time=test_quiescent.CAPPED_TIME)
    elif bench == "dropout":
        vin, vout = test_dropout.deck_build()
        columns = {"time": test_dropout.CAPPED_TIME, "v(vin)": vin,
                   "v(vout)": vout}
    elif bench == "stability":
        write_op(run_dir)
        gain = test_stability.poles(1000.0, 100.0, 1e5)
        vx, vy = test_stability.nodes(gain)
        write_probe(run_dir, gain)
        columns = {"frequency": test_stability.FREQUENCY, "v(x)": vx, "v(y)": vy}
    elif bench == "psr":
        write_op(run_dir)
        frequency, vout, vin = test_psr.sweep(0, 8)
        columns = {"frequency": frequency, "v(vout)": vout, "v(vin)": vin}
    elif bench == "load_step":
        load, vout = test_load_step.deck_build()
        columns = {"time": test_load_step.CAPPED_TIME, "v(vout)": vout,
                   "i(load)": load,
                   "i(vin)": test_load_step.deck_supply(
                       test_load_step.CAPPED_TIME, load)}
    else:
        time, vin, vout, reference = test_startup.build(
            time=test_startup.CAPPED_TIME)
        columns = {"time": time, "v(vin)": vin, "v(vout)": vout,
                   startup.REFERENCE[1]: reference}
    # Times to 10 digits keep 0.8 ns steps near 1 ms apart; the injection
    # runs' frequencies must match their probe file's
    path = run_dir / f"{bench}.dat"
    if "time" in columns:
        wrdata.write(path, columns, digits=10)
    else:
        wrdata.write(path, columns)
    return path


EXPECTED = {
    "regulation": {"error_pct": 0.3, "error_10u_pct": 0.3, "error_1m_pct": 0.1,
                   "error_10m_pct": 0.2, "ref_gain": 5 / 3},
    "quiescent": {"iq_ua": 12.0, "vout_v": 1.5, "error_pct": 0.0},
    "dropout": {"dropout_mv": 285.0, "vout_195_v": 1.5},
    "stability": {"op_vout_v": 1.501, "dc_gain_db": 60.0, "ft_hz": 78615.1,
                  "pm_deg": 51.90},
    "psr": {"op_vout_v": 1.501, "psr_db": 45.85, "psr_1k_db": 59.957, "psr_10k_db": 56.99},
    "load_step": {
        "undershoot_mv": (0.1 - test_load_step.before(
            test_load_step.DECK_RISE, 0.1, 0.5e-6)) * 1e3,
        "overshoot_mv": (0.06 - test_load_step.before(
            test_load_step.DECK_FALL, 0.06, 0.3e-6)) * 1e3,
        "settle_us": 1.5352,
        "settle_rise_us": 1.5352,
        "settle_fall_us": (test_load_step.bump_settle(0.06, 0.3e-6)
                           - test_load_step.DELAY) * 1e6,
        "rise_peak_v": test_load_step.VOUT,
        "release_peak_v": test_load_step.VOUT + 0.06,
        "idle_ua": test_load_step.IDLE * 1e6},
    # On the fine grid vin's last sample at or below 1 mV lies 1 mV /
    # (0.175 V/us) after the ramp's start
    "startup": {
        "settle_us": (test_startup.DELAY + test_startup.TAU * math.log(50)
                      - test_startup.START - 1e-3 / 0.175e6) * 1e6,
        "peak_v": 1.5, "ref_mv": 45.0},
}


@pytest.mark.parametrize("bench", sorted(EXPECTED))
def test_bench_prints_figures(bench, tmp_path):
    write_bench(bench, tmp_path)
    printed = figures(run(bench, tmp_path))
    assert list(printed) == list(EXPECTED[bench])
    for name, value in EXPECTED[bench].items():
        assert printed[name] == pytest.approx(value, rel=2e-3, abs=2e-3), name


def break_missing_column(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    lines[0] = " " + " ".join(names[:-1] + ["v(other)"])
    path.write_text("\n".join(lines) + "\n")


def break_truncated_row(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = " ".join(lines[len(lines) // 2].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def break_text(path):
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def break_nan(path):
    lines = path.read_text().splitlines()
    tokens = lines[-2].split()
    tokens[1] = "nan"
    lines[-2] = " ".join(tokens)
    path.write_text("\n".join(lines) + "\n")


def break_missing(path):
    path.unlink()


def break_short(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2]) + "\n")


BREAKS = [break_missing_column, break_truncated_row, break_text, break_nan,
          break_missing, break_short]


@pytest.mark.parametrize("bench, damage", [
    (bench, damage) for index, bench in enumerate(sorted(EXPECTED))
    for damage in (BREAKS[index % len(BREAKS)], BREAKS[(index + 3) % len(BREAKS)])
], ids=lambda item: item if isinstance(item, str) else item.__name__)
def test_broken_file_prints_nothing(bench, damage, tmp_path):
    damage(write_bench(bench, tmp_path))
    result = run(bench, tmp_path)
    failed(result, bench)
    assert "step cap" not in result.stderr
    assert "ns cap" not in result.stderr


@pytest.mark.parametrize("bench", ["stability", "psr"])
def test_operating_point_off_prints_nothing(bench, tmp_path):
    write_bench(bench, tmp_path)
    write_op(tmp_path, vout=1.45)
    result = run(bench, tmp_path)
    failed(result, bench)
    assert "1.45" in result.stderr


def test_missing_operating_point_file(tmp_path):
    write_bench("psr", tmp_path)
    (tmp_path / "op.dat").unlink()
    failed(run("psr", tmp_path), "psr")


def test_unsettled_reading_prints_nothing(tmp_path):
    load, vout = test_load_step.deck_build(rise_width=4e-6)
    wrdata.write(tmp_path / "load_step.dat",
                 {"time": test_load_step.CAPPED_TIME, "v(vout)": vout,
                  "i(load)": load,
                  "i(vin)": test_load_step.deck_supply(
                      test_load_step.CAPPED_TIME, load)}, digits=10)
    result = run("load_step", tmp_path)
    failed(result, "load_step")
    assert "not settled" in result.stderr


def test_signoff_dir_unset_and_unknown_bench(tmp_path):
    result = run("regulation", None)
    failed(result, "regulation")
    assert "SIGNOFF_DIR" in result.stderr
    result = run("nosuchbench", tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert "usage" in result.stderr


def test_gain_margin_printed_when_phase_reaches_180(tmp_path):
    write_op(tmp_path)
    gain = test_stability.poles(4.0, 1e4, 1e4, 1e4)
    vx, vy = test_stability.nodes(gain)
    write_probe(tmp_path, gain)
    wrdata.write(tmp_path / "stability.dat",
                 {"frequency": test_stability.FREQUENCY, "v(x)": vx, "v(y)": vy})
    printed = figures(run("stability", tmp_path))
    assert printed["gm_db"] == pytest.approx(20 * np.log10(2.0), abs=0.02)


def test_deck_column_names(tmp_path):
    # Names the bench decks write: i(vload), i(vmeter), v(fbamp), v(fbdiv)
    time, vout, vref, load = test_regulation.deck_record(
        test_regulation.CAPPED_TIME)
    wrdata.write(tmp_path / "regulation.dat", {
        "time": time, "v(vout)": vout, "v(vrefsrc)": vref, "i(vload)": load},
        digits=8)
    printed = figures(run("regulation", tmp_path))
    assert printed["error_pct"] == pytest.approx(0.2, abs=1e-4)

    columns = test_quiescent.build(iq=12e-6, time=test_quiescent.CAPPED_TIME)
    wrdata.write(tmp_path / "quiescent.dat", {
        "time": columns["time"], "v(vout)": columns["v(vout)"],
        "i(vmeter)": columns["i(vin)"], "i(vload)": columns["i(load)"]},
        digits=10)
    assert figures(run("quiescent", tmp_path))["iq_ua"] == pytest.approx(
        12.0, abs=1e-3)

    write_op(tmp_path)
    gain = test_stability.poles(1000.0, 100.0, 1e5)
    vx, vy = test_stability.nodes(gain)
    write_probe(tmp_path, gain)
    wrdata.write(tmp_path / "stability.dat", {
        "frequency": test_stability.FREQUENCY, "v(fbamp)": vx, "v(fbdiv)": vy})
    assert figures(run("stability", tmp_path))["pm_deg"] == pytest.approx(
        51.90, abs=0.05)
