#!/usr/bin/env python3
"""Start-up settling against the DC solution."""
import argparse
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from meas.settle import settle_time  # noqa: E402

TOLERANCE = 0.01


def expectation(log, name):
    """A value that the deck printed from its DC solution."""
    matches = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if len(matches) != 1:
        sys.exit(f"startup: expected one '{name}' line in run.log, found {len(matches)}")
    return float(matches[0])


def waveform(path):
    """Time, vref and iout columns of the deck's wrdata file."""
    if not path.exists():
        sys.exit(f"startup: {path.name} is missing")
    times, vrefs, currents = [], [], []
    lines = path.read_text().splitlines()
    if not lines or "v(xtop.xcore.vref)" not in lines[0]:
        sys.exit(f"startup: {path.name} has no header line")
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            time, vref, current = (float(field) for field in fields)
        except ValueError:
            sys.exit(f"startup: unparsed line {number} of {path.name}: {line.strip()}")
        times.append(time)
        vrefs.append(vref)
        currents.append(current)
    return times, vrefs, currents


def main():
    parser = argparse.ArgumentParser(description="Start-up settling against the DC solution.")
    parser.add_argument("--start", metavar="NAME",
                        help="count from the time in us that the deck printed as NAME")
    parser.add_argument("--vref", metavar="NAME", default="vref_dc_v",
                        help="expected vref, as the deck printed it")
    parser.add_argument("--iout", metavar="NAME", default="iout_dc_ua",
                        help="expected iout in uA, as the deck printed it")
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text()
    vref_dc = expectation(log, arguments.vref)
    iout_dc = expectation(log, arguments.iout)
    start = expectation(log, arguments.start) * 1e-6 if arguments.start else 0.0

    # Untrimmed, the full scale lies within 0.7 to 1.4 of 100 uA, so that is the live window.
    print("checking the expected values are live", flush=True)
    if not (0.05 < vref_dc < 0.35 and 70 < iout_dc < 140):
        sys.exit(f"startup: dead expectation, vref {vref_dc} V, iout {iout_dc} uA")

    print("measuring settling to 1 %", flush=True)
    times, vrefs, currents = waveform(folder / "startup_wave.txt")

    # keep the record from the start time on
    if not times[0] <= start < times[-1]:
        sys.exit(f"startup: start {start * 1e6:.3f} us lies outside the record")
    kept = [index for index, time in enumerate(times) if time >= start]
    times = [times[index] - start for index in kept]
    vrefs = [vrefs[index] for index in kept]
    currents = [currents[index] for index in kept]
    try:
        vref_settle = settle_time(times, vrefs, vref_dc, TOLERANCE)
        iout_settle = settle_time(times, currents, iout_dc, TOLERANCE)
    except ValueError as error:
        sys.exit(f"startup: no settle time, {error}")
    print(f"vref_settle_us = {vref_settle * 1e6:.3f}")
    print(f"iout_settle_us = {iout_settle * 1e6:.3f}")
    print(f"settle_us = {max(vref_settle, iout_settle) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
