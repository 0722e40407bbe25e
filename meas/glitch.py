"""Glitch impulse and settling at DAC code steps"""

import bisect

from meas.table import read_columns

COLUMNS = ["time", "load", "code0", "iout"]


def read_wave(path):
    """Columns of a transient record, one sample a line under a header of names."""
    wave = read_columns(path, COLUMNS)

    # keep time in order
    times = wave["time"]
    for row in range(1, len(times)):
        if times[row] < times[row - 1]:
            raise ValueError(f"{path}:{row + 2}: time goes backwards")
    if len(wave["time"]) < 2 or wave["time"][-1] <= wave["time"][0]:
        raise ValueError(f"{path}: record spans no time")
    return wave


def value_at(times, values, moment):
    """Linear interpolation of values at moment, inside the record."""
    index = bisect.bisect_right(times, moment)
    if index == 0:
        return values[0]
    if index == len(times):
        return values[-1]
    span = times[index] - times[index - 1]
    if span == 0:
        return values[index]
    fraction = (moment - times[index - 1]) / span
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def window(times, values, start, end):
    """Samples over [start, end], with interpolated end points."""
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, end)
    inner_times = [start] + times[first:last] + [end]
    inner_values = ([value_at(times, values, start)] + values[first:last]
                    + [value_at(times, values, end)])
    return inner_times, inner_values


def crossings(times, values, level, rising):
    """Moments where values pass level, upward or downward, interpolated."""
    found = []
    for index in range(1, len(times)):
        before = values[index - 1] - level
        after = values[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def positive_area(t0, t1, a0, a1):
    """Area of the positive part of a line from (t0, a0) to (t1, a1)."""
    if a0 >= 0 and a1 >= 0:
        return 0.5 * (a0 + a1) * (t1 - t0)
    if a0 <= 0 and a1 <= 0:
        return 0.0
    fraction = a0 / (a0 - a1)
    if a0 > 0:
        return 0.5 * a0 * fraction * (t1 - t0)
    return 0.5 * a1 * (1 - fraction) * (t1 - t0)


def mean(times, values, start, end):
    """Time-weighted mean over [start, end]."""
    inner_times, inner_values = window(times, values, start, end)
    area = sum(0.5 * (inner_values[index - 1] + inner_values[index])
               * (inner_times[index] - inner_times[index - 1])
               for index in range(1, len(inner_times)))
    return area / (end - start)


def outside_area(times, values, start, end, low, high):
    """Area of values above high or below low over [start, end]."""
    inner_times, inner_values = window(times, values, start, end)
    area = 0.0
    for index in range(1, len(inner_times)):
        t0, t1 = inner_times[index - 1], inner_times[index]
        v0, v1 = inner_values[index - 1], inner_values[index]
        area += positive_area(t0, t1, v0 - high, v1 - high)
        area += positive_area(t0, t1, low - v0, low - v1)
    return area


def settle_moment(times, values, start, end, target, band):
    """Moment after which values stay within band of target up to end.

    Raises ValueError when the record is outside the band at end.
    """
    inner_times, inner_values = window(times, values, start, end)
    if abs(inner_values[-1] - target) > band:
        raise ValueError(f"outside the band at {end:.6g} s")
    for index in range(len(inner_times) - 2, -1, -1):
        error = abs(inner_values[index] - target)
        if error > band:
            # interpolate the entry into the band
            next_error = abs(inner_values[index + 1] - target)
            fraction = (error - band) / (error - next_error)
            return inner_times[index] + fraction * (inner_times[index + 1] - inner_times[index])
    return start


def level(values):
    """Half way between the lowest and highest value."""
    return 0.5 * (min(values) + max(values))


def code_steps(wave, codes, start_code=0, hold=0.5e-6, tolerance=0.5, swing=0.5):
    """Levels, LSB and each step's settling time and glitch impulse.

    codes lists the code that each rising load edge takes in. A slot runs from its edge to the
    last code0 change before the next edge, and its level is the mean over the last hold of the
    slot. The LSB is the span between the last slots at codes 0 and 255, over 255.
    """
    times, load, code0, iout = wave["time"], wave["load"], wave["code0"], wave["iout"]

    # find the load edges
    if max(load) - min(load) < swing:
        raise ValueError(f"load swings {max(load) - min(load):.3g} V, no edges")
    edges = crossings(times, load, level(load), rising=True)
    if len(edges) != len(codes):
        raise ValueError(f"expected {len(codes)} load edges, found {len(edges)}")

    # bound the slots before each code change
    if max(code0) - min(code0) >= swing:
        changes = (crossings(times, code0, level(code0), rising=True)
                   + crossings(times, code0, level(code0), rising=False))
    else:
        changes = []
    starts = [times[0]] + edges
    ends = []
    for index, start in enumerate(starts):
        if index + 1 < len(starts):
            following = starts[index + 1]
            inside = [moment for moment in changes if start < moment < following]
            ends.append(max(inside) if inside else following)
        else:
            ends.append(times[-1])
    for start, end in zip(starts, ends):
        if end - start <= hold:
            raise ValueError(f"slot from {start:.6g} s to {end:.6g} s is no longer than the hold")

    # take each slot's level
    slot_codes = [start_code] + list(codes)
    levels = [mean(times, iout, end - hold, end) for end in ends]

    # take the LSB from the last slots at 0 and 255
    if 0 not in slot_codes or 255 not in slot_codes:
        raise ValueError("the sequence needs codes 0 and 255")
    bottom = levels[len(slot_codes) - 1 - slot_codes[::-1].index(0)]
    top = levels[len(slot_codes) - 1 - slot_codes[::-1].index(255)]
    full_scale = top - bottom
    if not full_scale > 0:
        raise ValueError(f"full scale {full_scale:.4g} A is not positive")
    lsb = full_scale / 255
    band = tolerance * lsb

    # refuse a slot that still moves in its hold
    # The span, not the distance from the mean, is held to the band's half width, because a
    # slow drift stays within the band of its own mean.
    for index, end in enumerate(ends):
        _, inner_values = window(times, iout, end - hold, end)
        span = max(inner_values) - min(inner_values)
        if span > band:
            raise ValueError(f"code {slot_codes[index]} moves {span / lsb:.3f} LSB in its hold "
                             f"before {end:.6g} s")

    # settle and impulse of each step
    steps = []
    for index, edge in enumerate(edges, start=1):
        old, new = levels[index - 1], levels[index]
        moment = settle_moment(times, iout, edge, ends[index], new, band)
        steps.append({
            "old_code": slot_codes[index - 1],
            "new_code": slot_codes[index],
            "edge": edge,
            "old": old,
            "new": new,
            "settle": moment - edge,
            "impulse": outside_area(times, iout, edge, moment, min(old, new), max(old, new)),
        })
    return {"full_scale": full_scale, "lsb": lsb, "levels": levels, "steps": steps}


def worst(steps, pairs, key):
    """Largest figure under key among the steps between the code pairs, with its step."""
    chosen = [step for step in steps if (step["old_code"], step["new_code"]) in pairs]
    missing = set(pairs) - {(step["old_code"], step["new_code"]) for step in chosen}
    if missing:
        raise ValueError(f"no step for {sorted(missing)}")
    largest = max(chosen, key=lambda step: step[key])
    return largest[key], largest
