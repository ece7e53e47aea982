# ============================================================================
# startup.py  Start-up settling time, peak output and reference
# ============================================================================

import os

import numpy as np

from meas import settle, wrdata
from meas.errors import DataError, NotFound, NotSettled, StimulusError
from meas.waveform import largest_step, last_outside, mean_over

NOMINAL = 1.5        # V
BAND = 0.02          # relative to NOMINAL
QUIET = 1e-3         # V, vin at or below this has not started
RISEN = 0.01         # fraction of the final vin that marks the rise
AFTER = 5e-6         # s of record needed after the settle instant
WINDOW = 10e-6       # s over which the reference is read
RUNNING_BY = 50e-6   # s after vin starts: the reference must run by then
STEP_CAP = 1e-9      # s
STEP_WINDOWS = ((0.0, 25e-6),)   # s, read under STEP_CAP
# the reference's node on the core's schematic, and on its extraction
REFERENCE = ("v(xdut.xbias.src)", "v(xdut.xbias_src)")


def measure(time, vin, vout, reference):
    final = float(vin[-1])
    if not final > QUIET:
        raise StimulusError(f"vin ends at {final:.6g} V, it does not ramp up")
    rising = int(np.flatnonzero(vin > RISEN * final)[0])
    quiet = np.flatnonzero(vin[:rising] <= QUIET)
    if quiet.size == 0:
        raise StimulusError(f"vin does not start at or below "
                            f"{QUIET * 1e3:g} mV before it rises")
    start = int(quiet[-1])
    t_start = float(time[start])

    band = BAND * NOMINAL
    if abs(vout[-1] - NOMINAL) > band:
        raise NotSettled(f"vout ends at {vout[-1]:.6g} V, outside "
                         f"{NOMINAL:g} V +- {BAND * 100:g} %")
    exit_time = last_outside(time, vout, NOMINAL, band, start, len(time) - 1)
    if exit_time is None:
        raise NotFound(f"vout is already within {NOMINAL:g} V +- "
                       f"{BAND * 100:g} % when vin starts")
    if time[-1] - exit_time < AFTER:
        raise DataError(f"record ends {(time[-1] - exit_time) * 1e6:.3g} us "
                        f"after the settle instant, {AFTER * 1e6:g} us needed")
    end = float(time[-1])
    settle.reading(time, vout, end)
    # The reference's PTAT drop: about 45 mV running, near 0 in its
    # zero-current state, which the loop alone does not reveal at 10 mA.
    # Read at the start-up limit rather than at the end of the record: on
    # the extracted core at ss_cold, leakage and wiring capacitance start a
    # reference without its injector 80 to 140 us after the ramp.
    if end < t_start + RUNNING_BY:
        raise DataError(f"record ends {(end - t_start) * 1e6:.3g} us after vin "
                        f"starts, {RUNNING_BY * 1e6:g} us needed")
    drop = mean_over(time, reference, t_start + RUNNING_BY - WINDOW,
                     t_start + RUNNING_BY, "reference drop")
    return {"settle_us": (exit_time - t_start) * 1e6,
            "peak_v": float(np.max(vout)),
            "ref_mv": drop * 1e3}


def main(run_dir):
    record = wrdata.read(os.path.join(run_dir, "startup.dat"), scale="time")
    figures = measure(record["time"], record.real_column("v(vin)"),
                      record.real_column("v(vout)"),
                      record.real_column(REFERENCE))
    largest_step(record["time"], STEP_CAP, STEP_WINDOWS)
    return figures
