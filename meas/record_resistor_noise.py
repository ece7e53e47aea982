# ============================================================================
# record_resistor_noise.py  Lone poly resistors against 4kTR
# ============================================================================

import os

import numpy as np

from meas import record_noise, wrdata
from meas.errors import DataError
from meas.record_noise import SilentDevice

CURRENT = 1e-6                   # A, bias of each resistor
RESISTORS = {"body": ("v(nbody)", ".xbody."),
             "segment": ("v(nsegment)", ".xsegment.")}
RATIO_BAND = (0.9, 1.1)          # noise power over 4kTR


def measure(frequency, spectrum, devices, voltages, temperature):
    figures = {}
    summed = np.zeros_like(spectrum)
    for name, (node, path) in RESISTORS.items():
        members = [column for column in devices if path in column]
        if not members:
            raise DataError(f"no noise column for the {name} resistor "
                            f"(path {path.strip('.')})")
        power = sum(np.asarray(devices[column]) ** 2 for column in members)
        summed += power
        resistance = voltages[node] / CURRENT
        if not resistance > 0:
            raise DataError(f"{name} resistor: {node} = {voltages[node]:.6g} V "
                            f"at {CURRENT * 1e6:g} uA")
        ratio = power / record_noise.thermal(resistance, temperature)
        worst = float(ratio[np.argmax(np.abs(ratio - 1))])
        low, high = RATIO_BAND
        if not np.all(ratio > 0):
            raise SilentDevice(f"the {name} resistor makes no noise")
        if not low <= worst <= high:
            raise SilentDevice(f"the {name} resistor's noise is {worst:.4g} of "
                               f"4kTR, outside {low:g} to {high:g}")
        figures[f"{name}_kohm"] = resistance * 1e-3
        figures[f"{name}_nv"] = float(np.sqrt(power[0])) * 1e9
        figures[f"{name}_ratio"] = worst
    mismatch = np.max(np.abs(summed - spectrum ** 2) / spectrum ** 2)
    if mismatch > record_noise.SUM_TOLERANCE:
        raise DataError(f"the resistors' noise powers differ from the total by "
                        f"{mismatch * 100:.3g} %")
    return figures


def main(run_dir):
    point = wrdata.read(os.path.join(run_dir, "resistor_op.dat"), single_row=True)
    voltages = {node: float(point.real_column(node)[0])
                for node, _ in RESISTORS.values()}
    record = wrdata.read(os.path.join(run_dir, "resistor_noise.dat"),
                         scale="frequency")
    devices = {name: record.real_column(name)
               for name in record_noise.device_totals(record.keys())}
    return measure(record["frequency"], record.real_column("onoise_spectrum"),
                   devices, voltages, record_noise.temperature())
