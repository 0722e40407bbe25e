#!/usr/bin/env python3
"""Trim string steps from the trim_step table"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.trimstep import dead_codes, read_table, segments, steps, unit  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("trim_step_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(run_dir, "trim_string.txt")

    # read the 64 codes
    try:
        table = read_table(path)
    except (OSError, ValueError) as error:
        print(f"trim_step_post: {error}", file=sys.stderr)
        return 1
    print(f"trim_step_post: read {len(table['code'])} codes from {path}", file=sys.stderr)

    # refuse a dead follower at any code
    dead = dead_codes(table)
    if dead:
        code = dead[0]
        print(f"trim_step_post: dead follower at {len(dead)} codes, first at code {code} "
              f"(fb {table['fb'][code]:.4f} V, "
              f"string {table['current'][code] * 1e6:.3f} uA)", file=sys.stderr)
        return 1

    # steps in the sample's own mean step
    try:
        multiples = steps(table["resistance"])
        parts = segments(table)
    except ValueError as error:
        print(f"trim_step_post: {error}", file=sys.stderr)
        return 1
    largest = max(multiples)
    smallest = min(multiples)
    print(f"trim_step_post: largest step {largest:.4f} into code {multiples.index(largest) + 1}, "
          f"smallest {smallest:.4f} into code {multiples.index(smallest) + 1}", file=sys.stderr)

    # report
    print(f"step_max = {largest:.4f}")
    print(f"step_min = {smallest:.4f}")
    print(f"unit_ohm = {unit(parts):.2f}")
    print(f"fixed_ohm = {parts['fixed']:.1f}")
    for bit in range(6):
        print(f"segment{bit}_ohm = {parts[bit]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
