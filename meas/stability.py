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


def crossings(x, y, level):
    # x of every pass of y through level, falling or rising
    above = y >= level
    indices = np.flatnonzero(above[1:] != above[:-1]) + 1
    return [crossing(x, y, level, int(index)) for index in indices]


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

    # Gain crossovers
    # A resonance past the crossover can lift |T| over 1 again, so every
    # crossing is judged and the least margin is reported. Refusing such a
    # loop would fail the row too, but would leave it without a figure.
    log_crossovers = crossings(log_frequency, gain_db, 0.0)
    if not log_crossovers:
        raise NotFound("|T| never falls below 1")
    margins = [180 + interpolate(log_frequency, phase, log_crossover, "phase")
               for log_crossover in log_crossovers]
    figures = {"dc_gain_db": float(gain_db[0]),
               "ft_hz": float(10 ** log_crossovers[0]),
               "pm_deg": min(margins)}

    # Phase crossovers, wherever T meets the negative real axis
    turns = np.arange(np.ceil((np.min(phase) - 180) / 360),
                      np.floor((np.max(phase) - 180) / 360) + 1)
    log_phase_crossovers = [log_crossing for level in turns * 360 + 180
                            for log_crossing in crossings(log_frequency, phase,
                                                          level)]
    if log_phase_crossovers:
        figures["gm_db"] = -max(interpolate(log_frequency, gain_db, log_crossing,
                                            "gain")
                                for log_crossing in log_phase_crossovers)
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
