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


def carry_codes(bits=8, segment_bits=4):
    step = 2 ** segment_bits
    codes = [0]
    for carry in range(step, 2 ** bits, step):
        codes += [carry - 1, carry]
    return codes + [2 ** bits - 1]


def read_code_table(path, codes):
    found = []
    currents = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue

            # parse index, code, index and current as wrdata writes two vectors
            if len(fields) != 4:
                raise ValueError(f"{path}:{number}: expected index, code, index and current, "
                                 f"got {line.strip()!r}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: value is not finite: {line.strip()!r}")
            found.append(round(values[1]))
            currents.append(values[3])

    # the codes must be exactly the ones asked for, in order
    if found != list(codes):
        raise ValueError(f"{path}: codes {found} differ from the expected {list(codes)}")
    return dict(zip(found, currents))


def carry_dnl(table, bits=8, segment_bits=4):
    top = 2 ** bits - 1
    for code in carry_codes(bits, segment_bits):
        if code not in table:
            raise ValueError(f"no current for code {code}")
    lsb = (table[top] - table[0]) / top
    if not lsb > 0:
        raise ValueError(f"full scale is not above code 0 (LSB {lsb:.3e})")

    # step across each major carry, in endpoint LSB
    step = 2 ** segment_bits
    return {carry: (table[carry] - table[carry - 1]) / lsb - 1
            for carry in range(step, top + 1, step)}
