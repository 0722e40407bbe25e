#!/usr/bin/env python3
"""Reference TC after the TC trim."""
import sys

import spice
from meas.boxtc import box_tc_ppm


def main():
    env = spice.signoff_env()
    tc_code = spice.pick_tc_code(env, float(env["vdd"]))

    print(f"sweeping temperature with TC code {tc_code}", flush=True)
    control = spice.temperature_sweep(spice.TEMPS)
    values = spice.run(env, "ref_tc", spice.top(spice.field_pins(tc_code)), "\n".join(control))
    spice.live_all(values, spice.TEMPS)

    vrefs = [values[f"vref_{temp}"] for temp in spice.TEMPS]
    print(f"tc_code = {tc_code}")
    print(f"vref_27c_v = {values['vref_27']:.5f}")
    print(f"tc_ppm = {box_tc_ppm(spice.TEMPS, vrefs):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
