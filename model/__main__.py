# ============================================================================
# __main__.py  Command bench: the model against the transistors
# ============================================================================

import math
import sys

import numpy as np

from meas.errors import MeasureError
from model import bench


def main():
    try:
        with np.errstate(divide="raise", over="raise", invalid="raise"):
            figures = bench.run()
    except (MeasureError, FloatingPointError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: figure {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
