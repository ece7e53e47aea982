# ============================================================================
# block_startup.py  Reference start-up on a slow input ramp
# ============================================================================

import os

import numpy as np

from meas import wrdata
from meas.errors import NotFound, NotSettled, StimulusError
from meas.waveform import crossing, mean_over

BRANCHES = 2         # reference branches fed from the bias cell's vin
SHARE = 0.9          # of the final current that marks the start
STARTED = 0.25e-6    # A a branch, half the design's 0.5 uA
WINDOW = 100e-6      # s, final reading
BAND = 0.01          # relative, the current's spread over the window
RAMP_END = 0.999     # fraction of the final vin that ends the ramp
QUIET = 0.01         # fraction of the final vin allowed at the start


def measure(time, vin, supply):
    final_vin = float(vin[-1])
    if not final_vin > 1.0:
        raise StimulusError(f"vin ends at {final_vin:.6g} V, it does not ramp up")
    if not float(vin[0]) < QUIET * final_vin:
        raise StimulusError(f"vin starts at {float(vin[0]):.6g} V, not discharged")
    ramp_end = float(time[np.flatnonzero(vin >= RAMP_END * final_vin)[0]])
    end = float(time[-1])
    if end - ramp_end < WINDOW:
        raise StimulusError(f"record ends {(end - ramp_end) * 1e6:.3g} us after "
                            f"the ramp, {WINDOW * 1e6:g} us needed")

    reference = np.asarray(supply, dtype=float) / BRANCHES
    final = mean_over(time, reference, end - WINDOW, end, "reference current")
    inside = time >= end - WINDOW
    started = final > STARTED
    figures = {"ref_ua": final * 1e6, "started": 1.0 if started else 0.0}
    if not started:
        if float(np.max(reference[inside])) > STARTED:
            raise NotSettled(f"reference current passes {STARTED * 1e6:g} uA "
                             f"within the last {WINDOW * 1e6:g} us, it is "
                             f"still starting")
        return figures

    spread = float(np.ptp(reference[inside]))
    if spread > BAND * final:
        raise NotSettled(f"reference current moves {spread * 1e9:.3g} nA over "
                         f"the last {WINDOW * 1e6:g} us, more than "
                         f"{BAND * 100:g} % of {final * 1e6:.4g} uA")
    index = int(np.flatnonzero(reference >= SHARE * final)[0])
    if index == 0:
        raise NotFound("reference current is at its final value from the "
                       "first sample")
    moment = crossing(time, reference, SHARE * final, index)
    figures["start_vin_v"] = float(np.interp(moment, time, vin))
    figures["start_us"] = moment * 1e6
    return figures


def injector(time, current):
    # Injector supply current over the final window, A
    end = float(time[-1])
    return mean_over(time, current, end - WINDOW, end, "injector current")


def main(run_dir):
    record = wrdata.read(os.path.join(run_dir, "startup.dat"), scale="time")
    time = record["time"]
    figures = measure(time, record.real_column("v(vin)"),
                      record.real_column("i(vrefmeter)"))
    if not figures["started"]:
        raise NotFound(f"reference did not start with its injector: "
                       f"{figures['ref_ua'] * 1e3:.3g} nA a branch at the end")
    del figures["started"]
    figures["injector_na"] = injector(time, record.real_column("i(vstartmeter)")) * 1e9
    return figures
