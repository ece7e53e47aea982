# ============================================================================
# test_step_cap.py  Tests of the time step guard on transient records
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))

import test_dropout                                          # noqa: E402
import test_load_mid                                         # noqa: E402
import test_load_step                                        # noqa: E402
import test_quiescent                                        # noqa: E402
import test_regulation                                       # noqa: E402
import test_startup                                          # noqa: E402
import test_startup_slow                                     # noqa: E402
import timegrid                                              # noqa: E402
from meas import (dropout, load_mid, load_step, quiescent,   # noqa: E402
                  regulation, startup, startup_slow, wrdata)
from meas.errors import DataError, OutOfRange                # noqa: E402
from meas.waveform import largest_step                       # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def record(*pieces):
    # Joins (start, stop, step) runs of evenly spaced samples
    runs = [np.linspace(start, stop, round((stop - start) / step) + 1)
            for start, stop, step in pieces]
    return np.concatenate([runs[0]] + [run[1:] for run in runs[1:]])


# 20 ns steps to 10 us, 0.5 ns to 12 us, 20 ns to 20 us, 0.8 ns to 21 us,
# then 20 ns to 30 us
TIME = record((0, 10e-6, 20e-9), (10e-6, 12e-6, 0.5e-9), (12e-6, 20e-6, 20e-9),
              (20e-6, 21e-6, 0.8e-9), (21e-6, 30e-6, 20e-9))


# ============================================================================
# Known answers
# ============================================================================

def test_largest_step_in_fine_windows():
    assert largest_step(TIME, 1e-9, [(10e-6, 12e-6)]) == pytest.approx(0.5e-9)
    assert largest_step(TIME, 1e-9, [(10e-6, 12e-6), (20e-6, 21e-6)]) == \
        pytest.approx(0.8e-9)


def test_window_order_does_not_matter():
    forward = largest_step(TIME, 1e-9, [(10e-6, 12e-6), (20e-6, 21e-6)])
    backward = largest_step(TIME, 1e-9, [(20e-6, 21e-6), (10e-6, 12e-6)])
    assert forward == backward


def test_coarse_run_before_or_after_the_window():
    # The step that ends on a window's start and the one that begins at its
    # stop lie outside it; a step that crosses either edge lies inside
    assert largest_step(TIME, 1e-9, [(10e-6, 12e-6)]) == pytest.approx(0.5e-9)
    with pytest.raises(DataError, match="20 ns"):
        largest_step(TIME, 1e-9, [(10e-6, 12.01e-6)])
    with pytest.raises(DataError, match="20 ns"):
        largest_step(TIME, 1e-9, [(9.99e-6, 12e-6)])


def test_step_held_at_the_cap_passes():
    # A uniform 1 ns cap printed to 11 digits reads up to a few fs above it
    time = np.arange(2001) * 1e-9 + 40e-6
    time[1000] += 3e-15
    assert largest_step(time, 1e-9, [(40e-6, 42e-6)]) == pytest.approx(1e-9)
    time[1000] += 2e-12
    with pytest.raises(DataError, match="exceeds the 1 ns cap"):
        largest_step(time, 1e-9, [(40e-6, 42e-6)])


def test_coarse_step_fails_with_its_place():
    with pytest.raises(DataError, match=r"at t = 12 us exceeds the 1 ns cap"):
        largest_step(TIME, 1e-9, [(10e-6, 12e-6), (12e-6, 13e-6)])
    with pytest.raises(DataError, match="0.8 ns"):
        largest_step(TIME, 0.6e-9, [(20e-6, 21e-6)])


# ============================================================================
# Refused input
# ============================================================================

@pytest.mark.parametrize("time", [
    [0.0, 1e-9, 1e-9, 2e-9],
    [0.0, 2e-9, 1e-9, 3e-9],
    [0.0, 1e-9, math.nan, 3e-9],
    [0.0],
], ids=["repeated", "backwards", "nan", "single"])
def test_garbled_time_fails(time):
    with pytest.raises(DataError):
        largest_step(np.array(time), 1e-9, [(0.0, 1e-9)])


@pytest.mark.parametrize("windows", [
    [(29e-6, 31e-6)],
    [(-1e-6, 1e-6)],
    [(12e-6, 10e-6)],
    [],
], ids=["past_end", "before_start", "reversed", "none"])
def test_window_outside_or_empty_fails(windows):
    with pytest.raises(OutOfRange):
        largest_step(TIME, 1e-9, windows)


def test_cap_must_be_positive():
    with pytest.raises(OutOfRange):
        largest_step(TIME, 0.0, [(10e-6, 12e-6)])


# ============================================================================
# Through the command line
# ============================================================================

def startup_record(step):
    # Input ramp from 5 us, output rising from 8 us with 3 us, reference up
    # by 30 us; `step` until 50 us, 20 ns after
    time = record((0, 50e-6, step), (50e-6, 100e-6, 20e-9))
    vin = np.interp(time, [0, 5e-6, 15e-6, 1], [0, 0, 1.75, 1.75])
    vout = 1.5 * (1 - np.exp(-np.clip(time - 8e-6, 0, None) / 3e-6))
    reference = np.interp(time, [0, 20e-6, 30e-6, 1], [0, 0, 0.045, 0.045])
    return {"time": time, "v(vin)": vin, "v(vout)": vout,
            startup.REFERENCE[0]: reference}


def run_startup(tmp_path, step):
    wrdata.write(tmp_path / "startup.dat", startup_record(step))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "meas", "startup"], cwd=ROOT,
                          env=environment, capture_output=True, text=True,
                          timeout=60)


def test_startup_prints_figures_from_a_fine_record(tmp_path):
    result = run_startup(tmp_path, 0.8e-9)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    # vin leaves 1 mV at 5 us + 1 mV / (0.175 V/us); the output reaches
    # 1.47 V at 8 us + 3 us ln 50
    assert float(printed["settle_us"]) == pytest.approx(
        8 + 3 * math.log(50) - (5 + 1 / 175), abs=2e-3)


def test_startup_refuses_a_coarse_record(tmp_path):
    result = run_startup(tmp_path, 4e-9)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "exceeds the 1 ns cap" in result.stderr


# ============================================================================
# Every transient measurement
# ============================================================================

def dropout_record(time):
    vin, vout = test_dropout.deck_build(time)
    return {"time": time, "v(vin)": vin, "v(vout)": vout}


def load_mid_record(time):
    load, vout = test_load_mid.deck_build(time)
    return {"time": time, "v(vout)": vout, "i(vload)": load,
            "i(vmeter)": test_load_step.deck_supply(time, load)}


def load_step_record(time):
    load, vout = test_load_step.deck_build(time)
    return {"time": time, "v(vout)": vout, "i(vload)": load,
            "i(vmeter)": test_load_step.deck_supply(time, load)}


def regulation_record(time):
    time, vout, vref, load = test_regulation.deck_record(time)
    return {"time": time, "v(vout)": vout, "v(vrefsrc)": vref,
            "i(vload)": load}


def startup_columns(build):
    def columns(time):
        time, vin, vout, reference = build(time=time)
        return {"time": time, "v(vin)": vin, "v(vout)": vout,
                startup.REFERENCE[0]: reference}
    return columns


# module, capped grid, record on a given grid
MEASUREMENTS = {
    "dropout": (dropout, test_dropout.CAPPED_TIME, dropout_record),
    "load_mid": (load_mid, test_load_mid.CAPPED_TIME, load_mid_record),
    "load_step": (load_step, test_load_step.CAPPED_TIME, load_step_record),
    "quiescent": (quiescent, test_quiescent.CAPPED_TIME,
                  lambda time: test_quiescent.build(time=time)),
    "regulation": (regulation, test_regulation.CAPPED_TIME, regulation_record),
    "startup": (startup, test_startup.CAPPED_TIME,
                startup_columns(test_startup.build)),
    "startup_slow": (startup_slow, test_startup_slow.CAPPED_TIME,
                     startup_columns(test_startup_slow.build)),
}


@pytest.mark.parametrize("bench, window", [
    (bench, window) for bench, (module, _, _) in MEASUREMENTS.items()
    for window in module.STEP_WINDOWS
], ids=lambda item: item if isinstance(item, str)
   else f"{item[0] * 1e6:g}-{item[1] * 1e6:g}us")
def test_main_refuses_a_coarse_step_in_each_window(bench, window, tmp_path):
    # The capped grid, 0.8 of the cap, passes the guard; the same record
    # with one step of four caps in the window's middle is refused, naming
    # that window. Times go to 11 digits, because 0.8 ns steps near 10 ms
    # need them.
    module, time, build = MEASUREMENTS[bench]
    cap = module.STEP_CAP
    assert largest_step(time, cap, module.STEP_WINDOWS) <= cap

    start, stop = window
    coarse = timegrid.thinned(time, window)
    inside = (coarse[1:] > start) & (coarse[:-1] < stop)
    assert np.max(np.diff(coarse)[inside]) == pytest.approx(4 * cap, rel=1e-6)
    wrdata.write(tmp_path / f"{bench}.dat", build(coarse), digits=10)
    where = f"in the window {start * 1e6:.6g} to {stop * 1e6:.6g} us"
    with pytest.raises(DataError, match=re.escape(f"exceeds the {cap * 1e9:.4g} ns cap "
                                                  + where)):
        module.main(str(tmp_path))
