#!/usr/bin/env python3
"""Mismatch spreads for the model records, from transistor sample runs"""

import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from meas.inl import dnl, endpoint_inl, read_currents  # noqa: E402
from records_stats import (DAC_BITS, bit_deviations, bit_weights, mean,  # noqa: E402
                           sample_sigma, sigma_interval, unit_sigma, worst_magnitude)

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
SAMPLE = re.compile(r"_sample_(\d+)$")
CORNER = "tt_1v80_27C"
FIXED_UNITS = 86
LEVEL = 1.8


def fail(message):
    sys.exit(f"records_spread: {message}")


def sample_folders(out, bench, count):
    """The run folders of a bench's mismatch samples, in sample order; exactly count of them."""
    folder = pathlib.Path(out) / "spec" / bench
    if not folder.is_dir():
        fail(f"no runs of {bench} under {out}")
    samples = {}
    for path in folder.iterdir():
        match = SAMPLE.search(path.name)
        if path.is_dir() and path.name.startswith(CORNER) and match:
            samples[int(match.group(1))] = path
    if sorted(samples) != list(range(1, count + 1)):
        fail(f"{bench}: expected samples 1 to {count} under {folder}, found {sorted(samples)}")
    return [samples[index] for index in sorted(samples)]


def read_figures(folder, names, log="run.log"):
    """Figures printed once each as `name = value` in a run's log."""
    path = folder / log
    if not path.is_file():
        fail(f"no {log} in {folder}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            fail(f"{path}: {name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            fail(f"{path}: {name} has no number: {line.strip()}")
        if not math.isfinite(value):
            fail(f"{path}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"{path}: no {', '.join(missing)}")
    return found


def dac_spread(out, count):
    """Unit sigma from the bit weights of each dac_inl sample, and the samples' own INL."""
    print(f"records_spread: fitting bit weights of {count} dac_inl samples", flush=True)
    deviations = []
    worst_inl = []
    worst_dnl = []
    for folder in sample_folders(out, "dac_inl", count):
        try:
            currents = read_currents(folder / "dac_currents.txt")
            deviations.append(bit_deviations(bit_weights(currents)))
            worst_inl.append(worst_magnitude(endpoint_inl(currents)))
            worst_dnl.append(worst_magnitude(dnl(currents)))
        except (OSError, ValueError) as error:
            fail(f"{folder}: {error}")
        read_figures(folder, ["ifs_ua"])
    sigma, degrees = unit_sigma(deviations)
    low, high = sigma_interval(sigma, degrees)
    print(f"records_spread: unit sigma {sigma * 100:.3f} % ({degrees} degrees of freedom)",
          flush=True)
    return {
        "dac_unit_sigma": sigma,
        "dac_unit_sigma_low": low,
        "dac_unit_sigma_high": high,
        "dac_unit_degrees": degrees,
        "dac_samples": count,
        "dac_samples_inl_max_lsb": max(worst_inl),
        "dac_samples_dnl_max_lsb": max(worst_dnl),
    }


def rep_spread(out, count):
    print(f"records_spread: reading {count} rep_match samples", flush=True)
    errors = [read_figures(folder, ["rep_error_pct"])["rep_error_pct"] / 100
              for folder in sample_folders(out, "rep_match", count)]
    return {"rep_ratio_mean": mean(errors), "rep_ratio_sigma": sample_sigma(errors),
            "rep_samples": count}


def cmp_spread(out, count):
    """Comparator offset of each sample, from runs whose decision swung rail to rail."""
    print(f"records_spread: reading {count} cmp_offset samples", flush=True)
    offsets = []
    for folder in sample_folders(out, "cmp_offset", count):
        figures = read_figures(folder, ["offset_mv", "swing_v"])
        if figures["swing_v"] < LEVEL / 2:
            fail(f"{folder}: the decision swung only {figures['swing_v']:.3f} V")
        offsets.append(figures["offset_mv"] * 1e-3)
    return {"cmp_offset_mean_v": mean(offsets), "cmp_offset_sigma_v": sample_sigma(offsets),
            "cmp_samples": count}


def vref_spread(out, count):
    """Vref at 27 C before the search, and the code each sample's search found."""
    print(f"records_spread: reading {count} trim_search samples", flush=True)
    vrefs = []
    codes = []
    full_scales = []
    for folder in sample_folders(out, "trim_search", count):
        figures = read_figures(folder, ["vref_v", "trim_code", "fs_ua"])
        vrefs.append(figures["vref_v"])
        codes.append(figures["trim_code"])
        full_scales.append(figures["fs_ua"])
    return {"vref_mean_v": mean(vrefs), "vref_sigma_v": sample_sigma(vrefs),
            "vref_samples": count, "search_samples_code_min": min(codes),
            "search_samples_code_max": max(codes), "search_samples_fs_min_ua": min(full_scales),
            "search_samples_fs_max_ua": max(full_scales)}


def string_spread(out, count):
    """Sigma of one trim string unit, pooled over the six segments of each trim_step sample.

    Segment k holds 2**k units, so its deviation from 2**k times the sample's mean unit has
    the covariance of a DAC bit's and the DAC's unit fit applies. The fixed units are read
    for their own mean deviation only.
    """
    print(f"records_spread: reading {count} trim_step samples", flush=True)
    names = ["unit_ohm", "fixed_ohm", "step_max", "step_min"]
    names += [f"segment{segment}_ohm" for segment in range(DAC_BITS)]
    deviations = []
    fixed = []
    units = []
    steps_max = []
    steps_min = []
    # trim_step prints its figures from the post script
    for folder in sample_folders(out, "trim_step", count):
        figures = read_figures(folder, names, log="post.log")
        segments = [figures[f"segment{segment}_ohm"] for segment in range(DAC_BITS)]
        if min(segments) <= 0 or figures["fixed_ohm"] <= 0 or figures["unit_ohm"] <= 0:
            fail(f"{folder}: a string resistance is not positive")
        try:
            deviations.append(bit_deviations(segments))
        except ValueError as error:
            fail(f"{folder}: {error}")
        mean_unit = sum(segments) / (2 ** DAC_BITS - 1)
        fixed.append(figures["fixed_ohm"] / (FIXED_UNITS * mean_unit) - 1)
        units.append(figures["unit_ohm"])
        steps_max.append(figures["step_max"])
        steps_min.append(figures["step_min"])
    try:
        sigma, degrees = unit_sigma(deviations)
    except ValueError as error:
        fail(f"trim_step: {error}")
    low, high = sigma_interval(sigma, degrees)
    print(f"records_spread: string unit sigma {sigma * 100:.3f} % ({degrees} degrees of freedom)",
          flush=True)
    return {
        "string_unit_sigma": sigma,
        "string_unit_sigma_low": low,
        "string_unit_sigma_high": high,
        "string_unit_degrees": degrees,
        "string_samples": count,
        "string_unit_ohm_mean": mean(units),
        "string_fixed_deviation_mean": mean(fixed),
        "string_samples_step_max": max(steps_max),
        "string_samples_step_min": min(steps_min),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dac-inl", required=True)
    parser.add_argument("--rep-match", required=True)
    parser.add_argument("--cmp-offset", required=True)
    parser.add_argument("--trim-search", required=True)
    parser.add_argument("--trim-step", required=True)
    parser.add_argument("--dac-samples", type=int, default=10)
    parser.add_argument("--rep-samples", type=int, default=10)
    parser.add_argument("--cmp-samples", type=int, default=10)
    parser.add_argument("--search-samples", type=int, default=5)
    parser.add_argument("--step-samples", type=int, default=20)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    values = {}
    values.update(dac_spread(args.dac_inl, args.dac_samples))
    values.update(rep_spread(args.rep_match, args.rep_samples))
    values.update(cmp_spread(args.cmp_offset, args.cmp_samples))
    values.update(vref_spread(args.trim_search, args.search_samples))
    values.update(string_spread(args.trim_step, args.step_samples))

    # Write the spreads with the runs that gave them
    command = f"signoff sim signoff/niatrim.toml BENCH --corner {CORNER} --samples N -j 2"
    lines = [
        "# Niatrim mismatch spreads for the model records",
        "# Generated by tools/records_spread.py (make model-spread) from the fixed-seed samples of",
        f"# {command}",
        f"# with dac_inl and N = {args.dac_samples} in {args.dac_inl},",
        f"# rep_match and N = {args.rep_samples} in {args.rep_match},",
        f"# cmp_offset and N = {args.cmp_samples} in {args.cmp_offset},",
        f"# trim_search and N = {args.search_samples} in {args.trim_search},",
        f"# trim_step and N = {args.step_samples} in {args.trim_step}.",
        "# Ratios, deviations and sigmas are fractions, voltages in V, INL and DNL in LSB,",
        "# and the trim steps as trim_step prints them.",
    ]
    for name, value in values.items():
        if isinstance(value, int) or name.endswith(("_samples", "_degrees")):
            lines.append(f"{name} = {int(value)}")
        else:
            lines.append(f"{name} = {value:.6g}")
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"records_spread: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
