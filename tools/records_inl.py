#!/usr/bin/env python3
"""DAC INL and DNL of the model over fixed-seed unit mismatch draws"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from meas.inl import dnl, endpoint_inl  # noqa: E402
from records_stats import (fraction_within, mean, percentile, read_model_params,  # noqa: E402
                           read_values, run_icarus, tool_versions, worst_magnitude)

LIMIT_LSB = 0.7
SOURCES = ["model/records_inl_tb.sv", "model/niatrim_model.sv"]


def fail(message):
    sys.exit(f"records_inl: {message}")


def simulate(params, sigma, draws, first_seed, build):
    """Compile the testbench in Icarus and sweep every draw; return its output lines."""
    print("records_inl: compiling " + " ".join(SOURCES) + f" and sweeping {draws} draws",
          flush=True)
    plusargs = [f"+params={params}", f"+sigma={sigma!r}", f"+draws={draws}",
                f"+first_seed={first_seed}"]
    try:
        lines, run_command = run_icarus(ROOT, SOURCES, build / "inl.vvp", plusargs,
                                        build / "inl_sim.log", 1800)
    except ValueError as error:
        fail(str(error))
    if f"inl: done {draws} draws" not in (line.strip() for line in lines):
        fail("the sweep did not finish:\n" + "\n".join(lines[-20:]))
    return lines, run_command


def parse_draws(lines, draws, first_seed):
    """Seed and 64 currents of each draw, in seed order."""
    transfers = []
    for line in lines:
        if line.startswith("inl:") or "$finish" in line:
            continue
        fields = line.split()
        if len(fields) != 66 or fields[0] != "currents":
            raise ValueError(f"unparsed line from the sweep: {line[:80]!r}")
        seed = int(fields[1])
        if seed != first_seed + len(transfers):
            raise ValueError(f"draw of seed {seed} out of order")
        transfers.append((seed, [float(value) for value in fields[2:]]))
    if len(transfers) != draws:
        raise ValueError(f"expected {draws} draws, got {len(transfers)}")
    return transfers


def summarize(transfers):
    """Worst |INL| and |DNL| of each draw, and their distribution."""
    worst_inl = []
    worst_dnl = []
    for seed, currents in transfers:
        worst_inl.append(worst_magnitude(endpoint_inl(currents)))
        worst_dnl.append(worst_magnitude(dnl(currents)))
    figures = {}
    for name, values in (("inl", worst_inl), ("dnl", worst_dnl)):
        figures[f"{name}_mean_lsb"] = mean(values)
        figures[f"{name}_p99_lsb"] = percentile(values, 0.99)
        figures[f"{name}_max_lsb"] = max(values)
        figures[f"{name}_within"] = fraction_within(values, 0.0, LIMIT_LSB)
    figures["inl_max_seed"] = transfers[worst_inl.index(max(worst_inl))][0]
    figures["both_within"] = sum(1 for inl, steps in zip(worst_inl, worst_dnl)
                                 if inl <= LIMIT_LSB and steps <= LIMIT_LSB) / len(worst_inl)
    return worst_inl, worst_dnl, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True)
    parser.add_argument("--spread", required=True)
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--build", default="build/records")
    parser.add_argument("--record", required=True)
    parser.add_argument("--data", required=True)
    parser.add_argument("--command", default="make model-inl")
    args = parser.parse_args()
    if args.draws < 1000:
        fail("the record needs at least 1000 draws")

    # Read the typical parameters and the fitted unit sigma
    try:
        read_model_params(args.params)
        spread = read_values(args.spread)
    except (OSError, ValueError) as error:
        fail(str(error))
    for name in ("dac_unit_sigma", "dac_unit_sigma_low", "dac_unit_sigma_high",
                 "dac_unit_degrees", "dac_samples", "dac_samples_inl_max_lsb",
                 "dac_samples_dnl_max_lsb"):
        if name not in spread:
            fail(f"{args.spread} gives no {name}")
    sigma = spread["dac_unit_sigma"]
    if not 0 < sigma < 0.5:
        fail(f"unit sigma {sigma} is out of range")

    # Sweep the draws at the fitted sigma and at its upper bound
    build = pathlib.Path(args.build)
    build.mkdir(parents=True, exist_ok=True)
    try:
        versions = tool_versions(["iverilog", "-V"])
    except ValueError as error:
        fail(str(error))
    results = {}
    commands = []
    for label, value in (("fitted", sigma), ("upper", spread["dac_unit_sigma_high"])):
        lines, command = simulate(args.params, value, args.draws, args.first_seed, build)
        commands.append(" ".join(command))
        try:
            transfers = parse_draws(lines, args.draws, args.first_seed)
            results[label] = summarize(transfers)
        except ValueError as error:
            fail(str(error))
        print(f"records_inl: {label} sigma {value * 100:.3f} %: worst INL "
              f"{results[label][2]['inl_max_lsb']:.4f} LSB", flush=True)

    # Write the worst of each draw for the plot
    worst_inl, worst_dnl, figures = results["fitted"]
    rows = ["seed,inl_lsb,dnl_lsb"]
    for index, (inl, steps) in enumerate(zip(worst_inl, worst_dnl)):
        rows.append(f"{args.first_seed + index},{inl:.6f},{steps:.6f}")
    pathlib.Path(args.data).write_text("\n".join(rows) + "\n")

    # Write the record
    upper = results["upper"][2]
    last_seed = args.first_seed + args.draws - 1
    text = [
        "Niatrim DAC INL and DNL on the real-number model",
        "",
        f"Generated by `{args.command}` (tools/records_inl.py). Do not edit.",
        "",
        "Setup",
        f"  parameters        {args.params} (tt_1v80_27C, from benches/model.py)",
        f"  unit sigma        {sigma * 100:.3f} % of a unit, from {args.spread}",
        f"                    fitted to the bit weights of {int(spread['dac_samples'])} dac_inl "
        f"mismatch samples at tt_1v80_27C,",
        f"                    {int(spread['dac_unit_degrees'])} degrees of freedom, 95 % interval "
        f"{spread['dac_unit_sigma_low'] * 100:.3f} to {spread['dac_unit_sigma_high'] * 100:.3f} %",
        f"  draws             {args.draws}, dac_seed {args.first_seed} to {last_seed}, "
        "63 units each (niatrim_model's own draw)",
        "  transfer          codes 0 to 63 at 27 C, 1.80 V, t = 31, TC code 3",
        "  INL and DNL       endpoint, in LSB, as meas/inl.py defines them for dac_inl",
        "  percentile        nearest rank",
        f"  simulator         {versions[0]}",
        f"  statistics        {versions[1]}",
        f"  plot              {versions[2]}",
        "  commands          " + "\n                    ".join(commands),
        "",
        f"Worst |INL| and |DNL| of each draw, fitted sigma ({sigma * 100:.3f} %)",
        "  figure        mean     p99      max     within 0.7 LSB",
        f"  INL (LSB)   {figures['inl_mean_lsb']:7.4f}  {figures['inl_p99_lsb']:7.4f}  "
        f"{figures['inl_max_lsb']:7.4f}   {figures['inl_within'] * 100:.2f} %",
        f"  DNL (LSB)   {figures['dnl_mean_lsb']:7.4f}  {figures['dnl_p99_lsb']:7.4f}  "
        f"{figures['dnl_max_lsb']:7.4f}   {figures['dnl_within'] * 100:.2f} %",
        f"  draws within 0.7 LSB on both INL and DNL: {figures['both_within'] * 100:.2f} %",
        f"  largest INL at dac_seed {figures['inl_max_seed']}",
        *([f"  No draw failed, so the failing fraction is below {300 / args.draws:.2g} % at 95 % "
           "confidence."] if figures["both_within"] == 1.0 else []),
        "",
        "Same draws at the upper 95 % bound of sigma "
        f"({spread['dac_unit_sigma_high'] * 100:.3f} %)",
        "  figure        mean     p99      max     within 0.7 LSB",
        f"  INL (LSB)   {upper['inl_mean_lsb']:7.4f}  {upper['inl_p99_lsb']:7.4f}  "
        f"{upper['inl_max_lsb']:7.4f}   {upper['inl_within'] * 100:.2f} %",
        f"  DNL (LSB)   {upper['dnl_mean_lsb']:7.4f}  {upper['dnl_p99_lsb']:7.4f}  "
        f"{upper['dnl_max_lsb']:7.4f}   {upper['dnl_within'] * 100:.2f} %",
        "",
        f"Transistor samples for comparison (dac_inl, {int(spread['dac_samples'])} samples at "
        "tt_1v80_27C)",
        f"  worst |INL| {spread['dac_samples_inl_max_lsb']:.4f} LSB, worst |DNL| "
        f"{spread['dac_samples_dnl_max_lsb']:.4f} LSB",
        "",
        "The model's DAC is linear apart from its unit errors, so these figures hold the",
        "mismatch part of INL alone. Output impedance and settling are not in them.",
    ]
    pathlib.Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.record).write_text("\n".join(text) + "\n")
    print(f"records_inl: wrote {args.record} and {args.data}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
