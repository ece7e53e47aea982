# ============================================================================
# quiescent.py  Quiescent supply current at light load
# ============================================================================

import os

from meas import settle, wrdata
from meas.errors import StimulusError
from meas.regulation import NO_LOAD, NOMINAL
from meas.waveform import largest_step, mean_over, plateaus, require_level

LOAD = 10e-6          # A
LOAD_TOLERANCE = 0.1  # relative
AVERAGE = 1e-6        # s, averaging window at the end of the record
STEP_CAP = 1e-9       # s
STEP_WINDOWS = ((1098e-6, 1100e-6),)   # s, read under STEP_CAP


def measure(time, vout, supply, load):
    end = float(time[-1])
    start = end - AVERAGE
    found = plateaus(time, (load,))
    if not found or found[-1].last != len(time) - 1:
        raise StimulusError("load current is not constant at the end of the record")
    last = found[-1]
    if time[last.first] > start:
        raise StimulusError(f"final load plateau starts at "
                            f"{time[last.first] * 1e6:.6g} us, less than "
                            f"{AVERAGE * 1e6:g} us before the end")
    require_level(last.levels[0], LOAD, LOAD_TOLERANCE, "load current")

    value = settle.reading(time, vout, end)
    settle.idle_draw(time, supply, load, NO_LOAD)
    supply_mean = mean_over(time, supply, start, end, "i(vin)")
    load_mean = mean_over(time, load, start, end, "i(load)")
    return {"iq_ua": (supply_mean - load_mean) * 1e6, "vout_v": value,
            "error_pct": abs(value - NOMINAL) / NOMINAL * 100}


def main(run_dir):
    record = wrdata.read(os.path.join(run_dir, "quiescent.dat"), scale="time")
    figures = measure(record["time"], record.real_column("v(vout)"),
                      record.real_column(wrdata.SUPPLY),
                      record.real_column(wrdata.LOAD))
    largest_step(record["time"], STEP_CAP, STEP_WINDOWS)
    return figures
