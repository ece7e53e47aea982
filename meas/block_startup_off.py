# ============================================================================
# block_startup_off.py  Reference start-up with the injector removed
# ============================================================================

import os

from meas import block_startup, wrdata


def main(run_dir):
    record = wrdata.read(os.path.join(run_dir, "startup_off.dat"), scale="time")
    return block_startup.measure(record["time"], record.real_column("v(vin)"),
                                 record.real_column("i(vrefmeter)"))
