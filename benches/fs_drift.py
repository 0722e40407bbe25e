#!/usr/bin/env python3
"""Full-scale drift over temperature after trim."""
import sys

import spice

TEMPS = [0, 10, 20, 27, 40, 50, 60, 70]


def main():
    env = spice.signoff_env()
    vdd = float(env["vdd"])

    print("picking the TC code in obs mode", flush=True)
    tc_code = spice.pick_tc_code(env, vdd)

    print("searching the magnitude code at 27 C", flush=True)
    control = ["option temp = 27", spice.search_control(vdd, env["vtrimref"]),
               spice.echo("code", "code")]
    for temp in TEMPS:
        control += [f"option temp = {temp}", "op",
                    spice.echo(f"vref_{temp}", "v(xtop.vref)"),
                    spice.echo(f"iout_{temp}", "-i(vload)")]
    values = spice.run(env, "fs_drift", spice.top(spice.field_pins(tc_code)), "\n".join(control))

    print("checking liveness", flush=True)
    for temp in TEMPS:
        spice.live(values, f"_{temp}")
    currents = {temp: values[f"iout_{temp}"] for temp in TEMPS}
    drift = (max(currents.values()) - min(currents.values())) / currents[27] * 100
    print(f"tc_code = {tc_code}")
    print(f"fs_code = {int(values['code'])}")
    print(f"fs_27c_ua = {currents[27] * 1e6:.3f}")
    print(f"fs_0c_ua = {currents[0] * 1e6:.3f}")
    print(f"fs_70c_ua = {currents[70] * 1e6:.3f}")
    print(f"drift_pct = {drift:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
