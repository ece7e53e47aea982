# ============================================================================
# record_noise.py  Output noise density and its integral
# ============================================================================

import math
import os

import numpy as np

from meas import record_op, wrdata
from meas.errors import DataError, MeasureError, OutOfRange
from meas.waveform import log_scale

BOLTZMANN = 1.380649e-23     # J/K
KELVIN = 273.15              # K at 0 C
DENSITIES = {"1k": 1e3, "10k": 10e3, "100k": 100e3}      # Hz
BANDS = {"100k": (10.0, 100e3), "1m": (10.0, 1e6)}       # Hz
GAIN = 5 / 3                 # vout over vref, below the loop's bandwidth
REFERENCE_RESISTOR = 10e3    # Ohm, rref of the bench
REFERENCE_POINT = 1e3        # Hz
SUM_TOLERANCE = 0.01         # relative, device powers against the total
TOTAL_TOLERANCE = 0.02       # relative, own integral against ngspice's
PATH_TOLERANCE = 0.1         # relative, rref's share against 4kTR
TRANSISTOR_EXCESS = 0.01     # relative, total rms over resistors' rms


class SilentDevice(MeasureError):
    pass


def thermal(resistance, temperature):
    # 4kTR in V^2/Hz; temperature in C
    return 4 * BOLTZMANN * (temperature + KELVIN) * resistance


def device_totals(names):
    # A device's total column is one that does not extend another column
    # by "." or "_" (BSIM4 parts: name.id, name.1overf; resistors:
    # name_thermal, name_1overf)
    columns = [name for name in names
               if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(columns)
    totals = []
    for name in columns:
        parents = [name[:index] for index, character in enumerate(name)
                   if character in "._" and name[:index] in present]
        if not parents:
            totals.append(name)
    return totals


def element(name):
    # onoise.m.xdut.x7.msky130... or onoise_r.xdiv.xr1.rbody or onoise_rref
    body = name[len("onoise"):]
    if not body or body[0] not in "._":
        raise DataError(f"noise column '{name}' does not name a device")
    return body[1:]


def group(name):
    # (kind, block): kind from the element letter, block from the first
    # instance of its path, or the element itself at the top of the deck
    parts = element(name).split(".")
    kind = {"m": "transistor", "r": "resistor"}.get(parts[0][0], "other")
    block = parts[1] if len(parts) > 1 else parts[0]
    return kind, block


def power_between(frequency, density, low, high):
    # Integral of density^2 from low to high, each segment a power law
    if not frequency[0] <= low < high <= frequency[-1]:
        raise OutOfRange(f"band {low:g} to {high:g} Hz lies outside the sweep "
                         f"{frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    if np.any(density <= 0):
        raise DataError("noise density is zero or negative at a sweep point")
    log_frequency = np.log(frequency)
    log_power = np.log(density ** 2)
    inner = (frequency > low) & (frequency < high)
    points = np.concatenate(([np.log(low)], log_frequency[inner], [np.log(high)]))
    levels = np.interp(points, log_frequency, log_power)
    total = 0.0
    for index in range(len(points) - 1):
        f0, f1 = math.exp(points[index]), math.exp(points[index + 1])
        p0, p1 = math.exp(levels[index]), math.exp(levels[index + 1])
        slope = (levels[index + 1] - levels[index]) / (points[index + 1] - points[index])
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * (points[index + 1] - points[index])
        else:
            total += (p1 * f1 - p0 * f0) / (slope + 1)
    return total


def density_at(frequency, density, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise OutOfRange(f"{point:g} Hz lies outside the sweep "
                         f"{frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    power = np.interp(np.log(point), np.log(frequency), np.asarray(density) ** 2)
    return float(np.sqrt(power))


def measure(frequency, spectrum, devices, temperature, ngspice_total=None):
    log_scale(frequency)
    if not devices:
        raise DataError("no device noise columns")

    # device powers must add up to the total
    kinds = {}
    blocks = {}
    summed = np.zeros_like(spectrum)
    for name, density in devices.items():
        power = np.asarray(density) ** 2
        summed += power
        kind, block = group(name)
        kinds[kind] = kinds.get(kind, 0) + power
        blocks[(kind, block)] = blocks.get((kind, block), 0) + power
    mismatch = np.max(np.abs(summed - spectrum ** 2) / spectrum ** 2)
    if mismatch > SUM_TOLERANCE:
        raise DataError(f"device noise powers differ from the output noise by "
                        f"{mismatch * 100:.3g} %, so a device column is missing "
                        f"or misread")

    figures = {}
    for name, point in DENSITIES.items():
        figures[f"density_{name}_nv"] = density_at(frequency, spectrum, point) * 1e9
    for name, (low, high) in BANDS.items():
        figures[f"rms_{name}_uv"] = math.sqrt(
            power_between(frequency, spectrum, low, high)) * 1e6

    if ngspice_total is not None:
        own = math.sqrt(power_between(frequency, spectrum, frequency[0],
                                      frequency[-1]))
        if not abs(own - ngspice_total) <= TOTAL_TOLERANCE * ngspice_total:
            raise DataError(f"integrated noise {own:.6g} V differs from "
                            f"ngspice's onoise_total {ngspice_total:.6g} V")

    # resistors and transistors must each make noise
    low, high = BANDS["100k"]
    for kind in ("resistor", "transistor"):
        if kind not in kinds or np.all(kinds[kind] == 0):
            raise SilentDevice(f"the {kind}s make no noise")
        figures[f"{kind}_rms_100k_uv"] = math.sqrt(power_between(
            frequency, np.sqrt(kinds[kind]), low, high)) * 1e6
    excess = figures["rms_100k_uv"] / figures["resistor_rms_100k_uv"] - 1
    if not excess >= TRANSISTOR_EXCESS:
        raise SilentDevice(f"output noise exceeds the resistors' alone by "
                           f"{excess * 100:.3g} %, under "
                           f"{TRANSISTOR_EXCESS * 100:g} %: the transistors "
                           f"are nearly silent")
    figures["transistor_share_100k_pct"] = (
        figures["transistor_rms_100k_uv"] ** 2
        / figures["rms_100k_uv"] ** 2 * 100)

    # reference noise path: rref's 4kTR through the closed-loop gain
    if ("resistor", "rref") not in blocks:
        raise DataError("no noise column for rref, the reference's resistor")
    reference = density_at(frequency, np.sqrt(blocks[("resistor", "rref")]),
                           REFERENCE_POINT)
    expected = GAIN * math.sqrt(thermal(REFERENCE_RESISTOR, temperature))
    ratio = reference / expected
    if not abs(ratio - 1) <= PATH_TOLERANCE:
        raise DataError(f"rref's noise at the output is {ratio:.4g} of "
                        f"5/3 sqrt(4kTR) at {REFERENCE_POINT:g} Hz")
    figures["rref_1k_nv"] = reference * 1e9
    figures["rref_ratio"] = ratio
    for (kind, block), power in sorted(blocks.items()):
        figures[f"{kind}_{block}_1k_nv"] = density_at(
            frequency, np.sqrt(power), REFERENCE_POINT) * 1e9
    return figures


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise DataError("SIGNOFF_TEMP is not set, so 4kTR has no temperature")
    try:
        return float(value)
    except ValueError:
        raise DataError(f"SIGNOFF_TEMP '{value}' is not a number") from None


def main(run_dir):
    figures = record_op.read(run_dir)
    record = wrdata.read(os.path.join(run_dir, "noise.dat"), scale="frequency")
    devices = {name: record.real_column(name)
               for name in device_totals(record.keys())}
    total = wrdata.read(os.path.join(run_dir, "noise_total.dat"), single_row=True)
    figures.update(measure(record["frequency"],
                           record.real_column("onoise_spectrum"), devices,
                           temperature(),
                           float(total.real_column("onoise_total")[0])))
    return figures
