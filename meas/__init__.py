# ============================================================================
# __init__.py  Post-processing of the regulator's ngspice benches
# ============================================================================

from meas.errors import (BadOperatingPoint, DataError, MeasureError,
                         MissingColumn, NotFound, NotSettled, OutOfRange,
                         StimulusError)

__all__ = ["BadOperatingPoint", "DataError", "MeasureError", "MissingColumn",
           "NotFound", "NotSettled", "OutOfRange", "StimulusError"]
