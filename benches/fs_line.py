#!/usr/bin/env python3
"""Full scale at the supply ends with the code trimmed at 1.80 V."""
import sys

import spice

TRIM_SUPPLY = 1.8
SUPPLIES = [1.62, 1.8, 1.98]


def main():
    env = spice.signoff_env()

    tc_code = spice.pick_tc_code(env, TRIM_SUPPLY)

    print(f"searching the magnitude code at {TRIM_SUPPLY} V, 27 C", flush=True)
    control = ["option temp = 27", spice.search_control(TRIM_SUPPLY, env["vtrimref"]),
               spice.echo("code", "code")]
    for index, supply in enumerate(SUPPLIES):
        # every high pin follows the supply, as a fuse tied to vdd does
        control += [f"alter vsupply dc = {supply}",
                    spice.set_code("t", "code", 6, supply),
                    spice.set_code("tc", str(tc_code), 3, supply),
                    spice.set_code("c", "63", 6, supply)] + spice.readings(index)
    values = spice.run(env, "fs_line", spice.top(spice.field_pins(tc_code)), "\n".join(control),
                       supply=TRIM_SUPPLY)
    spice.live_all(values, range(len(SUPPLIES)))

    currents = [values[f"iout_{index}"] * 1e6 for index in range(len(SUPPLIES))]
    print(f"tc_code = {tc_code}")
    print(f"fs_code = {int(values['code'])}")
    print(f"fs_1v62_ua = {currents[0]:.3f}")
    print(f"fs_1v80_ua = {currents[1]:.3f}")
    print(f"fs_1v98_ua = {currents[2]:.3f}")
    print(f"line_pct_per_v = {(currents[2] - currents[0]) / currents[1] * 100 / 0.36:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
