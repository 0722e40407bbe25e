"""Trim string steps and segments"""

from meas.inl import dnl
from meas.table import read_columns

CODES = 64
BITS = 6
COLUMNS = ["code", "resistance", "fb", "seg5", "seg4", "seg3", "seg2", "seg1", "seg0",
           "current"]


def read_table(path):
    """Columns of the trim_step table, one code a line under a header of names."""
    table = read_columns(path, COLUMNS)

    # keep codes in order
    for row, code in enumerate(table["code"]):
        if code != row:
            raise ValueError(f"{path}:{row + 2}: code {code:g} out of order")
    if len(table["code"]) != CODES:
        raise ValueError(f"{path}: expected {CODES} codes, got {len(table['code'])}")
    return table


def steps(resistances):
    """Each step R(t+1) - R(t) as a multiple of the mean step (R(63) - R(0)) / 63."""
    return [1 + error for error in dnl(resistances, BITS)]


def dead_codes(table, fb_window=(0.05, 0.35), current_window=(0.3e-6, 6e-6)):
    """Codes where fb or the string current leaves its window."""
    dead = []
    for code in range(len(table["code"])):
        fb = table["fb"][code]
        current = table["current"][code]
        if not (fb_window[0] <= fb <= fb_window[1]
                and current_window[0] <= current <= current_window[1]):
            dead.append(code)
    return dead


def segments(table, code=CODES - 1):
    """Fixed part and each segment's resistance from the node voltages at one code."""
    current = table["current"][code]
    if not current > 0:
        raise ValueError(f"string current at code {code} is not positive: {current}")
    nodes = [table["fb"][code]] + [table[f"seg{bit}"][code] for bit in reversed(range(BITS))] + [0.0]
    drops = [(upper - lower) / current for upper, lower in zip(nodes, nodes[1:])]
    result = {"fixed": drops[0]}
    for index, bit in enumerate(reversed(range(BITS))):
        result[bit] = drops[index + 1]
    return result


def unit(segment_values):
    """Mean unit of the six segments, 2^bit units each."""
    return sum(segment_values[bit] for bit in range(BITS)) / (2 ** BITS - 1)
