#!/usr/bin/env python3
"""Datasheet plots"""

# Runs made, each from the corner headers that signoff writes, at seed 1:
#   signoff sim ref_tc at tt_1v80_27C, ss_1v62_0C and ff_1v98_70C (headers, cells, TC code)
#   vref_tc_*.sp: analog top operating points, TC codes 0 to 7, 0 to 70 C, tt_1v80_27C
#   fs_trim_*.sp: analog top operating points, trim codes 0 to 63 at 27 C, each corner
#   signoff sim dac_inl at tt_1v80_27C, nominal and mismatch samples 1 and 2
#   signoff sim trim_search at tt_1v80_27C and 27 C, then a copy of its deck that writes waveforms
import argparse
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
from meas.boxtc import box_tc_ppm  # noqa: E402
from meas.inl import endpoint_inl, read_currents, worst  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CONFIG = "signoff/niatrim.toml"
TYPICAL = "tt_1v80_27C"
CORNERS = ["tt_1v80_27C", "ss_1v62_0C", "ff_1v98_70C"]
TEMPS = sorted(set(range(0, 71, 5)) | {27})
DAC_SAMPLES = 2
WAVES = ["v(xtop.xcore.vref)", "v(rep)", "v(vtrimref)", "v(rep_en)", "v(done)", "i(vload)", "v(vdd)",
         "v(t5)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]
START = time.monotonic()


def say(text):
    print(f"[{time.monotonic() - START:6.1f} s] {text}", flush=True)


def signoff(out, bench, *options):
    command = ["signoff", "sim", "-j", "1", "--out", str(out), CONFIG, bench, *options]
    say("starting " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"signoff sim {bench} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    for line in result.stdout.splitlines():
        if line.startswith(bench + " "):
            say(line)
    return out / "spec" / bench


def corner_env(folder, run_folder):
    header = run_folder / "header.spice"
    match = re.search(r"^\.param vdd=(\S+)", header.read_text(), re.MULTILINE)
    if not match:
        sys.exit(f"no supply in {header}")
    folder.mkdir(parents=True, exist_ok=True)
    return {"dir": str(folder), "header": str(header), "netlist": str(run_folder / "cells.spice"),
            "vdd": match.group(1)}


def printed(path, name):
    match = re.search(rf"^{name} = (\S+)", path.read_text(), re.MULTILINE)
    if not match:
        sys.exit(f"{name} not printed in {path}")
    return float(match.group(1))


def source_note(figure, text):
    figure.text(0.01, 0.005, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=100)
    plt.close(figure)
    say(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


# reference and trim sweeps
def reference_runs(work):
    runs = signoff(work / "signoff_ref_tc", "ref_tc")
    headers = {corner: runs / corner for corner in CORNERS}
    tc_codes = {corner: int(printed(headers[corner] / "command.log", "tc_code")) for corner in CORNERS}
    say("TC codes picked by ref_tc: " + ", ".join(f"{corner} {tc_codes[corner]}" for corner in CORNERS))

    # sweep TC codes at tt, two decks
    env = corner_env(work / "decks", headers[TYPICAL])
    level = float(env["vdd"])
    vref = {}
    for half in (0, 1):
        codes = range(4 * half, 4 * half + 4)
        control = []
        for code in codes:
            control.append(spice.set_code("tc", str(code), 3, level))
            for temp in TEMPS:
                control += [f"option temp = {temp}", "op",
                            spice.echo(f"vref_{code}_{temp}", "v(xtop.xcore.vref)"),
                            spice.echo(f"iout_{code}_{temp}", "-i(vload)")]
        values = spice.run(env, f"vref_tc_{half}", spice.top(spice.field_pins(0)), "\n".join(control))
        for code in codes:
            for temp in TEMPS:
                spice.live(values, f"_{code}_{temp}")
            vref[code] = [values[f"vref_{code}_{temp}"] for temp in TEMPS]
    say("vref sweep done")

    # sweep trim codes at 27 C, one deck a corner
    full_scale = {}
    for corner in CORNERS:
        env = corner_env(work / "decks", headers[corner])
        level = float(env["vdd"])
        control = ["option temp = 27"]
        for code in range(64):
            control += [spice.set_code("t", str(code), 6, level), "op",
                        spice.echo(f"vref_{code}", "v(xtop.xcore.vref)"),
                        spice.echo(f"iout_{code}", "-i(vload)")]
        values = spice.run(env, f"fs_trim_{corner}", spice.top(spice.field_pins(tc_codes[corner], 0)),
                           "\n".join(control))
        for code in range(64):
            spice.live(values, f"_{code}")
        full_scale[corner] = [values[f"iout_{code}"] * 1e6 for code in range(64)]
        say(f"trim sweep done at {corner}")
    return tc_codes, vref, full_scale


def dac_runs(work):
    nominal = signoff(work / "signoff_dac_nominal", "dac_inl", "--corner", TYPICAL, "--samples", "0")
    samples = signoff(work / "signoff_dac_samples", "dac_inl", "--corner", TYPICAL,
                      "--samples", str(DAC_SAMPLES))
    currents = {"nominal": read_currents(nominal / TYPICAL / "dac_currents.txt")}
    for sample in range(1, DAC_SAMPLES + 1):
        path = samples / f"{TYPICAL}_sample_{sample}" / "dac_currents.txt"
        currents[f"sample {sample}"] = read_currents(path)
    return currents


# trim search waveforms
def search_run(work):
    runs = signoff(work / "signoff_trim_search", "trim_search", "--corner", TYPICAL,
                   "--at", "temp=27", "--samples", "0")
    folders = sorted(runs.glob(f"{TYPICAL}_temp_27*"))
    if len(folders) != 1:
        sys.exit(f"expected one 27 C search run in {runs}, found {len(folders)}")
    folder = folders[0]
    figures = {"trim_code": printed(folder / "run.log", "trim_code"),
               "fs_ua": printed(folder / "run.log", "fs_ua")}

    # copy the deck and write the waveforms after the transient
    copy = work / "search_waves"
    copy.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / "cells.spice", copy / "cells.spice")
    shutil.copy(runs.parent.parent / "spice" / ".spiceinit", copy / ".spiceinit")
    lines = []
    for line in (folder / "run.sp").read_text().splitlines():
        if line.startswith("save "):
            line += "".join(" " + wave for wave in WAVES if wave not in line.split())
        lines.append(line)
        if line.startswith("tran "):
            lines += ["set wr_singlescale", "set wr_vecnames", "wrdata search_waves.txt " + " ".join(WAVES)]
    if not any(line.startswith("wrdata") for line in lines):
        sys.exit(f"no tran line in {folder / 'run.sp'}")
    (copy / "search_waves.sp").write_text("\n".join(lines) + "\n")
    say("running search_waves.sp")
    result = subprocess.run(["ngspice", "-b", "search_waves.sp"], cwd=copy, capture_output=True,
                            text=True, timeout=1800)
    (copy / "search_waves.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"search_waves.sp: ngspice exited with {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            sys.exit(f"search_waves.sp: ngspice reported: {line.strip()}")
    figures["copy_fs_ua"] = printed(copy / "search_waves.log", "fs_ua")
    figures["copy_trim_code"] = printed(copy / "search_waves.log", "trim_code")

    # read the columns by name
    with open(copy / "search_waves.txt") as handle:
        names = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    say(f"read {len(rows)} time points of the search")
    return figures, columns


# plots
def plot_vref(out, vref, tc_code):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    colours = plt.get_cmap("viridis")
    for code in range(8):
        picked = code == tc_code
        millivolts = [value * 1e3 for value in vref[code]]
        axes.plot(TEMPS, millivolts, color=colours(0.85 * code / 7), linewidth=2.2 if picked else 1.1)
        axes.text(71, millivolts[-1], f"tc = {code}" + (", picked" if picked else ""), fontsize=7,
                  va="center", color="0.2")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("Vref (mV)")
    axes.set_xlim(0, 70)
    axes.grid(alpha=0.3)
    source_note(figure, f"Extracted vref_core, schematic elsewhere, analog top with field pins, {TYPICAL}, "
                        "operating points (vref_tc_0/1.sp)")
    figure.tight_layout(rect=(0, 0.03, 0.9, 1))
    save(figure, out / "vref_tc.png")


def plot_trim(out, full_scale, tc_codes):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.axhspan(96, 104, color="tab:green", alpha=0.15, label="96 to 104 uA")
    for corner, colour in zip(CORNERS, ["tab:blue", "tab:red", "tab:orange"]):
        axes.plot(range(64), full_scale[corner], color=colour, marker=".", markersize=3, linewidth=1,
                  label=f"{corner}, tc = {tc_codes[corner]}")
    axes.set_xlabel("trim code t")
    axes.set_ylabel("full-scale current, code 63 (uA)")
    axes.set_xlim(0, 63)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    source_note(figure, "Extracted vref_core, schematic elsewhere, analog top with field pins, 27 C, "
                        "operating points (fs_trim_*.sp)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "fs_trim.png")


def plot_dac(out, currents):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.8), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    codes = range(64)
    upper.plot(codes, [value * 1e6 for value in currents["nominal"]], marker=".", markersize=3,
               linewidth=1, color="tab:blue")
    upper.set_ylabel("iout (uA)")
    upper.grid(alpha=0.3)
    for (name, values), colour in zip(currents.items(), ["tab:blue", "tab:red", "tab:orange"]):
        lower.plot(codes, endpoint_inl(values), marker=".", markersize=3, linewidth=1, color=colour,
                   label=name)
    lower.set_xlabel("DAC code")
    lower.set_ylabel("endpoint INL (LSB)")
    lower.set_xlim(0, 63)
    lower.grid(alpha=0.3)
    lower.legend(fontsize=7, ncol=3, loc="best")
    source_note(figure, f"Schematic, pmirror and dac, {TYPICAL}, signoff sim dac_inl")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "dac_transfer.png")


def trim_code(columns):
    half = [value / 2 for value in columns["v(vdd)"]]
    code = [0] * len(half)
    for bit in range(6):
        for index, value in enumerate(columns[f"v(t{bit})"]):
            code[index] += (value > half[index]) << bit
    return code


def plot_search(out, columns):
    time_us = [value * 1e6 for value in columns["time"]]
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 5.6), sharex=True)
    upper.plot(time_us, columns["v(rep)"], linewidth=1, color="tab:blue", label="V(rep)")
    upper.plot(time_us, columns["v(vtrimref)"], linewidth=1, color="tab:red", linestyle="--",
               label="vtrimref")
    upper.set_ylabel("voltage (V)")
    upper.legend(fontsize=7, loc="upper left")
    middle.step(time_us, trim_code(columns), where="post", linewidth=1, color="tab:purple")
    middle.set_ylabel("trim code t")
    middle.set_ylim(-2, 65)
    lower.plot(time_us, [-value * 1e6 for value in columns["i(vload)"]], linewidth=1, color="tab:green")
    lower.set_ylabel("iout (uA)")
    lower.set_xlabel("time (us)")
    lower.set_xlim(0, time_us[-1])
    for axes in (upper, middle, lower):
        axes.grid(alpha=0.3)
    source_note(figure, f"Extracted vref_core, schematic elsewhere, d_cosim logic, {TYPICAL}, 27 C "
                        "(search_waves.sp)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out / "trim_search.png")


def main():
    parser = argparse.ArgumentParser(description="Simulate and plot the datasheet curves.")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"), help="folder for the PNG files")
    parser.add_argument("--work", default=str(ROOT / "build" / "datasheet"), help="folder for the runs")
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out).resolve()
    work = pathlib.Path(arguments.work).resolve()
    out.mkdir(parents=True, exist_ok=True)
    work.mkdir(parents=True, exist_ok=True)

    if not (ROOT / "build" / "cosim" / "sar_trim_cosim.so").exists():
        sys.exit("build/cosim/sar_trim_cosim.so is missing, run make cosim first")

    # run two lanes, one simulator each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        search = pool.submit(lambda: (search_run(work), dac_runs(work)))
        reference = pool.submit(reference_runs, work)

        # report a failed lane at once
        # A running lane cannot be stopped from here, so the script exits after the other ends.
        for lane in concurrent.futures.as_completed([search, reference]):
            if lane.exception() is not None:
                say(f"a lane failed, waiting for the other: {lane.exception()}")
        tc_codes, vref, full_scale = reference.result()
        (search_figures, columns), currents = search.result()

    # plot
    plot_vref(out, vref, tc_codes[TYPICAL])
    plot_trim(out, full_scale, tc_codes)
    plot_dac(out, currents)
    plot_search(out, columns)

    # summarise the figures read off the plots
    index = TEMPS.index(27)
    for code in range(8):
        say(f"Vref at tt, tc {code}: {vref[code][index] * 1e3:.2f} mV at 27 C, "
            f"box TC {box_tc_ppm(TEMPS, vref[code]):.1f} ppm/C")
    for corner in CORNERS:
        say(f"full scale at {corner}: t = 0 {full_scale[corner][0]:.2f} uA, "
            f"t = 63 {full_scale[corner][63]:.2f} uA")
    for name, values in currents.items():
        inl = endpoint_inl(values)
        peak = worst(inl)
        say(f"DAC {name}: full scale {values[63] * 1e6:.2f} uA, worst INL {peak:+.3f} LSB "
            f"at code {inl.index(peak)}")
    say(f"search: signoff trim_code {search_figures['trim_code']:.0f}, fs_ua {search_figures['fs_ua']:.3f}; "
        f"waveform copy trim_code {search_figures['copy_trim_code']:.0f}, "
        f"fs_ua {search_figures['copy_fs_ua']:.3f}")
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
