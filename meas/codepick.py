"""TC code pick from two-temperature readings."""
import math


def pick_flattest(cold, hot):
    """Code whose reading moves least between the two temperatures.

    cold and hot map each code to a reading (V(rep) in obs mode). Ties go to the lower code.
    """
    if not cold or set(cold) != set(hot):
        raise ValueError("cold and hot readings must cover the same codes")
    best = None
    for code in sorted(cold):
        for value in (cold[code], hot[code]):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"code {code}: not a finite reading: {value!r}")
        change = abs(hot[code] - cold[code])
        if best is None or change < best[1]:
            best = (code, change)
    return best[0]


def zero_drift_code(cold, hot):
    """Fractional code where the drift from cold to hot crosses zero, by linear interpolation.

    Codes are taken in ascending order, and the first sign change counts. Raises ValueError
    when the drift keeps one sign over every code.
    """
    if len(cold) < 2 or set(cold) != set(hot):
        raise ValueError("cold and hot readings must cover the same two or more codes")
    drift = []
    for code in sorted(cold):
        for value in (cold[code], hot[code]):
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"code {code}: not a finite reading: {value!r}")
        drift.append((code, hot[code] - cold[code]))
    for (low, low_drift), (high, high_drift) in zip(drift, drift[1:]):
        if low_drift == 0:
            return float(low)
        if low_drift * high_drift < 0 or high_drift == 0:
            return low + (high - low) * low_drift / (low_drift - high_drift)
    raise ValueError("the drift keeps one sign over every code")
