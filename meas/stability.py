# ============================================================================
# stability.py  Loop gain, phase margin and gain margin
# ============================================================================

import os

import numpy as np

from meas import op, wrdata
from meas.errors import DataError, NotFound, StimulusError
from meas.waveform import crossing, interpolate, log_scale

# Node columns: generic name, or the name in the bench deck
AMPLIFIER_INPUT = ("v(x)", "v(fbamp)")
DIVIDER_TAP = ("v(y)", "v(fbdiv)")
PROBE = ("i(vinject)",)


def loop_gain(amplifier_input, divider_tap, probe=None):
    # Series source between tap y and amplifier input x: Tv = -V(y)/V(x).
    # With the current-injection run (1 A into x, probe current from x
    # into y), Ti = Iprobe / (1 - Iprobe) and Middlebrook's double
    # injection gives T = (Tv Ti - 1) / (Tv + Ti + 2). Tv alone reads high
    # wherever the amplifier input's impedance is not far above the tap's.
    if np.any(amplifier_input == 0) or np.any(divider_tap == 0):
        raise DataError("V(x) or V(y) is zero at a sweep point")
    voltage_gain = -divider_tap / amplifier_input
    if probe is None:
        return voltage_gain
    if np.any(probe == 1):
        raise DataError("probe current equals the injected current at a sweep point")
    current_gain = probe / (1 - probe)
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise DataError("double-injection denominator is zero at a sweep point")
    return (voltage_gain * current_gain - 1) / denominator


def measure(frequency, amplifier_input, divider_tap, probe=None):
    log_frequency = log_scale(frequency)
    gain = loop_gain(amplifier_input, divider_tap, probe)
    gain_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise StimulusError(f"loop gain phase at {frequency[0]:.6g} Hz is "
                            f"{phase[0]:.4g} deg, not within 90 deg of 0: "
                            f"the loop has the wrong sign")
    if gain_db[0] < 0:
        raise NotFound(f"|T| is below 1 at the lowest frequency "
                       f"{frequency[0]:.6g} Hz")
    if gain_db[-1] > 0:
        raise NotFound(f"|T| is still above 1 at the highest frequency "
                       f"{frequency[-1]:.6g} Hz")

    # Gain crossover
    through = int(np.flatnonzero(gain_db < 0)[0])
    log_crossover = crossing(log_frequency, gain_db, 0.0, through)
    phase_crossover = interpolate(log_frequency, phase, log_crossover, "phase")
    figures = {"dc_gain_db": float(gain_db[0]),
               "ft_hz": float(10 ** log_crossover),
               "pm_deg": 180 + phase_crossover}

    # Phase crossover, only when the phase reaches -180 deg
    reached = np.flatnonzero(phase <= -180)
    if reached.size:
        log_minus_180 = crossing(log_frequency, phase, -180.0, int(reached[0]))
        figures["gm_db"] = -interpolate(log_frequency, gain_db, log_minus_180,
                                        "gain")
    return figures


def main(run_dir):
    vout = op.read_vout(run_dir)
    record = wrdata.read(os.path.join(run_dir, "stability.dat"),
                         scale="frequency")
    injected = wrdata.read(os.path.join(run_dir, "stability_i.dat"),
                           scale="frequency")
    if not np.array_equal(injected["frequency"], record["frequency"]):
        raise DataError("the two injection runs have different frequencies")
    figures = {"op_vout_v": vout}
    figures.update(measure(record["frequency"],
                           record.complex_column(AMPLIFIER_INPUT),
                           record.complex_column(DIVIDER_TAP),
                           injected.complex_column(PROBE)))
    return figures
