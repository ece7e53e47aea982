# ============================================================================
# op.py  Operating point check shared by the small-signal benches
# ============================================================================

import os

from meas import wrdata
from meas.errors import BadOperatingPoint

NOMINAL = 1.5        # V
TOLERANCE = 0.02     # relative


def check(vout):
    if not abs(vout - NOMINAL) <= TOLERANCE * NOMINAL:
        raise BadOperatingPoint(f"operating point vout = {vout:.6g} V is more "
                                f"than {TOLERANCE * 100:g} % from {NOMINAL:g} V")
    return vout


def read_vout(run_dir):
    record = wrdata.read(os.path.join(run_dir, "op.dat"), single_row=True)
    return check(float(record.real_column("v(vout)")[0]))
