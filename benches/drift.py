#!/usr/bin/env python3
"""Drift testbench: calibrate at one end of the temperature range, lock at the other, both ways."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuslo import children_cpu_seconds, drift, loop, spice, vco, wave, workers  # noqa: E402
from pll import band_offset_ghz  # noqa: E402

TEMPERATURES = (-40, 110)
TARGET_GHZ = 4.0
# The corner's lock band at its own temperature, where the band search starts.
START_BANDS = {"typ": 6, "slow": 3, "fast": 10}
START_BAND = 6
TOLERANCE_GHZ = 0.001
LOCK_STEPS = 5
# lock searches stay inside the span that the VCO runs model well
LIMIT = 0.1
# Read after 8 ns, as the vco bench's tuning sweep is, within 0.3 MHz of a reading after 12 ns.
SETTLE = 8e-9


# The runs take the loop's gear at 2.5 ps. Cold, the cosh overflow still stops some of them, and a
# tighter level moves the frequency by up to 2.5 MHz, so every run of a corner is kept at one level:
# when a run needs a tighter one, the runs made so far are made again there.
class Runs:
    """VCO runs at one corner's process and supply, at any temperature, all at one tolerance level."""

    def __init__(self, header, netlist, vdd, folder):
        self.netlist, self.vdd, self.folder = netlist, vdd, Path(folder)
        self.headers = {}
        text = Path(header).read_text()
        for temp in TEMPERATURES:
            # the last .temp of a deck is the one ngspice takes
            path = self.folder / f"header_{self.label(temp)}.spice"
            path.write_text(f"{text}\n.temp {temp:g}\n")
            self.headers[temp] = str(path)
        self.done = {}
        self.level = 0
        self.repeated = 0

    @staticmethod
    def label(temp):
        return f"m{-temp:g}" if temp < 0 else f"p{temp:g}"

    def _simulate(self, points):
        def one(point):
            temp, band, vctrl = point
            name = f"t{self.label(temp)}_b{band:02d}_v{round(vctrl * 1e4):05d}_l{self.level}"
            return vco.simulate(self.headers[temp], self.netlist, band, vctrl, self.vdd, self.folder, name=name,
                                step=loop.STEP, method=loop.METHOD, settle=SETTLE, level=self.level)

        with ThreadPoolExecutor(workers()) as pool:
            return dict(zip(points, pool.map(one, points)))

    def run(self, points):
        """Results of (temp, band, vctrl) points, reusing any already run at the present level."""
        for _ in vco.LEVELS:
            fresh = [point for point in dict.fromkeys(points) if point not in self.done]
            self.done.update(self._simulate(fresh))
            reached = max(result["retries"] for result in self.done.values())
            if reached == self.level:
                return [self.done[point] for point in points]
            self.level = reached
            behind = [point for point, result in self.done.items() if result["retries"] < reached]
            self.repeated += len(behind)
            self.done.update(self._simulate(behind))
        raise spice.SimulationError(f"the runs found no common tolerance level (last {self.level})")


def calibrate(runs, temp, start):
    """The band kept at vmid at temp, its frequency there in GHz and its band step."""
    vmid = runs.vdd / 2
    scan = {}
    for _ in drift.BANDS:
        band = drift.next_band(scan, TARGET_GHZ, start)
        if band is None:
            kept = drift.kept_band(scan, TARGET_GHZ)
            return kept, scan[kept], drift.band_step(scan, kept)
        scan[band] = runs.run([(temp, band, vmid)])[0]["frequency_ghz"]
    raise wave.WaveformError(f"the band search at {temp} C did not settle")


def lock_points(runs, temp, band, goals):
    """vctrl at which band reaches each goal frequency at temp, and whether it got there inside the limits."""
    low, high = LIMIT, runs.vdd - LIMIT
    curve = [(runs.vdd / 2, runs.run([(temp, band, runs.vdd / 2)])[0]["frequency_ghz"])]
    for _ in range(LOCK_STEPS):
        open_goals = [goal for goal in goals.values()
                      if min(abs(f - goal) for _, f in curve) > TOLERANCE_GHZ]
        guesses = []
        for goal in open_goals:
            guess = round(drift.next_control(curve, goal, low, high), 4)
            if all(abs(guess - v) > 1e-4 for v, _ in curve):
                guesses.append(guess)
        if not guesses:
            break
        for result in runs.run([(temp, band, v) for v in dict.fromkeys(guesses)]):
            curve.append((result["vctrl"], result["frequency_ghz"]))
    else:
        raise wave.WaveformError(f"band {band} at {temp} C did not reach its goals in {LOCK_STEPS} steps")
    return {label: drift.lock_point(curve, goal, low, high, TOLERANCE_GHZ) for label, goal in goals.items()}, curve


def measure(runs, start):
    """The drift figures and notes, both ways, from runs at their present level."""
    vdd = runs.vdd
    figures, notes, rooms = {}, [], []
    for calibrated, running in (TEMPERATURES, TEMPERATURES[::-1]):
        band, frequency, step = calibrate(runs, calibrated, start)
        offset = band_offset_ghz(step)
        goals = drift.targets(frequency, offset)
        found, curve = lock_points(runs, running, band, goals)
        shift = dict(curve)[vdd / 2] - frequency
        side = "hot" if running > calibrated else "cold"
        for label, (vctrl, reached) in found.items():
            rooms.append(drift.room(vctrl, vdd))
            figures[f"lock_{side}_{label}_v"] = vctrl
            if not reached:
                notes.append(f"band {band} at {running} C does not reach {goals[label]:.4f} GHz within "
                             f"{LIMIT} V to vdd - {LIMIT} V, so the room at {vctrl:.2f} V is an upper bound")
        figures[f"drift_room_{side}_v"] = min(drift.room(vctrl, vdd) for vctrl, _ in found.values())
        figures[f"drift_{side}_mhz"] = 1e3 * shift
        notes.append(f"calibrated at {calibrated} C: band {band} at {frequency:.4f} GHz at vmid, band step "
                     f"{step * 1e3:.1f} MHz, offset {offset * 1e3:.1f} MHz; at {running} C it runs "
                     f"{shift * 1e3:+.1f} MHz at vmid and locks at {found['fast'][0]:.4f} V (left fast) and "
                     f"{found['slow'][0]:.4f} V (left slow)")
    figures["drift_room_v"] = min(rooms)
    return figures, notes


def main():
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()
    vdd = spice.supply()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    runs = Runs(header, netlist, vdd, folder)
    start = START_BANDS.get(corner, START_BAND)

    # A level raised part way makes the earlier decisions stale, so the figures are taken again
    # until a pass ends at the level it started at. Points already run at that level are reused.
    for _ in vco.LEVELS:
        level = runs.level
        figures, notes = measure(runs, start)
        if runs.level == level:
            break
    else:
        raise spice.SimulationError("the drift runs did not settle on one tolerance level")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cpu = children_cpu_seconds()
    print(f"cpu_s = {cpu:.1f}")
    for note in notes:
        print(f"drift bench: {note}", file=sys.stderr)
    print(f"drift bench: {len(runs.done)} VCO points at tolerance level {runs.level} ({runs.repeated} runs made again "
          f"at a tighter level), "
          f"{cpu:.0f} s of ngspice "
          f"CPU, window {drift.window(vdd)[0]:.3f} to {drift.window(vdd)[1]:.3f} V, corner {corner or 'unnamed'}",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, wave.WaveformError, drift.DriftError, KeyError, ValueError) as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
