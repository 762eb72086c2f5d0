#!/usr/bin/env python3
"""Kuslo pump bench: the reference spur of the PFD, pump and filter held in lock, with this corner's VCO gain."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kuslo import loop, spice, spur, vco, wave, workers  # noqa: E402

TARGET_GHZ = 4.0
WORKERS = workers()
MARGIN = 0.4
KVCO_SPAN = 0.05
# used only to place the first runs: the band step at vmid is 34 to 50 MHz over the corners,
# and Kvco near the lock point 150 to 210 MHz/V
BAND_STEP_GHZ = 0.042
START_GAIN_GHZ_PER_V = 0.19

# the offsets found at the corners and samples lie between 18 and 60 ps
FIRST_OFFSET = 35e-12
# used only to place the second search run: 460 uA (aC a cycle per ps of offset) at typ
START_PUMP_GAIN = 460e-18 / 1e-12
MIN_FIRST_STEP = 1e-12
SEARCH_STEPS = 5
SEARCH_CYCLES = 2
SEARCH_SKIP = 1
# The secant's error is second order in its two points' distances from the zero, under
# 0.01 ps once a step moves less than 0.3 ps, and the hold checks C1 itself.
SEARCH_TOLERANCE = 0.3e-12
# C1 and C2 of the loop filter at typ (loop bench, about 24.5 pF), to turn C1's drift into the
# charge the pump must add; the hold repeats, so the corners' spread only slows it a little
FILTER_CAPACITANCE = 24.5e-12
# A working pump moves its net charge by 280 to 900 aC a cycle for each picosecond of
# feedback delay over the corners, so less than 50 is a dead or reversed pump.
MIN_PUMP_GAIN = 50e-18 / 1e-12
# 1 uV a cycle left over is about 0.1 ps of offset, a few microvolts of tone at most.
MAX_RESIDUAL_DRIFT = 1e-6
HOLD_STEPS = 3
# The varactors take charge from vctrl for several cycles after the start in lock, as their bias
# nodes follow the pump's pulses on vctrl (52, 28, 19, 14 and 9 aC in the first cycles at typ,
# with the drawn pump), so the tones are read after six. About 12 aC a cycle goes on for
# microseconds, as the tap filters take up the varactor nodes' shift; the hold has the pump make
# it up, as the loop would.
SETTLE_CYCLES = 6
TONE_CYCLES = 3


def run_vco(header, netlist, band, vctrl, vdd, folder, name):
    """One VCO run at the loop bench's step and method, so that band and gain match its lock."""
    return vco.simulate(header, netlist, band, vctrl, vdd, folder, name=name, step=loop.STEP, method=loop.METHOD)


def run_all(jobs):
    """Call each job at once, up to WORKERS at a time, and return their results in order."""
    if not jobs:
        return []
    with ThreadPoolExecutor(max(1, min(WORKERS, len(jobs)))) as pool:
        return list(pool.map(lambda job: job(), jobs))


def search_band(header, netlist, vdd, folder):
    """The band that calibration keeps: the nearer to 4.000 GHz at vmid of the two bands around it.

    Because the bank's frequency falls with the code, calibration's successive
    approximation ends on the slowest band still above the target, and then keeps the
    nearer of that band and its slower neighbour (the slower on a tie). We run band 8 as
    it does, then the adjacent pair that band 8's frequency points to, and move the pair
    one band at a time until it straddles the target, which takes three or four runs.
    """
    vmid = vdd / 2
    runs = {}

    def measure(bands):
        new = [band for band in bands if band not in runs]
        results = run_all([lambda band=band: run_vco(header, netlist, band, vmid, vdd, folder, f"search_b{band:02d}")
                           for band in new])
        runs.update(zip(new, results))

    def above(band):
        return runs[band]["frequency_ghz"] > TARGET_GHZ

    measure([8])
    faster = math.floor(8 + (runs[8]["frequency_ghz"] - TARGET_GHZ) / BAND_STEP_GHZ)
    faster = min(max(faster, 0), 14)
    for _ in range(16):
        measure([faster, faster + 1])
        if not above(faster) and faster > 0:
            faster -= 1
        elif above(faster + 1) and faster < 14:
            faster += 1
        else:
            break

    if above(faster + 1):
        candidates = {15}
    elif not above(faster):
        candidates = {0, 1}
    else:
        candidates = {faster, faster + 1}
    return min(candidates, key=lambda band: (abs(runs[band]["frequency_ghz"] - TARGET_GHZ), -band)), runs


def gain_at_lock(header, netlist, band, first, vdd, folder):
    """Kvco and the 4.000 GHz control voltage from two runs on either side of the expected lock point.

    When the band's own run at vmid (first) lies half a span to one and a half spans from
    the expected lock point, it is one of the two, and a single run is placed as far on the
    other side. Returns the gain in Hz/V, the lock point and the new runs.
    """
    low, high = MARGIN + KVCO_SPAN, vdd - MARGIN - KVCO_SPAN
    guess = first["vctrl"] + (TARGET_GHZ - first["frequency_ghz"]) / START_GAIN_GHZ_PER_V
    guess = min(max(guess, low), high)
    distance = first["vctrl"] - guess
    if 0.5 * KVCO_SPAN <= abs(distance) <= 1.5 * KVCO_SPAN and MARGIN <= guess - distance <= vdd - MARGIN:
        jobs = [(guess - distance, "kvco_mirror")]
    else:
        jobs = [(guess - KVCO_SPAN, "kvco_below"), (guess + KVCO_SPAN, "kvco_above")]
    new = run_all([lambda job=job: run_vco(header, netlist, band, job[0], vdd, folder, job[1]) for job in jobs])
    below, above = sorted(new + [first] if len(new) == 1 else new, key=lambda run: run["vctrl"])
    slope = (above["frequency_ghz"] - below["frequency_ghz"]) / (above["vctrl"] - below["vctrl"])
    if slope == 0:
        raise wave.WaveformError(f"band {band} does not tune around {guess:.3f} V")
    lock = below["vctrl"] + (TARGET_GHZ - below["frequency_ghz"]) / slope
    if not MARGIN <= lock <= vdd - MARGIN:
        raise wave.WaveformError(f"band {band} reaches 4.000 GHz at {lock:.3f} V, outside 0.4 V to vdd - 0.4 V")
    return slope * 1e9, lock, new


def run_pump(header, netlist, band, vctrl, vdd, offset, cycles, folder, name):
    output = folder / f"{name}.dat"
    text = spur.deck(header, netlist, band, vctrl, vdd, offset, cycles, output.name)
    _, cpu = spice.run(text, folder, name)
    table = wave.read_table(output, expect=("time",) + spur.PROBES)
    wave.require_span(table, spur.run_stop(cycles))
    check_clocks(table, vdd, offset, cycles)
    return table, cpu


def check_clocks(table, vdd, offset, cycles):
    """Both PFD inputs must toggle once a cycle, with the feedback at the asked offset."""
    reference = wave.crossings(table["time"], table["v(ref)"], 0.5 * vdd)
    feedback = wave.crossings(table["time"], table["v(fb)"], 0.5 * vdd)
    if reference.size != cycles or feedback.size != cycles:
        raise wave.WaveformError(f"{reference.size} reference and {feedback.size} feedback edges in {cycles} cycles")
    errors = wave.phase_errors(reference, feedback, spur.REFERENCE_PERIOD)
    if abs(errors.mean() - offset) > 2e-12:
        raise wave.WaveformError(f"feedback {errors.mean() * 1e12:.2f} ps from the reference, {offset * 1e12:.2f} ps asked")


def cycle_start(index):
    """Start of reference cycle index, half a cycle before its rising edge so that no window cuts a pump pulse."""
    return spur.FIRST_EDGE + (index - 0.5) * spur.REFERENCE_PERIOD


def search_offset(header, netlist, band, lock, vdd, folder, polarity):
    """Secant search for the feedback offset at which the pump's net charge a cycle is zero, on short runs.

    The charge settles within a cycle of the start, where C1's drift takes several. The
    second run is placed with a typical pump gain and the later ones by the secant through
    the two points nearest zero. Returns the offset, the pump gain (charge a cycle for each
    second of offset), the points tried and the CPU seconds.
    """
    cpu = 0.0
    points = []
    gain = None
    offset = FIRST_OFFSET
    for _ in range(SEARCH_STEPS):
        table, seconds = run_pump(header, netlist, band, lock, vdd, offset, SEARCH_CYCLES, folder,
                                  f"search_{len(points)}")
        cpu += seconds
        charges = spur.cycle_charges(table["time"], table["i(vpump_meter)"], cycle_start(SEARCH_SKIP),
                                     spur.REFERENCE_PERIOD, SEARCH_CYCLES - SEARCH_SKIP)
        points.append((offset, float(charges.mean())))

        if len(points) == 1:
            step = -points[0][1] / (START_PUMP_GAIN * polarity)
            offset += math.copysign(max(abs(step), MIN_FIRST_STEP), step)
            continue
        if len(points) == 2:
            gain = spur.pump_gain(points)
            if gain * polarity < MIN_PUMP_GAIN:
                raise wave.WaveformError(f"each picosecond of feedback delay moves the pump's charge {gain * 1e6:.1f} aC "
                                         f"a cycle with a VCO gain of sign {polarity:+d}, so the pump is dead or "
                                         "pulls against the loop")
        following = spur.secant(points)
        moved = abs(following - offset)
        offset = following
        if moved < SEARCH_TOLERANCE:
            return offset, gain, points, cpu
    raise wave.WaveformError(f"the offset search still moved {moved * 1e12:.3f} ps on its last step")


def hold_lock(header, netlist, band, lock, vdd, folder, offset, gain):
    """Longer runs until C1 no longer drifts, each step moving the offset by the charge that C1's drift
    asks of the pump, over the pump's gain.

    The varactors' slow pull on vctrl (about 12 aC a cycle at typ) moves C1's zero from the
    pump's by about 0.04 ps, so the first run normally holds. Returns the offset, the drift
    left, the net charge a cycle, the tones, the mean current into ibias over the tone
    windows and the CPU seconds.
    """
    cpu = 0.0
    cycles = SETTLE_CYCLES + 2 * TONE_CYCLES
    start = cycle_start(SETTLE_CYCLES)
    for step in range(HOLD_STEPS):
        table, seconds = run_pump(header, netlist, band, lock, vdd, offset, cycles, folder, f"lock_{step}")
        cpu += seconds
        residual = spur.drift(table["time"], table["v(vc1)"], start, spur.REFERENCE_PERIOD, 2 * TONE_CYCLES)
        charge = float(spur.cycle_charges(table["time"], table["i(vpump_meter)"], start, spur.REFERENCE_PERIOD,
                                          2 * TONE_CYCLES).mean())
        if abs(residual) <= MAX_RESIDUAL_DRIFT:
            tones = spur.settled_tone(table["time"], table["v(vctrl)"], start, spur.REFERENCE_PERIOD, TONE_CYCLES)
            stop = start + 2 * TONE_CYCLES * spur.REFERENCE_PERIOD
            ibias = wave.average(table["time"], table["i(vibias_meter)"], start, min(stop, table["time"][-1]))
            return offset, residual, charge, tones, ibias, cpu
        offset -= residual * FILTER_CAPACITANCE / gain
    raise wave.WaveformError(f"C1 still drifts {residual * 1e6:.2f} uV a cycle after {HOLD_STEPS} runs, "
                             "so the loop is not held in lock")


def main():
    header, netlist = spice.header_and_netlist()
    vdd = spice.supply()
    folder = spice.run_folder()

    # band and gain from this corner's VCO runs
    band, runs = search_band(header, netlist, vdd, folder / "vco")
    kvco, lock, slope_runs = gain_at_lock(header, netlist, band, runs[band], vdd, folder / "vco")
    cpu = sum(run["cpu_s"] for run in list(runs.values()) + slope_runs)
    print(f"band = {band}")
    print(f"lock_vctrl_v = {lock:.4f}")
    print(f"kvco_mhz_per_v = {abs(kvco) / 1e6:.2f}")

    # zero net pump charge a cycle
    polarity = 1 if kvco > 0 else -1
    offset, gain, points, seconds = search_offset(header, netlist, band, lock, vdd, folder, polarity)
    cpu += seconds
    print(f"pump_gain_ua = {gain * 1e6:.1f}")
    print(f"search_runs = {len(points)}")
    for trial, charge in points:
        print(f"search at {trial * 1e12:.3f} ps: net charge {charge * 1e18:.2f} aC a cycle")

    # periodic steady state
    offset, residual, charge, (amplitude, first_tone, second_tone), ibias, seconds = hold_lock(
        header, netlist, band, lock, vdd, folder, offset, gain)
    cpu += seconds
    print(f"phase_offset_ps = {offset * 1e12:.3f}")
    print(f"residual_drift_uv = {residual * 1e6:.3f}")
    print(f"net_charge_ac = {charge * 1e18:.2f}")
    print(f"tone_first_uv = {first_tone * 1e6:.3f}")
    print(f"tone_second_uv = {second_tone * 1e6:.3f}")
    print(f"tone_uv = {amplitude * 1e6:.3f}")
    print(f"spur_dbc = {spur.spur_dbc(abs(kvco), amplitude):.2f}")
    print(f"ibias_ua = {ibias * 1e6:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.WaveformError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)
