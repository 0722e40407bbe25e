#!/usr/bin/env python3
"""Full scale at the trim code ends."""
import sys

import spice


def main():
    env = spice.signoff_env()
    vdd = float(env["vdd"])

    tc_code = spice.pick_tc_code(env, vdd)

    print("reading full scale at trim codes 0 and 63", flush=True)
    control = []
    for code in (0, 63):
        control += [spice.set_code("t", str(code), 6, vdd)] + spice.readings(code)
    values = spice.run(env, "trim_range", spice.top(spice.field_pins(tc_code)), "\n".join(control))
    spice.live_all(values, (0, 63))

    print(f"tc_code = {tc_code}")
    print(f"fs_t0_ua = {values['iout_0'] * 1e6:.3f}")
    print(f"fs_t63_ua = {values['iout_63'] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
