"""Endpoint INL and DNL of a current-steering DAC"""

import math


def check_currents(currents, bits=6):
    values = [float(value) for value in currents]
    expected = 2 ** bits
    if len(values) != expected:
        raise ValueError(f"expected {expected} currents, got {len(values)}")
    for code, value in enumerate(values):
        if not math.isfinite(value):
            raise ValueError(f"current at code {code} is not finite: {value}")
    return values


def lsb_size(currents, bits=6):
    values = check_currents(currents, bits)
    lsb = (values[-1] - values[0]) / (len(values) - 1)

    # refuse a flat or falling transfer
    # A dead DAC gives a zero LSB, and every error in LSB would then be meaningless.
    if not lsb > 0:
        raise ValueError(f"full scale is not above code 0 (LSB {lsb:.3e})")
    return lsb


def endpoint_inl(currents, bits=6):
    values = check_currents(currents, bits)
    lsb = lsb_size(values, bits)
    return [(value - values[0]) / lsb - code for code, value in enumerate(values)]


def dnl(currents, bits=6):
    values = check_currents(currents, bits)
    lsb = lsb_size(values, bits)
    return [(values[code] - values[code - 1]) / lsb - 1 for code in range(1, len(values))]


def worst(errors):
    errors = list(errors)
    if not errors:
        raise ValueError("no errors to rank")
    return max(errors, key=abs)


def read_currents(path, bits=6):
    currents = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue

            # parse code and current
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected code and current, got {line.strip()!r}")
            try:
                code = float(fields[0])
                current = float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}") from None

            # keep codes in order
            if code != len(currents):
                raise ValueError(f"{path}:{number}: code {fields[0]} out of order")
            currents.append(current)
    return check_currents(currents, bits)
