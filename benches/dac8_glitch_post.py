#!/usr/bin/env python3
"""8-bit DAC code steps from the dac8_glitch record"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from meas.glitch import code_steps, read_wave, worst  # noqa: E402

# codes taken in at each load edge, from code 0 after the clear
SEQUENCE = [255, 0, 127, 128, 127]
CARRY = [(127, 128), (128, 127)]
SETTLE = [(0, 255), (127, 128)]

# A dead or unbiased DAC gives no full scale near its 100 uA.
FULL_SCALE_WINDOW = (50e-6, 200e-6)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("dac8_glitch_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(run_dir, "glitch_wave.txt")

    # read the record and measure every step
    try:
        wave = read_wave(path)
        print(f"dac8_glitch_post: read {len(wave['time'])} samples from {path}", file=sys.stderr)
        result = code_steps(wave, SEQUENCE)
    except (OSError, ValueError) as error:
        print(f"dac8_glitch_post: {error}", file=sys.stderr)
        return 1

    # refuse a dead circuit
    full_scale = result["full_scale"]
    if not FULL_SCALE_WINDOW[0] <= full_scale <= FULL_SCALE_WINDOW[1]:
        print(f"dac8_glitch_post: full scale {full_scale * 1e6:.3f} uA, dead circuit",
              file=sys.stderr)
        return 1

    # list the steps
    for step in result["steps"]:
        print(f"dac8_glitch_post: {step['old_code']} to {step['new_code']} at "
              f"{step['edge'] * 1e6:.4f} us: {step['old'] * 1e6:.3f} to {step['new'] * 1e6:.3f} uA, "
              f"settled in {step['settle'] * 1e9:.2f} ns, impulse {step['impulse'] * 1e15:.3f} fC",
              file=sys.stderr)

    # pick the worst of each
    try:
        glitch, _ = worst(result["steps"], CARRY, "impulse")
        settle, _ = worst(result["steps"], SETTLE, "settle")
        up, _ = worst(result["steps"], CARRY[:1], "impulse")
        down, _ = worst(result["steps"], CARRY[1:], "impulse")
        full, _ = worst(result["steps"], SETTLE[:1], "settle")
        carry, _ = worst(result["steps"], SETTLE[1:], "settle")
    except ValueError as error:
        print(f"dac8_glitch_post: {error}", file=sys.stderr)
        return 1

    # report
    print(f"fs_ua = {full_scale * 1e6:.4f}")
    print(f"lsb_ua = {result['lsb'] * 1e6:.5f}")
    print(f"glitch_up_fc = {up * 1e15:.4f}")
    print(f"glitch_down_fc = {down * 1e15:.4f}")
    print(f"glitch_fc = {glitch * 1e15:.4f}")
    print(f"settle_full_us = {full * 1e6:.5f}")
    print(f"settle_carry_us = {carry * 1e6:.5f}")
    print(f"settle_us = {settle * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
