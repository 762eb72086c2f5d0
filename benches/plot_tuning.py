#!/usr/bin/env python3
"""Plot the VCO tuning curves from the tuning.csv of the vco bench's full sweep (make vco-sweep)."""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuslo.vco import SWEEP_POINTS  # noqa: E402


def read_curves(path):
    curves = defaultdict(list)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vctrl_v"]), float(row["frequency_ghz"])))
    if not curves:
        raise ValueError(f"{path} holds no tuning points")
    short = sorted(band for band, points in curves.items() if len({vctrl for vctrl, _ in points}) < SWEEP_POINTS)
    if short:
        raise ValueError(f"{path}: bands {short} hold fewer than {SWEEP_POINTS} control points, "
                         "so this is not the full sweep (make vco-sweep)")
    return {band: sorted(points) for band, points in sorted(curves.items())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", type=Path, help="tuning.csv from the full sweep's run folder")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--run", default="vco bench", help="name of the run that wrote the CSV, for the title")
    parser.add_argument("--output", type=Path, default=Path("doc/tuning_curves.png"))
    args = parser.parse_args()

    curves = read_curves(args.csv)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    colours = plt.cm.viridis([band / 15 for band in curves])
    for colour, (band, points) in zip(colours, curves.items()):
        voltages, frequencies = zip(*points)
        axes.plot(voltages, frequencies, marker="o", markersize=3, color=colour, label=f"{band}")

    # the band the specification must cover at every corner
    axes.axhspan(3.90, 4.10, color="grey", alpha=0.15, lw=0)
    axes.axhline(4.0, color="grey", lw=0.8, ls="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"VCO tuning by band code, VCO core extracted\n{args.run} at the {args.corner} corner", fontsize=10)
    axes.legend(title="band", ncol=2, fontsize=7, title_fontsize=8, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_tuning failed: {error}", file=sys.stderr)
        sys.exit(1)
