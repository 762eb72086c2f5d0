#!/usr/bin/env python3
"""Plot the locked loop's phase noise by source from the phase_noise_by_source.csv of a model bench run."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "vco": "VCO",
    "pump_bias": "pump and bias",
    "filter_resistor": "filter resistor",
    "pfd_divider_reference": "PFD, divider and reference",
    "total": "total",
}


def read_sources(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    missing = [name for name in ["frequency_hz", *LABELS] if name not in rows[0]]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [float(row[name]) for row in rows] for name in ["frequency_hz", *LABELS]}
    if not all(math.isfinite(value) for values in columns.values() for value in values):
        raise ValueError(f"{path} holds a value that is not finite")
    return columns


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", type=Path, help="phase_noise_by_source.csv from the model bench's noise folder")
    parser.add_argument("--run", default="model bench at the slow corner", help="the run named in the title")
    parser.add_argument("--output", type=Path, default=Path("doc/phase_noise.png"))
    args = parser.parse_args()

    columns = read_sources(args.csv)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    frequency = columns["frequency_hz"]
    for name, label in LABELS.items():
        style = {"color": "black", "lw": 2.0} if name == "total" else {"lw": 1.2}
        axes.semilogx(frequency, columns[name], label=label, **style)

    # integration band of the jitter row
    axes.axvspan(10e3, 62.5e6, color="grey", alpha=0.12, lw=0, label="jitter band")
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Locked-loop phase noise by source, {args.run}\n"
                   "estimate from .noise and the VCO's impulse sensitivity", fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_noise failed: {error}", file=sys.stderr)
        sys.exit(1)
