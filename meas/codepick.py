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
