#!/usr/bin/env python3
"""DAC INL and DNL from the dac_inl or dac8_inl currents"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.inl import dnl, endpoint_inl, read_currents, worst  # noqa: E402

FULL_SCALE = 100e-6
LIVE_WINDOW = 0.10


def main():
    parser = argparse.ArgumentParser(description="DAC INL and DNL from a code sweep's currents.")
    parser.add_argument("--bits", type=int, choices=(6, 8), default=6,
                        help="6 reads dac_currents.txt, 8 reads dac8_currents.txt")
    bits = parser.parse_args().bits
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("dac_inl_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(run_dir, "dac_currents.txt" if bits == 6 else "dac8_currents.txt")

    # read the 2**bits currents
    try:
        currents = read_currents(path, bits)
    except (OSError, ValueError) as error:
        print(f"dac_inl_post: {error}", file=sys.stderr)
        return 1
    print(f"dac_inl_post: read {len(currents)} currents from {path}", file=sys.stderr)

    # refuse a dead or mis-biased DAC
    full_scale = currents[-1]
    if abs(full_scale / FULL_SCALE - 1) > LIVE_WINDOW:
        print(f"dac_inl_post: full scale {full_scale * 1e6:.2f} uA is outside 100 uA +-10%",
              file=sys.stderr)
        return 1

    # report the worst errors
    try:
        inl = endpoint_inl(currents, bits)
        steps = dnl(currents, bits)
    except ValueError as error:
        print(f"dac_inl_post: {error}", file=sys.stderr)
        return 1
    worst_inl = worst(inl)
    worst_dnl = worst(steps)
    print(f"dac_inl_post: worst INL {worst_inl:+.4f} LSB at code {inl.index(worst_inl)}, "
          f"worst DNL {worst_dnl:+.4f} LSB at step {steps.index(worst_dnl) + 1}", file=sys.stderr)
    print(f"inl_lsb = {abs(worst_inl):.4f}")
    print(f"dnl_lsb = {abs(worst_dnl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
