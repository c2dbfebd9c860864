#!/usr/bin/env python3
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_comment(path):
    with open(path) as handle:
        first = handle.readline()
    return first[1:].strip() if first.startswith("#") else ""


def plot_tuning(csv_path, png_path):
    curves = {}
    with open(csv_path) as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["f_ghz"])))
    if len(curves) != 16:
        raise SystemExit(f"{csv_path}: expected 16 bands, found {len(curves)}")
    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=90)
    for band, points in sorted(curves.items()):
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", linewidth=1, label=str(band))
    axes.axhspan(0.6, 1.2, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(read_comment(csv_path)[:90], fontsize=7)
    axes.legend(fontsize=5, ncol=2, title="band", title_fontsize=6, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png_path)


def main(argv):
    if len(argv) == 4 and argv[1] == "tuning":
        plot_tuning(argv[2], argv[3])
    else:
        raise SystemExit("usage: plots.py tuning CSV PNG")


if __name__ == "__main__":
    main(sys.argv)
