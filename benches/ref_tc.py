#!/usr/bin/env python3
"""Reference TC after the TC trim."""
import sys

import spice
from meas.boxtc import box_tc_ppm

TEMPS = [0, 10, 20, 27, 40, 50, 60, 70]


def main():
    env = spice.signoff_env()
    vdd = float(env["vdd"])

    print("picking the TC code in obs mode", flush=True)
    tc_code = spice.pick_tc_code(env, vdd)

    print(f"sweeping temperature with TC code {tc_code}", flush=True)
    control = []
    for temp in TEMPS:
        control += [f"option temp = {temp}", "op",
                    spice.echo(f"vref_{temp}", "v(xtop.vref)"),
                    spice.echo(f"iout_{temp}", "-i(vload)")]
    values = spice.run(env, "ref_tc", spice.top(spice.field_pins(tc_code)), "\n".join(control))

    print("checking liveness", flush=True)
    for temp in TEMPS:
        spice.live(values, f"_{temp}")
    vrefs = [values[f"vref_{temp}"] for temp in TEMPS]
    print(f"tc_code = {tc_code}")
    print(f"vref_27c_v = {values['vref_27']:.5f}")
    print(f"tc_ppm = {box_tc_ppm(TEMPS, vrefs):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
