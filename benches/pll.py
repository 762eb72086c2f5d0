#!/usr/bin/env python3
"""Kuslo loop bench: the whole PLL on transistors at one corner."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kuslo import loop, spice, vco, wave  # noqa: E402

TARGET_GHZ = 4.0
STOP = 1.2e-6
START_OFFSET = -1e-9
SECANT_STEPS = 6
TOLERANCE_GHZ = 0.5e-3
WORKERS = 4


def run_vco(header, netlist, band, vctrl, vdd, folder, name=None):
    """One VCO run at the loop's own step and integration method."""
    return vco.simulate(header, netlist, band, vctrl, vdd, folder, name=name, step=loop.STEP, method=loop.METHOD)


def scan_bands(header, netlist, vdd, folder):
    """Each band's frequency at vmid, as the band search would count it."""
    vmid = vdd / 2
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = pool.map(lambda band: run_vco(header, netlist, band, vmid, vdd, folder), range(16))
        return {run["band"]: run for run in runs}


def kept_band(scan):
    """The band nearest 4 GHz at vmid, the slower (higher code) one on a tie."""
    return min(scan, key=lambda band: (abs(scan[band]["frequency_ghz"] - TARGET_GHZ), -band))


def lock_voltage(header, netlist, band, vdd, folder, first):
    """vctrl at which the band runs at 4.000 GHz, by secant steps on the two points nearest the target."""
    points = [(first["vctrl"], first["frequency_ghz"])]
    low, high = 0.4, vdd - 0.4
    guess = high if first["frequency_ghz"] < TARGET_GHZ else low
    for step in range(SECANT_STEPS):
        run = run_vco(header, netlist, band, guess, vdd, folder, name=f"lock_b{band:02d}_{step}")
        points.append((guess, run["frequency_ghz"]))
        points.sort(key=lambda point: abs(point[1] - TARGET_GHZ))
        (v0, f0), (v1, f1) = points[:2]
        if abs(f0 - TARGET_GHZ) < TOLERANCE_GHZ:
            return v0, f0
        if f1 == f0:
            raise wave.WaveformError(f"band {band} does not tune between {v0:.3f} and {v1:.3f} V")
        guess = min(max(v0 + (TARGET_GHZ - f0) * (v1 - v0) / (f1 - f0), low), high)
    raise wave.WaveformError(f"band {band} reaches {points[0][1]:.4f} GHz at best within 0.4 V to vdd - 0.4 V")


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop"])
    parser.parse_args()

    header, netlist = spice.header_and_netlist()
    vdd = spice.supply()
    folder = spice.run_folder()
    stop = float(os.environ.get("KUSLO_LOOP_NS", STOP * 1e9)) * 1e-9

    # band and vctrl from the VCO's own short runs
    scan = scan_bands(header, netlist, vdd, folder / "vco")
    band = kept_band(scan)
    vctrl, frequency = lock_voltage(header, netlist, band, vdd, folder / "vco", scan[band])
    print(f"band = {band}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    print(f"vco_start_ghz = {frequency:.5f}")

    # where the first div_clk edge lands from the preset divider state
    probe = folder / "start.dat"
    text = loop.deck(header, netlist, ROOT, band, vctrl, vdd, 100e-9, loop.FIRST_EDGE_RUN, loop.start_state(), probe)
    spice.run(text, folder, "start")
    table = wave.read_table(probe, expect=loop.PROBES)
    wave.require_span(table, loop.FIRST_EDGE_RUN)
    first_edge = loop.edges(table, "v(div_clk)", vdd)
    if first_edge.size == 0:
        raise wave.WaveformError("no div_clk edge in the start run; the VCO or the divider is dead")
    ref_delay = first_edge[0] - START_OFFSET - 0.5 * loop.EDGE
    print(f"first_div_edge_ns = {first_edge[0] * 1e9:.4f}")

    # the closed loop
    output = folder / "loop.dat"
    state = int(os.environ.get("KUSLO_DIVIDER_STATE", loop.DIVIDER_STATE))
    text = loop.deck(header, netlist, ROOT, band, vctrl, vdd, ref_delay, stop, loop.start_state(state), output)
    _, loop_cpu = spice.run(text, folder, "loop")
    table = wave.read_table(output, expect=loop.PROBES)
    wave.require_span(table, stop)
    reference, errors = loop.phase_errors(table, vdd)
    for index, error in enumerate(errors[:3], start=1):
        print(f"first_error_{index}_ps = {error * 1e12:.1f}")
    print(f"loop_cpu_s = {loop_cpu:.1f}")
    print(f"loop_cpu_s_per_us = {loop_cpu / (stop * 1e6):.1f}")

    if stop < STOP:
        print(f"cpu_s = {children_cpu():.1f}")
        return 0

    figures = loop.lock_figures(table, vdd)
    print(f"lock_vctrl_v = {figures['vctrl']:.4f}")
    print(f"power_mw = {figures['power'] * 1e3:.3f}")
    print(f"lock_error_ps = {figures['lock_error'] * 1e12:.2f}")
    high = [name for name, value in figures["flags"].items() if value]
    print(f"lock_flags_high = {len(high)}")
    print(f"cpu_s = {children_cpu():.1f}")
    if high and figures["lock_error"] < 50e-12:
        print(f"error: {', '.join(high)} high over the last {loop.LOCK_CYCLES} cycles of a loop in lock", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.WaveformError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)
