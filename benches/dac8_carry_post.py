#!/usr/bin/env python3
"""8-bit DAC DNL at the major carries"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.inl import carry_codes, carry_dnl, read_code_table, worst  # noqa: E402

FULL_SCALE = 100e-6
LIVE_WINDOW = 0.10


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("dac8_carry_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(run_dir, "dac8_carry.txt")

    # read the 32 codes and currents
    try:
        table = read_code_table(path, carry_codes())
    except (OSError, ValueError) as error:
        print(f"dac8_carry_post: {error}", file=sys.stderr)
        return 1
    print(f"dac8_carry_post: read {len(table)} codes from {path}", file=sys.stderr)

    # refuse a dead or mis-biased DAC
    full_scale = table[255]
    if abs(full_scale / FULL_SCALE - 1) > LIVE_WINDOW:
        print(f"dac8_carry_post: full scale {full_scale * 1e6:.2f} uA is outside 100 uA +-10%",
              file=sys.stderr)
        return 1

    # report the worst carry with its sign
    try:
        steps = carry_dnl(table)
    except ValueError as error:
        print(f"dac8_carry_post: {error}", file=sys.stderr)
        return 1
    worst_step = worst(steps.values())
    carry = next(code for code, value in steps.items() if value == worst_step)
    print(f"dac8_carry_post: worst carry DNL {worst_step:+.4f} LSB at {carry - 1} to {carry}",
          file=sys.stderr)
    print(f"dnl_carry_lsb = {worst_step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
