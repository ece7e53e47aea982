# ============================================================================
# __main__.py  Command line: print one bench's measured figures
# ============================================================================

import importlib
import math
import os
import sys

import numpy as np

from meas.errors import MeasureError

BENCHES = ("regulation", "quiescent", "dropout", "stability", "psr",
           "load_step", "load_mid", "startup", "startup_slow", "block_amplifier",
           "block_bias", "block_boost", "block_startup", "block_startup_off",
           "record_psr", "record_regulation", "record_noise",
           "record_resistor_noise", "sensor")


def run(bench):
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not os.path.isdir(run_dir):
        raise MeasureError(f"SIGNOFF_DIR {run_dir} is not a folder")
    module = importlib.import_module(f"meas.{bench}")
    with np.errstate(divide="raise", over="raise", invalid="raise"):
        figures = module.main(run_dir)
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"figure {name} is not a finite number: {value!r}")
    return figures


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m meas {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        figures = run(bench)
    except (MeasureError, FloatingPointError) as error:
        print(f"meas {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
