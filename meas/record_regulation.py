# ============================================================================
# record_regulation.py  Load and line regulation over four plateaus
# ============================================================================

import os

from meas import record_op, settle, wrdata
from meas.errors import NotFound, StimulusError
from meas.waveform import after_start, plateaus

SUPPLIES = {"1v75": 1.75, "1v95": 1.95}      # V
SUPPLY_TOLERANCE = 1e-3                     # V
LOADS = {"10u": 10e-6, "10m": 10e-3}        # A
LOAD_TOLERANCE = 0.1                        # relative
NO_LOAD = 0.1e-6                            # A, start-up phase below it

# Readings resolve tens of uV, far finer than the sign-off rows' 0.5 %
WINDOW = 20e-6       # s
SLOPE = 0.5          # V/s, that is 0.5 uV/us
BAND = 2e-5          # relative to the reading


def nearest(value, levels, tolerance, relative):
    for name, level in levels.items():
        allowed = tolerance * level if relative else tolerance
        if abs(value - level) <= allowed:
            return name
    return None


def readings(time, vout, supply, load, reference):
    found = after_start(plateaus(time, (load, supply)), NO_LOAD)
    if not found:
        raise NotFound("no plateau of constant load and supply found")

    taken = {}
    for plateau in found:
        current, level = plateau.levels
        end = float(time[plateau.last])
        where = f"plateau ending at t = {end * 1e6:.6g} us"
        load_name = nearest(current, LOADS, LOAD_TOLERANCE, True)
        supply_name = nearest(level, SUPPLIES, SUPPLY_TOLERANCE, False)
        if load_name is None or supply_name is None:
            raise StimulusError(f"{where}: load {current:.6g} A and supply "
                                f"{level:.6g} V are not a pair of 10 uA or "
                                f"10 mA with 1.75 V or 1.95 V")
        key = (supply_name, load_name)
        if key in taken:
            raise StimulusError(f"{where}: a second plateau at "
                                f"{supply_name} and {load_name}")
        value = settle.reading(time, vout, end, window=WINDOW, slope=SLOPE,
                               band=BAND)
        drop = settle.reading(time, reference, end, window=WINDOW,
                              slope=1e3, band=0.05, name="reference")
        record_op.check_reference(drop, where)
        taken[key] = (value, level, current)

    missing = [f"{supply} {load}" for supply in SUPPLIES for load in LOADS
               if (supply, load) not in taken]
    if missing:
        raise NotFound(f"no plateau at {', '.join(missing)}")
    return taken


def measure(time, vout, supply, load, reference):
    taken = readings(time, vout, supply, load, reference)
    figures = {}
    for supply_name in SUPPLIES:
        for load_name in LOADS:
            figures[f"vout_{supply_name}_{load_name}_v"] = \
                taken[(supply_name, load_name)][0]

    # load regulation: output at 10 mA less output at 10 uA
    load_steps = {}
    for supply_name in SUPPLIES:
        light = taken[(supply_name, "10u")]
        heavy = taken[(supply_name, "10m")]
        change = heavy[0] - light[0]
        per_ma = change / ((heavy[2] - light[2]) * 1e3)
        figures[f"load_{supply_name}_mv"] = change * 1e3
        figures[f"load_{supply_name}_mv_per_ma"] = per_ma * 1e3
        load_steps[supply_name] = per_ma * 1e3

    # line regulation: output at 1.95 V less output at 1.75 V, per volt
    line_steps = {}
    for load_name in LOADS:
        low = taken[("1v75", load_name)]
        high = taken[("1v95", load_name)]
        per_volt = (high[0] - low[0]) / (high[1] - low[1])
        figures[f"line_{load_name}_mv_per_v"] = per_volt * 1e3
        line_steps[load_name] = per_volt * 1e3

    figures["load_worst_mv_per_ma"] = max(load_steps.values(), key=abs)
    figures["line_worst_mv_per_v"] = max(line_steps.values(), key=abs)
    return figures


def main(run_dir):
    record_op.check_extracted(run_dir)
    record = wrdata.read(os.path.join(run_dir, "regulation.dat"), scale="time")
    return measure(record["time"], record.real_column("v(vout)"),
                   record.real_column("v(vbuck)"),
                   record.real_column(wrdata.LOAD),
                   record.real_column(record_op.REFERENCE))
