#!/usr/bin/env python3
"""8-bit DAC INL and DNL from the dac8_inl currents"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.inl import dnl, endpoint_inl, read_currents, worst  # noqa: E402

BITS = 8
FULL_SCALE = 100e-6
LIVE_WINDOW = 0.10


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("dac8_inl_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(run_dir, "dac8_currents.txt")

    # read the 256 currents
    try:
        currents = read_currents(path, BITS)
    except (OSError, ValueError) as error:
        print(f"dac8_inl_post: {error}", file=sys.stderr)
        return 1
    print(f"dac8_inl_post: read {len(currents)} currents from {path}", file=sys.stderr)

    # refuse a dead or mis-biased DAC
    full_scale = currents[-1]
    if abs(full_scale / FULL_SCALE - 1) > LIVE_WINDOW:
        print(f"dac8_inl_post: full scale {full_scale * 1e6:.2f} uA is outside 100 uA +-10%",
              file=sys.stderr)
        return 1

    # report the worst errors
    try:
        inl = endpoint_inl(currents, BITS)
        steps = dnl(currents, BITS)
    except ValueError as error:
        print(f"dac8_inl_post: {error}", file=sys.stderr)
        return 1
    worst_inl = worst(inl)
    worst_dnl = worst(steps)
    print(f"dac8_inl_post: worst INL {worst_inl:+.4f} LSB at code {inl.index(worst_inl)}, "
          f"worst DNL {worst_dnl:+.4f} LSB at step {steps.index(worst_dnl) + 1}", file=sys.stderr)
    print(f"inl_lsb = {abs(worst_inl):.4f}")
    print(f"dnl_lsb = {abs(worst_dnl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
