# ============================================================================
# record_op.py  Operating point of the record benches
# ============================================================================

import os

from meas import op, wrdata
from meas.errors import BadOperatingPoint, DataError

# Either name: the schematic's hierarchy or the extracted core's flat net
REFERENCE = ("v(xdut.xbias.src)", "v(xdut.xbias_src)")
RUNNING = 20e-3      # V, the reference's PTAT drop when it runs
EXTRACTED = "* boglet_core, extracted by Magic"


def check_reference(drop, where="operating point"):
    # An operating point that fell back to a transient can leave the
    # beta multiplier at zero current while the output still regulates
    if not drop >= RUNNING:
        raise BadOperatingPoint(f"{where}: reference drop {drop * 1e3:.4g} mV "
                                f"is below {RUNNING * 1e3:g} mV, the reference "
                                f"is in its zero-current state")
    return drop


def check_extracted(run_dir):
    # signoff falls back to the schematic when the core has no layout
    path = os.path.join(run_dir, "cells.spice")
    if not os.path.isfile(path):
        raise DataError(f"{path}: file missing")
    with open(path, encoding="utf-8", errors="replace") as handle:
        lines = [line.strip() for line in handle]
    if EXTRACTED not in lines:
        raise DataError(f"{path}: boglet_core is not the extracted netlist "
                        f"(no line '{EXTRACTED}')")


def read(run_dir):
    check_extracted(run_dir)
    record = wrdata.read(os.path.join(run_dir, "op.dat"), single_row=True)
    vout = op.check(float(record.real_column("v(vout)")[0]))
    drop = check_reference(float(record.real_column(REFERENCE)[0]))
    load = float(record.real_column(wrdata.LOAD)[0])
    return {"op_vout_v": vout, "op_ref_mv": drop * 1e3, "op_load_ma": load * 1e3}
