#!/usr/bin/env python3
"""Full-scale drift over temperature after trim."""
import sys

import spice


def main():
    env = spice.signoff_env()
    vdd = float(env["vdd"])
    tc_code = spice.pick_tc_code(env, vdd)

    print("searching the magnitude code at 27 C", flush=True)
    control = ["option temp = 27", spice.search_control(vdd, env["vtrimref"]),
               spice.echo("code", "code")] + spice.temperature_sweep(spice.TEMPS)
    values = spice.run(env, "fs_drift", spice.top(spice.field_pins(tc_code)), "\n".join(control))
    spice.live_all(values, spice.TEMPS)

    currents = {temp: values[f"iout_{temp}"] * 1e6 for temp in spice.TEMPS}
    drift = (max(currents.values()) - min(currents.values())) / currents[27] * 100
    print(f"tc_code = {tc_code}")
    print(f"fs_code = {int(values['code'])}")
    for temp in (0, 27, 70):
        print(f"fs_{temp}c_ua = {currents[temp]:.3f}")
    print(f"drift_pct = {drift:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
