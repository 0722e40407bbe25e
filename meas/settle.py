"""Settling time against a fixed expectation."""
import math


def settle_time(times, values, target, tolerance):
    """First time after which every value stays within tolerance (a fraction) of target.

    Raises ValueError when the record ends outside the band, so a circuit that never
    arrives gives no figure.
    """
    if len(times) != len(values) or not times:
        raise ValueError("times and values must be equal, non-empty lists")
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target != 0):
        raise ValueError(f"bad target: {target!r}")
    if not 0 < tolerance < 1:
        raise ValueError(f"bad tolerance: {tolerance!r}")
    band = abs(target) * tolerance
    previous = -math.inf
    for time, value in zip(times, values):
        if not (math.isfinite(time) and math.isfinite(value)):
            raise ValueError("non-finite sample")
        if time < previous:
            raise ValueError("times go backwards")
        previous = time
    if abs(values[-1] - target) > band:
        raise ValueError("record ends outside the band")
    for index in range(len(times) - 1, -1, -1):
        error = abs(values[index] - target)
        if error > band:
            # interpolate the last entry into the band
            next_error = abs(values[index + 1] - target)
            fraction = (error - band) / (error - next_error)
            return times[index] + fraction * (times[index + 1] - times[index])
    return times[0]
