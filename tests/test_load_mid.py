# ============================================================================
# test_load_mid.py  Tests of the load steps through 1 mA
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

import test_load_step
import timegrid
from meas import load_mid, wrdata
from meas.errors import DataError, MissingColumn, NotSettled, StimulusError

CASES = Path(__file__).parent / "cases"

STEP = 4e-9
TIME = np.arange(12501) * STEP                      # 0 to 50 us
CORNERS = (10e-6, 20e-6, 30e-6, 40e-6)              # ramp corners
LOADS = (10e-6, 1e-3, 10e-3, 1e-3, 10e-6)           # A
LEVELS = (1.502, 1.5, 1.49)                         # V at 10 uA, 1 mA, 10 mA

# as the bench deck: corners at 1030, 1050, 1070 and 1090 us, end at 1120 us
DECK_CORNERS = (1030e-6, 1050e-6, 1070e-6, 1090e-6)
CAPPED_TIME = timegrid.capped(1120e-6, load_mid.STEP_WINDOWS)

# Edges are timed from the last sample of the plateau before them, the
# ramp's corner
DELAY = 0.0


# ============================================================================
# Synthetic records
# ============================================================================

def ramps(time, loads, corners):
    # Plateaus joined by 1 us ramps starting at the corners
    points, values = [0.0], [loads[0]]
    for corner, before, after in zip(corners, loads, loads[1:]):
        points += [corner, corner + 1e-6]
        values += [before, after]
    points.append(float(time[-1]))
    values.append(loads[-1])
    return np.interp(time, points, values)


def build(undershoot=0.12, rise_recovery=2e-6, dip_1m=0.03, recovery_1m=2e-6,
          dip_10u=0.02, recovery_10u=1e-6, undershoot_1m=0.0,
          rise_1m_recovery=1e-6, overshoot_1m=0.08, overshoot_10u=0.06,
          ring_10m=0.0, levels=LEVELS, time=TIME, corners=CORNERS):
    # Piecewise-linear vout: a trough after each rise, and after each
    # release a peak, then a trough below the new level and a linear
    # recovery; ring_10m adds a peak 0.5 us after the recovery to 10 mA
    level_10u, level_1m, level_10m = levels
    first, rise, release_1m, release_10u = corners
    knots = [
        (0.0, level_10u),
        (first + 0.2e-6, level_10u),
        (first + 1.2e-6, level_1m - undershoot_1m),
        (first + 1.2e-6 + rise_1m_recovery, level_1m),
        (rise + 0.2e-6, level_1m),
        (rise + 1.2e-6, level_1m - undershoot),
        (rise + 1.2e-6 + rise_recovery, level_10m),
        *([(rise + 1.7e-6 + rise_recovery, level_10m + ring_10m),
           (rise + 2.2e-6 + rise_recovery, level_10m)] if ring_10m else []),
        (release_1m + 0.2e-6, level_10m),
        (release_1m + 0.7e-6, level_1m + overshoot_1m),
        (release_1m + 1.7e-6, level_1m - dip_1m),
        (release_1m + 1.7e-6 + recovery_1m, level_1m),
        (release_10u + 0.2e-6, level_1m),
        (release_10u + 0.6e-6, level_10u + overshoot_10u),
        (release_10u + 1.4e-6, level_10u - dip_10u),
        (release_10u + 1.4e-6 + recovery_10u, level_10u),
        (float(time[-1]), level_10u),
    ]
    points, values = zip(*knots)
    return ramps(time, LOADS, corners), np.interp(time, points, values)


def deck_build(time=CAPPED_TIME, **settings):
    # No load while vin rises in 10 us, 10 uA from 11 us, then the edges
    _, vout = build(time=time, corners=DECK_CORNERS, **settings)
    vout = np.where(time < 10e-6, time / 10e-6 * LEVELS[0], vout)
    load = ramps(time, (0.0,) + LOADS, (10e-6,) + DECK_CORNERS)
    return load, vout


def settle_after(trough_at, trough, final, recovery, delay=DELAY):
    # Edge start to the upward crossing of final - 1 %, in us
    fraction = (0.99 * final - trough) / (final - trough)
    crossing = trough_at + fraction * recovery
    return (crossing - delay) * 1e6


def measure(load, vout):
    return load_mid.measure(TIME, vout, load)


def write(path, load, vout, load_name="i(vload)", time=TIME, supply=None):
    columns = {"time": time, "v(vout)": vout, load_name: load}
    if supply is not None:
        columns["i(vmeter)"] = supply
    wrdata.write(path, columns, digits=8)


# ============================================================================
# Known answers
# ============================================================================

def test_known_figures():
    figures = measure(*build())
    assert list(figures) == ["undershoot_rise_1m_mv", "settle_rise_1m_us",
                             "peak_rise_1m_v",
                             "undershoot_rise_10m_mv", "settle_rise_10m_us",
                             "peak_rise_10m_v",
                             "dip_release_1m_mv", "settle_release_1m_us",
                             "peak_release_1m_v",
                             "dip_release_10u_mv", "settle_release_10u_us",
                             "peak_release_10u_v",
                             "undershoot_mv", "settle_us", "dip_mv", "peak_v"]

    # To 1 mA: 1.502 V before, no trough below the new 1.5 V level, which
    # is inside its own band from the start
    assert figures["undershoot_rise_1m_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["settle_rise_1m_us"] == 0.0

    # To 10 mA: 1.5 V before the rise, trough 1.38 V
    assert figures["undershoot_rise_10m_mv"] == pytest.approx(120.0, abs=1e-3)
    assert figures["undershoot_mv"] == figures["undershoot_rise_10m_mv"]

    # Rise: 1.38 V at 1.2 us back to 1.49 V over 2 us, band edge 1.4751 V,
    # 1.2 + 2 x 0.0951 / 0.11 us
    assert figures["settle_rise_10m_us"] == pytest.approx(2.929091, abs=1e-3)

    # To 1 mA: 1.47 V at 1.7 us back to 1.5 V over 2 us, band edge 1.485 V
    assert figures["settle_release_1m_us"] == pytest.approx(2.7, abs=1e-3)

    # To 10 uA: 1.482 V at 1.4 us back to 1.502 V over 1 us, band edge
    # 1.48698 V, 1.4 + 0.249 us
    assert figures["settle_release_10u_us"] == pytest.approx(1.649, abs=1e-3)
    assert figures["settle_us"] == figures["settle_rise_10m_us"]

    assert figures["dip_release_1m_mv"] == pytest.approx(30.0, abs=1e-3)
    assert figures["dip_release_10u_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["dip_mv"] == figures["dip_release_1m_mv"]

    # Peaks: 1.502 V before the first rise and 1.5 V before the second,
    # overshoots to 1.58 V and 1.562 V after the releases
    assert figures["peak_rise_1m_v"] == pytest.approx(1.502, abs=1e-9)
    assert figures["peak_rise_10m_v"] == pytest.approx(1.5, abs=1e-9)
    assert figures["peak_release_1m_v"] == pytest.approx(1.58, abs=1e-9)
    assert figures["peak_release_10u_v"] == pytest.approx(1.562, abs=1e-9)
    assert figures["peak_v"] == figures["peak_release_1m_v"]


def test_first_rise_known_figures():
    # To 1 mA: 1.502 V before, trough 1.45 V at 1.2 us back to 1.5 V over
    # 1 us, band edge 1.485 V, 1.2 + 0.7 us
    figures = measure(*build(undershoot_1m=0.05))
    assert figures["undershoot_rise_1m_mv"] == pytest.approx(52.0, abs=1e-3)
    assert figures["settle_rise_1m_us"] == pytest.approx(1.9, abs=1e-3)


@pytest.mark.parametrize("undershoot_1m, undershoot, worst", [
    (0.05, 0.12, "undershoot_rise_10m_mv"),
    (0.15, 0.05, "undershoot_rise_1m_mv"),
])
def test_undershoot_mv_is_the_deeper_trough(undershoot_1m, undershoot, worst):
    figures = measure(*build(undershoot_1m=undershoot_1m,
                             undershoot=undershoot))
    assert figures["undershoot_rise_1m_mv"] == pytest.approx(
        (undershoot_1m + 0.002) * 1e3, abs=1e-3)
    assert figures["undershoot_rise_10m_mv"] == pytest.approx(
        undershoot * 1e3, abs=1e-3)
    assert figures["undershoot_mv"] == figures[worst]


@pytest.mark.parametrize("settings, worst", [
    ({}, "settle_rise_10m_us"),
    ({"rise_recovery": 1e-6, "recovery_1m": 3e-6}, "settle_release_1m_us"),
    ({"rise_recovery": 1e-6, "recovery_1m": 1e-6, "recovery_10u": 4e-6},
     "settle_release_10u_us"),
    ({"rise_recovery": 1e-6, "recovery_1m": 1e-6, "rise_1m_recovery": 5e-6},
     "settle_rise_1m_us"),
])
def test_settle_us_is_the_slowest_edge(settings, worst):
    parameters = {"rise_recovery": 2e-6, "recovery_1m": 2e-6,
                  "recovery_10u": 1e-6, "rise_1m_recovery": 1e-6}
    parameters.update(settings)
    figures = measure(*build(undershoot_1m=0.05, **settings))
    level_10u, level_1m, level_10m = LEVELS
    expected = {
        "settle_rise_1m_us": settle_after(1.2e-6, level_1m - 0.05, level_1m,
                                          parameters["rise_1m_recovery"]),
        "settle_rise_10m_us": settle_after(1.2e-6, level_1m - 0.12, level_10m,
                                           parameters["rise_recovery"]),
        "settle_release_1m_us": settle_after(1.7e-6, level_1m - 0.03, level_1m,
                                             parameters["recovery_1m"]),
        "settle_release_10u_us": settle_after(1.4e-6, level_10u - 0.02,
                                              level_10u,
                                              parameters["recovery_10u"]),
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name
    others = [value for name, value in expected.items() if name != worst]
    assert expected[worst] > max(others) + 0.1
    assert figures["settle_us"] == figures[worst]


@pytest.mark.parametrize("dip_1m, dip_10u, worst", [
    (0.03, 0.02, "dip_release_1m_mv"),
    (0.02, 0.05, "dip_release_10u_mv"),
    (0.004, 0.001, "dip_release_1m_mv"),
    (0.002, 0.004, "dip_release_10u_mv"),
])
def test_dip_mv_is_the_deeper_dip(dip_1m, dip_10u, worst):
    figures = measure(*build(dip_1m=dip_1m, dip_10u=dip_10u))
    assert figures["dip_release_1m_mv"] == pytest.approx(dip_1m * 1e3, abs=1e-3)
    assert figures["dip_release_10u_mv"] == pytest.approx(dip_10u * 1e3,
                                                          abs=1e-3)
    assert figures["dip_mv"] == figures[worst]


def test_undershoot_ends_at_the_release():
    # Trough of 1.48 V stays inside 1.49 V +- 1 %; the later 1.45 V dip
    # belongs to the release
    figures = measure(*build(undershoot=0.02, dip_1m=0.05))
    assert figures["undershoot_mv"] == pytest.approx(20.0, abs=1e-3)
    assert figures["settle_rise_10m_us"] == 0.0
    assert figures["dip_release_1m_mv"] == pytest.approx(50.0, abs=1e-3)


def test_no_dip_when_vout_stays_above_final():
    # 10 mA level above the 1 mA one, and no trough after either release
    figures = measure(*build(dip_1m=0.0, dip_10u=0.0,
                             levels=(1.5, 1.5, 1.501)))
    assert figures["dip_release_1m_mv"] == 0.0
    assert figures["dip_release_10u_mv"] == 0.0
    assert figures["dip_mv"] == 0.0
    assert figures["undershoot_mv"] == pytest.approx(120.0, abs=1e-3)


def test_no_dip_when_vout_rises_to_final_without_overshoot():
    # Each release starts below its new level (10 mV at 1 mA, 2 mV at
    # 10 uA) and rises to it with no overshoot and no trough
    figures = measure(*build(dip_1m=0.0, dip_10u=0.0, overshoot_1m=0.0,
                             overshoot_10u=0.0))
    assert figures["dip_release_1m_mv"] == 0.0
    assert figures["dip_release_10u_mv"] == 0.0
    assert figures["dip_mv"] == 0.0


def test_dip_is_the_trough_below_final_after_the_overshoot():
    # Troughs of 4 mV and 1 mV after the overshoots, shallower than the
    # 10 mV and 2 mV below the new level at which each release starts
    figures = measure(*build(dip_1m=0.004, dip_10u=0.001))
    assert figures["dip_release_1m_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["dip_release_10u_mv"] == pytest.approx(1.0, abs=1e-3)
    assert figures["dip_mv"] == figures["dip_release_1m_mv"]


@pytest.mark.parametrize("settings, worst, peak", [
    ({}, "peak_release_1m_v", 1.58),
    ({"overshoot_1m": 0.03, "overshoot_10u": 0.09}, "peak_release_10u_v",
     1.592),
    ({"ring_10m": 0.2}, "peak_rise_10m_v", 1.69),
])
def test_peak_v_is_the_highest_edge(settings, worst, peak):
    figures = measure(*build(**settings))
    assert figures[worst] == pytest.approx(peak, abs=1e-9)
    assert figures["peak_v"] == figures[worst]
    others = [value for name, value in figures.items()
              if name.startswith("peak_") and name not in (worst, "peak_v")]
    assert len(others) == 3
    assert max(others) < peak - 0.01


def test_peak_ends_at_the_next_edge():
    # The ring of 1.69 V after the rise to 10 mA belongs to that edge only;
    # without overshoot a release peaks at its new level
    figures = measure(*build(ring_10m=0.2, overshoot_1m=0.0,
                             overshoot_10u=0.0))
    assert figures["peak_rise_10m_v"] == pytest.approx(1.69, abs=1e-9)
    assert figures["peak_release_1m_v"] == pytest.approx(1.5, abs=1e-9)
    assert figures["peak_release_10u_v"] == pytest.approx(1.502, abs=1e-9)
    assert figures["peak_rise_1m_v"] == pytest.approx(1.502, abs=1e-9)


def test_deck_stimulus_with_start_up_at_no_load():
    # 20 ns steps throughout
    time = np.arange(56001) * 20e-9
    load, vout = deck_build(time)
    figures = load_mid.measure(time, vout, load)
    level_10u, level_1m, level_10m = LEVELS
    assert figures["undershoot_mv"] == pytest.approx(120.0, abs=1e-3)
    assert figures["settle_rise_10m_us"] == pytest.approx(
        settle_after(1.2e-6, level_1m - 0.12, level_10m, 2e-6),
        abs=2e-3)
    assert figures["settle_release_1m_us"] == pytest.approx(
        settle_after(1.7e-6, level_1m - 0.03, level_1m, 2e-6), abs=2e-3)
    assert figures["settle_release_10u_us"] == pytest.approx(
        settle_after(1.4e-6, level_10u - 0.02, level_10u, 1e-6),
        abs=2e-3)
    assert figures["dip_mv"] == pytest.approx(30.0, abs=1e-3)
    assert figures["peak_v"] == pytest.approx(1.58, abs=1e-9)


def test_main_reads_the_deck_columns(tmp_path):
    # The figures of test_known_figures, on the deck's timing and step
    load, vout = deck_build()
    write(tmp_path / "load_mid.dat", load, vout, time=CAPPED_TIME,
          supply=test_load_step.deck_supply(CAPPED_TIME, load))
    figures = load_mid.main(str(tmp_path))
    level_10u, level_1m, level_10m = LEVELS
    rise_10m = settle_after(1.2e-6, level_1m - 0.12, level_10m, 2e-6)
    expected = {
        "undershoot_rise_1m_mv": 2.0,
        "settle_rise_1m_us": 0.0,
        "peak_rise_1m_v": 1.502,
        "undershoot_rise_10m_mv": 120.0,
        "settle_rise_10m_us": rise_10m,
        "peak_rise_10m_v": 1.5,
        "dip_release_1m_mv": 30.0,
        "settle_release_1m_us": settle_after(1.7e-6, level_1m - 0.03,
                                             level_1m, 2e-6),
        "peak_release_1m_v": 1.58,
        "dip_release_10u_mv": 20.0,
        "settle_release_10u_us": settle_after(1.4e-6, level_10u - 0.02,
                                              level_10u, 1e-6),
        "peak_release_10u_v": 1.562,
        "undershoot_mv": 120.0,
        "settle_us": rise_10m,
        "dip_mv": 30.0,
        "peak_v": 1.58,
        "idle_ua": test_load_step.IDLE * 1e6,
    }
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=2e-3), name


# ============================================================================
# Wrong stimulus and unsettled output
# ============================================================================

@pytest.mark.parametrize("loads, corners, message", [
    ((10e-6, 1e-3, 5e-3, 1e-3, 10e-6), CORNERS,
     r"plateau 3 \(10 mA\) is 0.005"),
    ((12e-6, 1e-3, 10e-3, 1e-3, 10e-6), CORNERS,
     r"plateau 1 \(10 uA\) is 1.2e-05"),
    ((10e-6, 1e-3, 10e-3, 10e-6), CORNERS[:3],
     r"expected 5 load plateaus .* found 4"),
    ((10e-6, 10e-3, 1e-3, 10e-6), CORNERS[:3],
     r"expected 5 load plateaus .* found 4"),
    ((10e-6, 10e-3, 1e-3, 10e-3, 10e-6), CORNERS,
     r"plateau 2 \(1 mA\) is 0.01"),
    ((10e-6, 1e-3, 10e-3, 1e-3, 10e-6, 1e-3), CORNERS + (45e-6,),
     r"expected 5 load plateaus .* found 6"),
])
def test_wrong_load_sequence(loads, corners, message):
    _, vout = build()
    with pytest.raises(StimulusError, match=message):
        measure(ramps(TIME, loads, corners), vout)


def test_load_sign_checked():
    load, vout = build()
    with pytest.raises(StimulusError, match="plateau 1"):
        measure(-load, vout)


def test_unsettled_before_first_edge():
    load, vout = build()
    first = CORNERS[0]
    vout = vout + np.where(TIME < first, 2e3 * (TIME - first), 0.0)
    with pytest.raises(NotSettled, match="t = 10 us"):
        measure(load, vout)


def test_unsettled_before_rising_edge_to_10ma():
    # Drift of 2 mV/us on the 1 mA plateau only, from 13 us to the edge;
    # the reading at the end of that plateau, the first edge's final value,
    # finds it
    load, vout = build()
    rise = CORNERS[1]
    drift = (TIME > 13e-6) & (TIME < rise)
    vout = vout + np.where(drift, 2e3 * (TIME - rise), 0.0)
    with pytest.raises(NotSettled, match="t = 20 us"):
        measure(load, vout)


def test_unsettled_at_end_of_10ma_plateau():
    # Recovery of 9.5 us still climbs 11.6 mV/us at 30 us
    with pytest.raises(NotSettled, match="t = 30 us"):
        measure(*build(rise_recovery=9.5e-6))


# ============================================================================
# Garbled files
# ============================================================================

def test_missing_load_column(tmp_path):
    load, vout = build()
    write(tmp_path / "load_mid.dat", load, vout, load_name="i(vin)")
    with pytest.raises(MissingColumn, match=r"'i\(load\)' or 'i\(vload\)'"):
        load_mid.main(str(tmp_path))


def test_supply_still_decaying_at_the_first_edge(tmp_path):
    # 400 us decay: 4 % over the last 100 us before the edge at 1030 us
    load, vout = deck_build()
    write(tmp_path / "load_mid.dat", load, vout, time=CAPPED_TIME,
          supply=test_load_step.deck_supply(CAPPED_TIME, load, decay=400e-6))
    with pytest.raises(NotSettled, match="supply current not settled at t = 1030 us"):
        load_mid.main(str(tmp_path))


def test_missing_supply_column(tmp_path):
    load, vout = deck_build()
    write(tmp_path / "load_mid.dat", load, vout, time=CAPPED_TIME)
    with pytest.raises(MissingColumn, match=r"'i\(vin\)' or 'i\(vmeter\)'"):
        load_mid.main(str(tmp_path))


def test_missing_vout_column(tmp_path):
    load, _ = build()
    wrdata.write(tmp_path / "load_mid.dat",
                 {"time": TIME, "v(out)": np.full_like(TIME, 1.5),
                  "i(vload)": load})
    with pytest.raises(MissingColumn, match=r"v\(vout\)"):
        load_mid.main(str(tmp_path))


@pytest.mark.parametrize("token, message", [
    ("nan", "non-finite value 'nan'"),
    ("1.4g9e+00", "non-numeric token '1.4g9e\\+00'"),
])
def test_bad_value_in_the_middle(tmp_path, token, message):
    path = tmp_path / "load_mid.dat"
    write(path, *build())
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    tokens = lines[middle].split()
    tokens[1] = token
    lines[middle] = " ".join(tokens)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match=f":{middle + 1}: {message}"):
        load_mid.main(str(tmp_path))


@pytest.mark.parametrize("name, message", [
    ("nan_value.dat", r":3: non-finite"),
    ("text_in_number.dat", r":3: non-numeric token"),
    ("truncated_row.dat", r":3: 2 values"),
    ("empty.dat", "empty"),
    ("one_row.dat", "at least 2"),
])
def test_garbled_case_files(tmp_path, name, message):
    shutil.copy(CASES / name, tmp_path / "load_mid.dat")
    with pytest.raises(DataError, match=message):
        load_mid.main(str(tmp_path))


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match="file missing"):
        load_mid.main(str(tmp_path))
