#!/usr/bin/env python3
"""Lock transient plot (vctrl, C1 and PFD phase error) from a loop bench run folder."""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuslo import loop, wave  # noqa: E402


def main():
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/lock_transient.png")
    corner = folder.name
    vdd = float(sys.argv[3]) if len(sys.argv) > 3 else 1.8
    table = wave.read_table(folder / "loop.dat", expect=loop.PROBES)
    reference, errors = loop.phase_errors(table, vdd)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    time_us = table["time"] * 1e6
    top.plot(time_us, table["v(xpll.vctrl)"], label="vctrl", linewidth=0.6)
    top.plot(time_us, table["v(xpll.vc1)"], label="C1", linewidth=1.2)
    top.set_ylabel("V")
    top.legend(loc="upper right")
    top.grid(alpha=0.3)
    bottom.plot(reference * 1e6, errors * 1e12, ".-", markersize=2, linewidth=0.6, label="transistors")
    comparison = folder / "model_comparison.csv"
    if comparison.is_file():
        # The models answer the step about their own equilibrium, so they are drawn about the transistors' settled error.
        models = np.genfromtxt(comparison, delimiter=",", names=True)
        settled = np.mean(models["transistor_error_s"][-loop.FINAL_CYCLES:])
        for column, label in (("model_error_s", "time-domain model"), ("linear_error_s", "linear model")):
            bottom.plot(models["reference_s"] * 1e6, (models[column] + settled) * 1e12, linewidth=0.8, label=label)
        bottom.legend(loc="upper right", fontsize=7)
    bottom.set_ylabel("PFD error, ps (fb late > 0)")
    bottom.set_xlabel("time, us")
    bottom.grid(alpha=0.3)
    inset = bottom.inset_axes([0.55, 0.15, 0.42, 0.45])
    tail = reference > reference[-loop.LOCK_CYCLES - 1]
    inset.plot(reference[tail] * 1e6, errors[tail] * 1e12, ".-", markersize=2, linewidth=0.6)
    inset.set_title(f"last {loop.LOCK_CYCLES} cycles, ps", fontsize=8)
    inset.tick_params(labelsize=7)
    figure.suptitle(f"Kuslo lock transient: loop bench, {corner} corner, transistor loop with the VCO core extracted")
    figure.tight_layout()
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    main()
