#!/usr/bin/env python3
"""Histograms of the model records"""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6.4, 3.2)
DPI = 100


def read_columns(path, names):
    columns = {name: [] for name in names}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            for name in names:
                columns[name].append(float(row[name]))
    if not columns[names[0]]:
        raise ValueError(f"{path} holds no rows")
    return columns


def plot_inl(data, image):
    columns = read_columns(data, ["inl_lsb", "dnl_lsb"])
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    top = max(0.75, max(columns["inl_lsb"] + columns["dnl_lsb"]) * 1.05)
    count = round(top / 0.005)
    bins = [top * index / count for index in range(count + 1)]
    axes.hist(columns["inl_lsb"], bins=bins, histtype="step", linewidth=1.4, label="worst |INL|")
    axes.hist(columns["dnl_lsb"], bins=bins, histtype="step", linewidth=1.4, label="worst |DNL|")
    axes.axvline(0.7, color="black", linestyle="--", linewidth=1, label="limit 0.7 LSB")
    axes.set_xlabel("worst error of a draw (LSB)")
    axes.set_ylabel("draws")
    axes.set_title(f"DAC mismatch on the model, {len(columns['inl_lsb'])} draws", fontsize=10)
    axes.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(image)


def plot_yield(data, image):
    columns = read_columns(data, ["fs_ua", "field_ua"])
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    values = columns["fs_ua"] + columns["field_ua"]
    low = min(95.5, min(values) - 0.2)
    high = max(104.5, max(values) + 0.2)
    bins = [low + (high - low) * index / 120 for index in range(121)]
    axes.hist(columns["fs_ua"], bins=bins, histtype="step", linewidth=1.4,
              label="27 C, 1.80 V")
    axes.hist(columns["field_ua"], bins=bins, histtype="step", linewidth=1.4,
              label="0 to 70 C, 1.62 to 1.98 V")
    for limit in (96, 104):
        axes.axvline(limit, color="black", linestyle="--", linewidth=1)
    axes.set_xlabel("full scale after trim (uA)")
    axes.set_ylabel("parts")
    axes.set_title(f"Trimmed full scale on the model, {len(columns['fs_ua'])} parts", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image)


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("inl", "yield"):
        sys.exit("usage: records_plot.py inl|yield DATA.csv IMAGE.png")
    kind, data, image = sys.argv[1:]
    print(f"records_plot: {kind} histogram from {data}", flush=True)
    try:
        (plot_inl if kind == "inl" else plot_yield)(data, image)
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"records_plot: {error}")
    print(f"records_plot: wrote {image}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
