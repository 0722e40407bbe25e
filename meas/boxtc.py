"""Box-method temperature coefficient."""
import math


def box_tc_ppm(temps, values):
    """(max - min) / (mean * temperature span), in ppm per degree."""
    if len(temps) != len(values):
        raise ValueError("temperatures and values differ in length")
    if len(temps) < 2:
        raise ValueError("need at least two temperatures")
    for number in list(temps) + list(values):
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ValueError(f"not a finite number: {number!r}")
    span = max(temps) - min(temps)
    if span <= 0:
        raise ValueError("temperatures span no range")
    mean = sum(values) / len(values)
    if mean == 0:
        raise ValueError("mean value is zero")
    return (max(values) - min(values)) / (abs(mean) * span) * 1e6
