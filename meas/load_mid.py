# ============================================================================
# load_mid.py  Undershoot, settling and dips through a 1 mA load
# ============================================================================

import os

import numpy as np

from meas import settle, wrdata
from meas.errors import StimulusError
from meas.load_step import LOAD_TOLERANCE, NO_LOAD, edge_start, settle_time
from meas.waveform import after_start, largest_step, plateaus, require_level

SEQUENCE = (("10 uA", 10e-6),   # A
            ("1 mA",  1e-3),
            ("10 mA", 10e-3),
            ("1 mA",  1e-3),
            ("10 uA", 10e-6))
# the edges between them: name and whether the load rises
EDGES = (("rise_1m", True), ("rise_10m", True),
         ("release_1m", False), ("release_10u", False))

STEP_CAP = 1e-9   # s
# spans read under the step cap, s
STEP_WINDOWS = ((1028e-6, 1035e-6), (1048e-6, 1055e-6), (1068e-6, 1075e-6),
                (1088e-6, 1095e-6), (1118e-6, 1120e-6))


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

    # Each edge is judged from its start to the end of the plateau that it
    # reaches: undershoot against the reading before a rise, settling into
    # final +- 1 % for both, and after a release the dip below the final
    # value. The dip is read from the overshoot's peak on, because vout
    # starts below its final value by the load regulation's static step.
    # The peak of vout is read from the edge's start to the next edge's
    # start, or to the record's end after the last edge.
    # Each edge is timed from the last sample of the plateau before it, as
    # in load_step; edge_start only checks that the load leaves the plateau.
    for before, after in zip(found, found[1:]):
        edge_start(load, before.levels[0],
                   abs(after.levels[0] - before.levels[0]), before.last)
    starts = [before.last for before in found[:-1]]
    stops = starts[1:] + [len(time)]
    figures = {}
    undershoots, settles, dips, peaks = [], [], [], []
    for (name, rising), before, after, start, stop in zip(EDGES, found, found[1:],
                                                          starts, stops):
        end = after.last
        initial = settle.reading(time, vout, float(time[start]))
        final = settle.reading(time, vout, float(time[end]))
        settling = settle_time(time, vout, final, start, end)
        if rising:
            undershoots.append(initial - float(np.min(vout[start:end + 1])))
            figures[f"undershoot_{name}_mv"] = undershoots[-1] * 1e3
        else:
            peak = start + int(np.argmax(vout[start:end + 1]))
            dips.append(max(0.0, final - float(np.min(vout[peak:end + 1]))))
            figures[f"dip_{name}_mv"] = dips[-1] * 1e3
        settles.append(settling)
        figures[f"settle_{name}_us"] = settling * 1e6
        peaks.append(float(np.max(vout[start:stop])))
        figures[f"peak_{name}_v"] = peaks[-1]
    figures["undershoot_mv"] = max(undershoots) * 1e3
    figures["settle_us"] = max(settles) * 1e6
    figures["dip_mv"] = max(dips) * 1e3
    figures["peak_v"] = max(peaks)
    return figures


def main(run_dir):
    record = wrdata.read(os.path.join(run_dir, "load_mid.dat"), scale="time")
    load = record.real_column(wrdata.LOAD)
    figures = measure(record["time"], record.real_column("v(vout)"), load)
    figures["idle_ua"] = settle.idle_draw(record["time"],
                                          record.real_column(wrdata.SUPPLY),
                                          load, NO_LOAD) * 1e6
    largest_step(record["time"], STEP_CAP, STEP_WINDOWS)
    return figures
