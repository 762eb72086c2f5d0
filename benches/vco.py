#!/usr/bin/env python3
"""VCO testbench: tuning range, band overlap, gain, amplitude and power at one corner."""

import csv
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuslo import spice, vco, wave  # noqa: E402

MARGIN = 0.4
KVCO_SPAN = 0.05
TOLERANCE_GHZ = 0.001
WORKERS = 4


def run_all(jobs, header, netlist, vdd, folder):
    def one(job):
        band, vctrl, name = job
        return vco.simulate(header, netlist, band, vctrl, vdd, folder, name=name)

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, jobs))


def main():
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()
    vdd = spice.supply()
    low, mid, high = MARGIN, vdd / 2, vdd - MARGIN

    # every band at both ends and the middle of the control range
    jobs = [(band, v, None) for band in range(16) for v in (low, mid, high)]
    results = run_all(jobs, header, netlist, vdd, folder)
    curves = {band: [] for band in range(16)}
    for result in results:
        curves[result["band"]].append((result["vctrl"], result["frequency_ghz"]))

    ranges = {band: (min(f for _, f in curve), max(f for _, f in curve)) for band, curve in curves.items()}
    overlaps = vco.band_overlaps(ranges)
    figures = {
        "range_low_ghz": min(r[0] for r in ranges.values()),
        "range_high_ghz": max(r[1] for r in ranges.values()),
        "band_overlap_mhz": min(overlaps.values()),
    }

    # lock point: one secant step from the interpolated control voltage
    band = vco.lock_band(curves, vco.TARGET_GHZ, mid)
    if band is None:
        raise wave.WaveformError(f"no band reaches {vco.TARGET_GHZ} GHz between {low} and {high} V")
    guess = vco.control_at(curves[band], vco.TARGET_GHZ)
    point = vco.simulate(header, netlist, band, guess, vdd, folder, name="lock_guess")
    results.append(point)
    if abs(point["frequency_ghz"] - vco.TARGET_GHZ) > TOLERANCE_GHZ:
        curves[band].append((guess, point["frequency_ghz"]))
        guess = vco.control_at(curves[band], vco.TARGET_GHZ)
        point = vco.simulate(header, netlist, band, guess, vdd, folder, name="lock")
        results.append(point)

    below, above = max(low, guess - KVCO_SPAN), min(high, guess + KVCO_SPAN)
    slope_runs = run_all([(band, below, "kvco_below"), (band, above, "kvco_above")], header, netlist, vdd, folder)
    results.extend(slope_runs)
    figures["kvco_mhz_per_v"] = 1e3 * (slope_runs[1]["frequency_ghz"] - slope_runs[0]["frequency_ghz"]) / (above - below)
    figures["amplitude_v"] = point["amplitude_v"]
    figures["tail_ma"] = point["tail_ma"]
    figures["core_power_mw"] = point["core_power_mw"]

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_ghz", "amplitude_v", "tail_ma", "core_power_mw"])
        for result in sorted(results, key=lambda r: (r["band"], r["vctrl"])):
            writer.writerow([result["band"], f"{result['vctrl']:.4f}", f"{result['frequency_ghz']:.6f}",
                             f"{result['amplitude_v']:.4f}", f"{result['tail_ma']:.4f}", f"{result['core_power_mw']:.4f}"])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"cpu_s = {cpu:.1f}")
    print(f"vco bench: band {band} locks at {guess:.4f} V, {len(results)} runs, {cpu:.0f} s of ngspice CPU, "
          f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, wave.WaveformError, KeyError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
