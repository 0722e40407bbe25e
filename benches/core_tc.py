#!/usr/bin/env python3
"""Reference core TC after the TC trim, core alone."""
import sys

import spice
from meas.boxtc import box_tc_ppm
from meas.codepick import pick_flattest, zero_drift_code

# The core has no start-up of its own, so every operating point starts from the nodeset
# near the live state, and the liveness check voids a run that lands dead.
BODY = """
* supply behind the tester's 1 ohm
vsupply supply 0 dc {supply}
rsupply supply vdd 1

* TC pins behind 1 kOhm
vtc2 tc2_src 0 0
vtc1 tc1_src 0 0
vtc0 tc0_src 0 0
rtc2 tc2_src tc2 1k
rtc1 tc1_src tc1 1k
rtc0 tc0_src tc0 1k

xcore vdd 0 vref vbp vg tc2 tc1 tc0 vref_core

* OTA input pair gate load on vref
cota vref 0 50f

* branch current copy
xcopy copy vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcopy copy 0 0.5

.nodeset v(vbp)={supply-1.0} v(vg)=0.5 v(vref)=0.14
"""


def point(label):
    """Control lines for one operating point: vref and the branch current."""
    return ["op", spice.echo(f"vref_{label}", "v(vref)"), spice.echo(f"branch_{label}", "i(vcopy)")]


def check_live(values, labels):
    """Stop on a dead core: vref out of 0.05 to 0.35 V, or under 5 nA in the branch."""
    print("checking liveness", flush=True)
    for label in labels:
        vref = values.get(f"vref_{label}")
        branch = values.get(f"branch_{label}")
        if vref is None or branch is None:
            sys.exit(f"liveness readings missing at {label}")
        if not 0.05 <= vref <= 0.35 or branch < 5e-9:
            sys.exit(f"dead core at {label}: vref {vref:.4f} V, branch {branch * 1e9:.2f} nA")


def main():
    env = spice.signoff_env()
    level = float(env["vdd"])

    # Pick the code whose vref moves least between 0 and 70 C
    print("picking the TC code from vref at 0 and 70 C", flush=True)
    control = []
    for code in range(8):
        control.append(spice.set_code("tc", str(code), 3, level))
        for temp in (0, 70):
            control += [f"option temp = {temp}"] + point(f"{code}_{temp}")
    values = spice.run(env, "core_pick", BODY, "\n".join(control))
    labels = [f"{code}_{temp}" for code in range(8) for temp in (0, 70)]
    check_live(values, labels)
    cold = {code: values[f"vref_{code}_0"] for code in range(8)}
    hot = {code: values[f"vref_{code}_70"] for code in range(8)}
    tc_code = pick_flattest(cold, hot)

    # Interpolate the zero-drift ratio K = (9 + code)/2, for comparison with tools/size_ref.py
    k_optimum = (9 + zero_drift_code(cold, hot)) / 2

    # Sweep temperature at that code
    print(f"sweeping temperature with TC code {tc_code}", flush=True)
    control = [spice.set_code("tc", str(tc_code), 3, level)]
    for temp in spice.TEMPS:
        control += [f"option temp = {temp}"] + point(temp)
    values = spice.run(env, "core_tc", BODY, "\n".join(control))
    check_live(values, spice.TEMPS)

    vrefs = [values[f"vref_{temp}"] for temp in spice.TEMPS]
    print(f"tc_code = {tc_code}")
    print(f"k_optimum = {k_optimum:.3f}")
    print(f"vref_27c_v = {values['vref_27']:.5f}")
    print(f"branch_27c_na = {values['branch_27'] * 1e9:.2f}")
    print(f"tc_ppm = {box_tc_ppm(spice.TEMPS, vrefs):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
