# ============================================================================
# errors.py  Errors that stop a bench from printing figures
# ============================================================================


class MeasureError(Exception):
    pass


# Data file missing, garbled or too short
class DataError(MeasureError):
    pass


class MissingColumn(DataError):
    pass


# Stimulus not as the bench should drive it
class StimulusError(MeasureError):
    pass


# Reading taken before the output settled
class NotSettled(MeasureError):
    pass


# Requested point outside the recorded range
class OutOfRange(MeasureError):
    pass


# Expected feature (crossing, edge, plateau) absent
class NotFound(MeasureError):
    pass


# Operating point too far from the nominal output
class BadOperatingPoint(MeasureError):
    pass
