# ============================================================================
# load_mid.py  Undershoot, settling and dips through a 1 mA load
# ============================================================================

import os

import numpy as np

from meas import settle, wrdata
from meas.errors import StimulusError
from meas.load_step import LOAD_TOLERANCE, NO_LOAD, edge_start, settle_time
from meas.waveform import after_start, plateaus, require_level

SEQUENCE = (("10 uA", 10e-6),   # A
            ("1 mA",  1e-3),
            ("10 mA", 10e-3),
            ("1 mA",  1e-3),
            ("10 uA", 10e-6))


def dip(vout, final, edge, end):
    # How far vout goes below final between the edge start and sample end
    return max(0.0, final - float(np.min(vout[edge:end + 1])))


def measure(time, vout, load):
    # Load plateaus
    found = after_start(plateaus(time, (load,)), NO_LOAD)
    if len(found) != len(SEQUENCE):
        expected = ", ".join(label for label, _ in SEQUENCE)
        levels = ", ".join(f"{plateau.levels[0]:.6g}" for plateau in found)
        raise StimulusError(f"expected {len(SEQUENCE)} load plateaus "
                            f"({expected}), found {len(found)}: {levels} A")
    for number, (plateau, (label, current)) in enumerate(zip(found, SEQUENCE),
                                                         start=1):
        require_level(plateau.levels[0], current, LOAD_TOLERANCE,
                      f"load on plateau {number} ({label})")

    # Edge starts
    edges = []
    for before, after in zip(found, found[1:]):
        step = abs(after.levels[0] - before.levels[0])
        edges.append(edge_start(load, before.levels[0], step, before.last))
    _, rise, release_1m, release_10u = edges
    end_10m, end_1m, end_10u = (plateau.last for plateau in found[2:])

    # Settled readings
    before_rise = settle.reading(time, vout, float(time[rise]))
    final_10m = settle.reading(time, vout, float(time[end_10m]))
    final_1m = settle.reading(time, vout, float(time[end_1m]))
    final_10u = settle.reading(time, vout, float(time[end_10u]))

    # Figures
    settle_rise = settle_time(time, vout, final_10m, rise, end_10m)
    settle_1m = settle_time(time, vout, final_1m, release_1m, end_1m)
    settle_10u = settle_time(time, vout, final_10u, release_10u, end_10u)
    dip_1m = dip(vout, final_1m, release_1m, end_1m)
    dip_10u = dip(vout, final_10u, release_10u, end_10u)
    undershoot = before_rise - float(np.min(vout[rise:release_1m + 1]))
    return {
        "undershoot_mv":         undershoot * 1e3,
        "settle_rise_us":        settle_rise * 1e6,
        "settle_release_1m_us":  settle_1m * 1e6,
        "settle_release_10u_us": settle_10u * 1e6,
        "settle_us":             max(settle_rise, settle_1m, settle_10u) * 1e6,
        "dip_1m_mv":             dip_1m * 1e3,
        "dip_10u_mv":            dip_10u * 1e3,
        "dip_mv":                max(dip_1m, dip_10u) * 1e3,
    }


def main(run_dir):
    record = wrdata.read(os.path.join(run_dir, "load_mid.dat"), scale="time")
    return measure(record["time"], record.real_column("v(vout)"),
                   record.real_column(wrdata.LOAD))
