#!/usr/bin/env python3
"""Reference zero-TC sizing from simulated nfet_01v8 and nfet_01v8_lvt data."""

import argparse
import math
import os
import subprocess
import sys
import tempfile

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
TEMPERATURES = [0, 10, 20, 27, 35, 45, 55, 70]


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def run_stack(count, width, length, corner, folder):
    """Current of the nfet_01v8 stack that sets the branch current, against its drop.

    M6 feeds the D2/D1 pair that gates the stack with a copy of the branch current, so the
    sweep drives the pair from a copy of the stack's own current.
    """
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    nodes = ["top"] + [f"n{i}" for i in range(1, count)] + ["0"]
    lines = ["* current stack", f".lib {LIBRARY} {corner}",
             "vs top 0 0.15", "fcopy g 0 vs 1",
             "xd2 g g casc 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58",
             "xd1 casc casc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42"]
    for i in range(count):
        lines.append(f"xs{i} {nodes[i]} g {nodes[i + 1]} 0 sky130_fd_pr__nfet_01v8 "
                     f"w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}")

    # Start on the live branch, because zero current also solves the loop
    lines += [".nodeset v(g)=1.4 v(casc)=0.68", ".control", "set wr_singlescale"]
    for celsius in TEMPERATURES:
        lines += [f"option temp={celsius}", "dc vs 0.01 0.4 0.005",
                  f"wrdata {folder}/stack_{celsius}.txt -i(vs)"]
    lines += [".endc", ".end", ""]

    # Run the stack deck
    deck = os.path.join(folder, "stack.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on the stack:\n{result.stderr[-2000:]}")

    # Read the current against the drop at each temperature
    curves = {}
    for celsius in TEMPERATURES:
        drop, current = read_curve(f"{folder}/stack_{celsius}.txt", 60)
        if min(current[len(current) // 4:]) < 1e-9:
            sys.exit(f"the stack found no live branch at {celsius} C")
        curves[celsius] = (drop, current)
    return curves


def interpolate(curve, x):
    """Linear interpolation in a swept curve, held at its ends."""
    xs, ys = curve
    x = min(max(x, xs[0]), xs[-1])
    for i in range(len(xs) - 1):
        if x <= xs[i + 1]:
            share = (x - xs[i]) / (xs[i + 1] - xs[i])
            return ys[i] + share * (ys[i + 1] - ys[i])
    return ys[-1]


def run_sweeps(model, width, length, vsb, vds, corner, folder):
    """Sweep Vgs at each temperature, at the operating Vds and at low Vds."""
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    lines = [
        f"* {model} sweep",
        f".lib {LIBRARY} {corner}",
        f"vd d 0 {vds}",
        "vg g 0 0",
        f"vb b 0 {-vsb}",
        f"xm d g 0 b sky130_fd_pr__{model} w={width} l={length} "
        f"ad={area} as={area} pd={perimeter} ps={perimeter}",
        ".control",
        "set wr_singlescale",
    ]
    for celsius in TEMPERATURES:
        lines += [
            f"option temp={celsius}",
            f"alter vd dc={vds}",
            "dc vg 0 1.2 0.002",
            f"wrdata {folder}/{model}_sat_{celsius}.txt -i(vd)",
            "alter vd dc=0.05",
            "dc vg 0 1.2 0.002",
            f"wrdata {folder}/{model}_lin_{celsius}.txt -i(vd)",
        ]
    lines += [".endc", ".end", ""]

    # Run the sweep deck
    deck = os.path.join(folder, f"{model}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {model}:\n{result.stderr[-2000:]}")


def read_curve(path, least=100):
    gate, current = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2:
                gate.append(float(fields[0]))
                current.append(float(fields[1]))
    if len(gate) < least:
        sys.exit(f"short or missing sweep in {path}")
    return gate, current


def fit_line(xs, ys):
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / \
        sum((x - mean_x) ** 2 for x in xs)
    return slope, mean_y - slope * mean_x


def extract(model, width, length, folder, celsius, low, high):
    """Return Vth (max-gm extrapolation), eta and the current factor k."""
    # Extrapolate Vth from the peak gm at low Vds
    gate, current = read_curve(f"{folder}/{model}_lin_{celsius}.txt")
    slopes = [(current[i + 1] - current[i - 1]) / (gate[i + 1] - gate[i - 1])
              for i in range(1, len(gate) - 1)]
    peak = max(range(len(slopes)), key=lambda i: slopes[i]) + 1
    vth = gate[peak] - current[peak] / slopes[peak - 1] - 0.05 / 2

    # Fit the weak-inversion line in saturation
    gate, current = read_curve(f"{folder}/{model}_sat_{celsius}.txt")
    ratio = width / length
    window = [(v, math.log(i)) for v, i in zip(gate, current)
              if low * ratio <= i <= high * ratio]
    if len(window) < 5:
        sys.exit(f"no weak-inversion window for {model} at {celsius} C")
    slope, intercept = fit_line([v for v, _ in window], [y for _, y in window])
    eta = 1.0 / (slope * thermal_voltage(celsius))
    factor = math.exp(intercept + slope * vth) / ratio
    return vth, eta, factor


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--length", type=float, default=4.0, help="unit L of M1 and M3")
    parser.add_argument("--width", type=float, default=2.0, help="unit W of M1 and M3")
    parser.add_argument("--hvt-units", type=int, default=2, help="units in M3")
    parser.add_argument("--vref", type=float, default=0.15,
                        help="source-bulk voltage of M1 and drop across M2")
    parser.add_argument("--m1-vds", type=float, default=0.17,
                        help="drain-source voltage of M1 under its cascode")
    parser.add_argument("--m3-vds", type=float, default=0.5,
                        help="drain-source voltage of the diode M3")
    parser.add_argument("--stack", type=int, default=10, help="devices in M2")
    parser.add_argument("--stack-width", type=float, default=0.42)
    parser.add_argument("--stack-length", type=float, default=16.0)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()

    # Simulate both flavours and M2 in a scratch folder
    results = {}
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\n")
        for model, vsb, vds in (("nfet_01v8", 0.0, args.m3_vds),
                                ("nfet_01v8_lvt", args.vref, args.m1_vds)):
            print(f"sweeping {model} at W = {args.width} um, L = {args.length} um, "
                  f"{args.corner}, {TEMPERATURES[0]} to {TEMPERATURES[-1]} C", flush=True)
            run_sweeps(model, args.width, args.length, vsb, vds, args.corner, folder)
            # Fit 3 to 100 nA per square, where M1 and M3 operate
            results[model] = {t: extract(model, args.width, args.length, folder,
                                         t, 3e-9, 1e-7)
                              for t in TEMPERATURES}
        print(f"simulating M2, {args.stack} x nfet_01v8 W = {args.stack_width} "
              f"L = {args.stack_length}, gated by D2/D1 at a copy of its current", flush=True)
        stack = run_stack(args.stack, args.stack_width, args.stack_length, args.corner, folder)

    # Fit Vth(T), eta and k(T) = k0 (T/T0)^m around the centre temperature
    print("fitting temperature laws", flush=True)
    centre = 35.0
    kelvin_centre = centre + KELVIN
    law = {}
    for model, table in results.items():
        temps = sorted(table)
        vth_slope, vth_zero = fit_line([t - centre for t in temps],
                                       [table[t][0] for t in temps])
        eta_slope, eta = fit_line([t - centre for t in temps],
                                  [table[t][1] for t in temps])
        exponent, log_factor = fit_line(
            [math.log((t + KELVIN) / kelvin_centre) for t in temps],
            [math.log(table[t][2]) for t in temps])
        law[model] = (vth_zero, vth_slope, eta, eta_slope, math.exp(log_factor),
                      exponent)

    hvt_size = args.hvt_units * args.width / args.length

    def gate_source(model, celsius, current, size, fitted):
        if fitted:
            vth_zero, vth_slope, eta_zero, eta_slope, factor, exponent = law[model]
            vth = vth_zero + vth_slope * (celsius - centre)
            eta = eta_zero + eta_slope * (celsius - centre)
            k = factor * ((celsius + KELVIN) / kelvin_centre) ** exponent
        else:
            vth, eta, k = results[model][celsius]
        return vth + eta * thermal_voltage(celsius) * math.log(current / (size * k))

    # Vref = Vgs(M3) - Vgs(M1) at the current that M2 passes with Vref across it
    def reference(celsius, ratio, fitted=False):
        value = args.vref
        for _ in range(60):
            current = interpolate(stack[celsius], value)
            value = (gate_source("nfet_01v8", celsius, current, hvt_size, fitted)
                     - gate_source("nfet_01v8_lvt", celsius, current,
                                   hvt_size * ratio, fitted))
            value = max(value, 1e-3)
        return value

    def solve(fitted):
        def drift(ratio):
            return reference(70, ratio, fitted) - reference(0, ratio, fitted)

        low, high = math.log(0.5), math.log(100.0)
        if drift(math.exp(low)) * drift(math.exp(high)) > 0:
            sys.exit("no zero-TC ratio between 0.5 and 100")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if drift(math.exp(low)) * drift(math.exp(middle)) <= 0:
                high = middle
            else:
                low = middle
        return math.exp(0.5 * (low + high))

    # Solve Vref(70 C) = Vref(0 C) for K, from the extracted values and from the laws
    print("solving for the zero-TC ratio", flush=True)
    ratio = solve(False)
    ratio_fitted = solve(True)

    # Evaluate the closed form for comparison
    # It holds the current constant and uses one eta (thesis on a subthreshold MOSFET voltage
    # reference, section 4, equation 4-9), so it ignores the CTAT current that M2 sets.
    hvt, lvt = law["nfet_01v8"], law["nfet_01v8_lvt"]
    eta_mean = 0.5 * (hvt[2] + lvt[2])
    closed = math.exp(-(CHARGE / (eta_mean * BOLTZMANN)) * (hvt[1] - lvt[1])
                      - math.log(lvt[4] / hvt[4]) - (lvt[5] - hvt[5]))

    # Print the extracted numbers and the result
    for model, short in (("nfet_01v8", "hvt"), ("nfet_01v8_lvt", "lvt")):
        vth_zero, vth_slope, eta, eta_slope, factor, exponent = law[model]
        print(f"{short}_vth_35c_v = {vth_zero:.4f}")
        print(f"{short}_vth_tc_mv_per_c = {vth_slope * 1e3:.4f}")
        print(f"{short}_eta_35c = {eta:.4f}")
        print(f"{short}_eta_tc_per_c = {eta_slope:.3e}")
        print(f"{short}_k_35c_a = {factor:.4e}")
        print(f"{short}_k_exponent = {exponent:.4f}")
    values = [reference(t, ratio) for t in TEMPERATURES]
    box = (max(values) - min(values)) / (sum(values) / len(values)) / 70 * 1e6
    current = {t: interpolate(stack[t], reference(t, ratio)) for t in (0, 35, 70)}
    print(f"corner = {args.corner}")
    print(f"unit_w_um = {args.width}")
    print(f"unit_l_um = {args.length}")
    print(f"branch_current_0c_na = {current[0] * 1e9:.1f}")
    print(f"branch_current_35c_na = {current[35] * 1e9:.1f}")
    print(f"branch_current_70c_na = {current[70] * 1e9:.1f}")
    print(f"k_ratio = {ratio:.3f}")
    print(f"m1_units_for_k = {ratio * args.hvt_units:.2f}")
    print(f"k_ratio_fitted_laws = {ratio_fitted:.3f}")
    print(f"k_ratio_closed_form = {closed:.3f}")
    print(f"vref_35c_v = {reference(35, ratio):.4f}")
    print(f"vref_box_tc_ppm = {box:.1f}")


if __name__ == "__main__":
    main()
