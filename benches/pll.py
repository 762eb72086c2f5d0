#!/usr/bin/env python3
"""Kuslo model and loop benches: the loop model from block runs, and the whole PLL on transistors."""

import argparse
import itertools
import json
import math
import os
import queue
import sys
import threading
from concurrent.futures import Future
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kuslo import blocks, children_cpu_seconds, logic, loop, model, noise, spice, vco, wave, workers  # noqa: E402

TARGET_GHZ = 4.0
# Under trap at 5 ps the loop takes about 0.8 s of CPU a nanosecond (1.4 s under gear at 2.5 ps),
# so a run of 1 us stays under 30 minutes a corner, and its last 32 cycles start after 0.74 us.
STOP = 1.0e-6
# The zero leaves a tail of about 150 ns whose size follows the step, so the step is kept small
# enough for the lock window to have settled within the run. It must also stand well above what
# the VCO's own start does to the first cycles (a few picoseconds), which the models do not hold.
START_OFFSET = -200e-12
SECANT_STEPS = 6
TOLERANCE_GHZ = 0.5e-3
# Filtered runs read 6 to 10 MHz slower than unfiltered ones at the same source voltage (36 to 60 mV
# of control), so the lock search starts with two runs that far above the unfiltered estimate, together.
LOCK_FIRST_OFFSETS = (0.02, 0.07)
# one count of the 256-cycle comparison window, at the VCO
COUNT_GHZ = loop.REFERENCE_HZ * loop.DIVIDE / 256 / 1e9
MARGIN = 0.4
# Every band runs at three control voltages for the cold start's bank table, and the kept band at
# two more between them for the curve that places the band offsets' lock points.
BANK_VOLTAGES = 3
KEPT_BAND_VOLTAGES = 5
KVCO_SPAN = 0.05
BANDWIDTH_ROW_MHZ = (2.0, 4.0)
# The jitter row is held at the slow corner alone, so in CI the noise budget runs there to save
# time. The crossings of the corner ranges (make crossings) run it too.
JITTER_CORNERS = ("slow", "slow_cold", "fast_hot", "slow_low_rc", "fast_high_rc")
# The filtered VCO runs are read after the loop filter has settled. As the tank starts, the varactors'
# rectified charge lifts vctrl by about 16 mV, which relaxes with about 14 ns, so each point's
# abscissa is also the window's own mean vctrl rather than the source's. At 40 ns the lift left is
# under 1 mV, and the point lies within 0.05 MHz of the one read at 80 ns along the curve.
FILTER_SETTLE = 40e-9
# first guess of the lock search from a band's frequency at vmid
KVCO_GUESS_GHZ_PER_V = 0.19
# tuning points around the lock point for the time-domain model
CURVE_OFFSETS = (-0.45, -0.3, -0.15, 0.15, 0.3, 0.45)
CURVE_LIMITS = (0.1, 0.1)
COMPARE_CYCLES = 16
# The tank grows from its kick over the first few nanoseconds, and the varactors' charge moves
# vctrl by up to 65 mV before the first comparison, which neither model holds. The models start
# from the transistors' state at the third reference edge, when that has passed.
COMPARE_FROM = 2
# vctrl step of the tuning-lag run, about the swing of the loop's first cycles
LAG_STEP = 0.3

# run priorities: the chain that the bench's end waits on, then the rest
FIRST = 0
LATER = 1


def settle(future, function, args, kwargs):
    """Runs the call and gives its result or its exception to future."""
    try:
        future.set_result(function(*args, **kwargs))
    except BaseException as failure:
        future.set_exception(failure)


class RunPool:
    """Calls that start ngspice, a fixed number at a time, the lowest priority first and in order within one.

    Every ngspice run of the bench goes through the one pool, so that the
    bench never runs more than its workers at once whichever thread asks. A call
    running in the pool must not wait on another call of the pool.
    """

    def __init__(self, workers):
        if workers < 1:
            raise ValueError(f"KUSLO_WORKERS must be 1 or more, not {workers}")
        self.waiting = queue.PriorityQueue()
        self.order = itertools.count()
        self.workers = [threading.Thread(target=self.work, daemon=True) for _ in range(workers)]
        for worker in self.workers:
            worker.start()

    def submit(self, priority, function, *args, **kwargs):
        future = Future()
        self.waiting.put((priority, next(self.order), future, function, args, kwargs))
        return future

    def close(self):
        """Cancel the calls not yet started and wait for the running ones, so that no ngspice outlives the bench."""
        while True:
            try:
                _, _, future, *_ = self.waiting.get_nowait()
            except queue.Empty:
                break
            if future is not None:
                future.cancel()
        for _ in self.workers:
            self.waiting.put((math.inf, next(self.order), None, None, (), {}))
        for worker in self.workers:
            worker.join()

    def work(self):
        while True:
            _, _, future, function, args, kwargs = self.waiting.get()
            if future is None:
                return
            if future.set_running_or_notify_cancel():
                settle(future, function, args, kwargs)


_pool = None


def pool():
    global _pool
    if _pool is None:
        _pool = RunPool(workers())
    return _pool


def submit(function, *args, priority=LATER, **kwargs):
    return pool().submit(priority, function, *args, **kwargs)


def in_thread(function, *args, **kwargs):
    """A Future for a call that only waits on pool runs, run in a thread of its own."""
    future = Future()
    threading.Thread(target=settle, args=(future, function, args, kwargs), daemon=True).start()
    return future


def with_solver(options):
    """The loop's sparse solver ahead of a run's own options."""
    return " ".join(part for part in (loop.SOLVER, options) if part)


def filtered_deck(text, vctrl):
    """The VCO deck with vctrl fed through the loop filter, as in the loop, rather than straight from its source."""
    line = f"vcontrol vctrl 0 {vctrl:.6f}\n"
    if text.count(line) != 1:
        raise spice.SimulationError("the VCO deck has no single control source line to put the filter behind")
    return text.replace(line, f"vcontrol control_source 0 {vctrl:.6f}\nxloop_filter vctrl control_source 0 loop_filter\n")


def vco_run(header, netlist, band, vctrl, vdd, folder, name, method, filtered, options="", step=loop.STEP):
    settle = FILTER_SETTLE if filtered else vco.SETTLE
    # rounded, because the deck states the stop time in six digits and the window must end inside the run
    stop = round(settle + vco.WINDOW, 15)
    vectors = vco.VECTORS + (("v(vctrl)",) if filtered else ())
    options = with_solver(options)
    text = vco.deck(header, netlist, band, vctrl, vdd, name=name, stop=stop, step=step, method=method,
                    options=options, vectors=vectors)
    if filtered:
        text = filtered_deck(text, vctrl)
    _, cpu = spice.run(text, folder, name)
    table = wave.read_table(Path(folder) / f"{name}.dat", expect=("time",) + vectors)
    wave.require_span(table, stop)
    result = vco.measure(table, vdd, start=settle)
    result.update(band=band, vctrl=vctrl, source=vctrl, cpu_s=cpu)
    if filtered:
        result["vctrl"] = wave.average(table["time"], table["v(vctrl)"], settle, stop)
    return result


def run_vco(header, netlist, band, vctrl, vdd, folder, name=None, method=loop.METHOD, filtered=False, level=0):
    """One VCO run at the loop's own step and method, and the tolerance level it needed.

    filtered feeds vctrl through the loop filter, so that the varactors see
    its impedance at 2f0 as they do in the loop, and reads the run after
    FILTER_SETTLE with the window's mean vctrl as its control voltage (the
    source's voltage stays in "source"). A run that stops on the kit
    varactor's cosh overflow is repeated with the tighter tolerances of the
    vco bench, from level on. Those move the frequency by up to 0.15%, so
    the two runs of a gain must share one level (see matched_slopes).
    """
    base = name or f"{'filtered' if filtered else 'vco'}_b{band:02d}_v{round(vctrl * 1000):04d}"

    def run(attempt, options):
        label = base if attempt == 0 else f"{base}_tight{attempt}"
        return vco_run(header, netlist, band, vctrl, vdd, folder, label, vco.level_method(attempt, method), filtered,
                       options, vco.level_step(attempt, loop.STEP))

    result, reached = vco.at_tighter_levels(run, level)
    result["level"] = reached
    return result


def scan_bands(header, netlist, vdd, folder, priority=FIRST):
    """Each band's frequency at vmid, as the band search would count it."""
    runs = run_many([(band, vdd / 2, None) for band in range(16)], header, netlist, vdd, folder, priority)
    return {run["band"]: run for run in runs}


def kept_band(scan):
    """The band nearest 4 GHz at vmid, the slower (higher code) one on a tie."""
    return min(scan, key=lambda band: (abs(scan[band]["frequency_ghz"] - TARGET_GHZ), -band))


def lock_voltage(header, netlist, band, vdd, folder, first, known=(), priority=FIRST):
    """vctrl at which the band runs at 4.000 GHz with the loop filter on vctrl, as in the loop.

    Every step is a filtered run. The unfiltered runs, first and the
    (vctrl, frequency_ghz) points in known, give an estimate, and the first
    two filtered runs go LOCK_FIRST_OFFSETS above it at once. Later runs
    come one at a time by secant steps on the two filtered runs nearest the
    target, until one is within TOLERANCE_GHZ. The lock point is read off
    the two filtered runs nearest the target, each at its own mean vctrl, so
    it is the abscissa of the model's tuning curve. Returns it, the
    frequency of the nearest run and the filtered runs.
    """
    low, high = MARGIN, vdd - MARGIN
    unfiltered = [(first["source"], first["frequency_ghz"])]
    unfiltered += [point for point in known if point[0] != unfiltered[0][0]]
    estimate = vco.control_at(unfiltered, TARGET_GHZ) if len(unfiltered) > 1 else None
    if estimate is None:
        estimate = first["source"] + (TARGET_GHZ - first["frequency_ghz"]) / KVCO_GUESS_GHZ_PER_V
    guesses = sorted({round(min(max(estimate + offset, low), high), 6) for offset in LOCK_FIRST_OFFSETS})
    if len(guesses) < 2:
        guesses.insert(0, guesses[0] - (LOCK_FIRST_OFFSETS[-1] - LOCK_FIRST_OFFSETS[0]))
    runs = []
    for _ in range(SECANT_STEPS):
        jobs = [(band, guess, f"lock_b{band:02d}_{len(runs) + index}", True) for index, guess in enumerate(guesses)]
        runs += run_many(jobs, header, netlist, vdd, folder, priority)
        nearest = min(runs, key=lambda r: abs(r["frequency_ghz"] - TARGET_GHZ))
        if abs(nearest["frequency_ghz"] - TARGET_GHZ) < TOLERANCE_GHZ:
            break
        guess = secant_guess([(r["source"], r["frequency_ghz"]) for r in runs], low, high)
        if any(abs(guess - r["source"]) < 1e-6 for r in runs):
            raise wave.WaveformError(f"band {band} reaches {nearest['frequency_ghz']:.4f} GHz at best within 0.4 V to vdd - 0.4 V")
        guesses = [guess]
    else:
        raise wave.WaveformError(f"band {band} reaches {nearest['frequency_ghz']:.4f} GHz at best after {len(runs)} filtered runs")
    (v0, f0), (v1, f1) = sorted(((r["vctrl"], r["frequency_ghz"]) for r in runs), key=lambda p: abs(p[1] - TARGET_GHZ))[:2]
    if f1 == f0:
        raise wave.WaveformError(f"band {band} does not tune between {v0:.4f} and {v1:.4f} V")
    return v0 + (TARGET_GHZ - f0) * (v1 - v0) / (f1 - f0), f0, runs


def secant_guess(points, low, high):
    (v0, f0), (v1, f1) = sorted(points, key=lambda point: abs(point[1] - TARGET_GHZ))[:2]
    if f1 == f0:
        raise wave.WaveformError(f"the tuning curve is flat between {v0:.3f} and {v1:.3f} V")
    return min(max(v0 + (TARGET_GHZ - f0) * (v1 - v0) / (f1 - f0), low), high)


def submit_many(jobs, header, netlist, vdd, folder, priority=LATER):
    """Futures of VCO runs at the loop's method for (band, vctrl, name) jobs, with filtered=True as an optional fourth."""
    futures = []
    for band, vctrl, name, *filtered in jobs:
        futures.append(submit(run_vco, header, netlist, band, vctrl, vdd, folder,
                              name=name, filtered=bool(filtered and filtered[0]), priority=priority))
    return futures


def run_many(jobs, header, netlist, vdd, folder, priority=LATER):
    return [future.result() for future in submit_many(jobs, header, netlist, vdd, folder, priority)]


def slope_jobs(band, points, vdd, tag, filtered=False, first=0):
    """Two runs KVCO_SPAN apart around each control voltage, inside 0.4 V to vdd - 0.4 V, numbered from first."""
    jobs = []
    for index, v in enumerate(points, start=first):
        below = max(MARGIN, v - KVCO_SPAN / 2)
        above = min(vdd - MARGIN, below + KVCO_SPAN)
        below = above - KVCO_SPAN
        jobs += [(band, below, f"{tag}{index}_below", filtered), (band, above, f"{tag}{index}_above", filtered)]
    return jobs


def slopes(runs):
    """Hz/V of each pair of runs from slope_jobs."""
    return [1e9 * (high["frequency_ghz"] - low["frequency_ghz"]) / (high["vctrl"] - low["vctrl"])
            for low, high in zip(runs[::2], runs[1::2])]


def matched_slopes(runs, jobs, header, netlist, vdd, folder):
    """slopes() after both runs of every pair are brought to the same tolerance level."""
    return slopes(matched_runs(runs, jobs, header, netlist, vdd, folder))


def matched_runs(runs, jobs, header, netlist, vdd, folder):
    """The runs of slope_jobs() pairs, each pair brought to one tolerance level."""
    runs = list(runs)
    for index in range(0, len(runs), 2):
        for _ in range(len(vco.LEVELS)):
            low, high = runs[index], runs[index + 1]
            if low["level"] == high["level"]:
                break
            lagging = index if low["level"] < high["level"] else index + 1
            band, vctrl, name, *filtered = jobs[lagging]
            level = max(low["level"], high["level"])
            runs[lagging] = submit(run_vco, header, netlist, band, vctrl, vdd,
                                   folder, name=name, level=level, filtered=bool(filtered and filtered[0])).result()
        else:
            raise spice.SimulationError(f"the gain runs {jobs[index][2]} and {jobs[index + 1][2]} found no common tolerance level")
    return runs


def band_step_ghz(scan, band):
    """The larger frequency step at vmid from the band to either neighbour."""
    steps = [abs(scan[band]["frequency_ghz"] - scan[other]["frequency_ghz"]) for other in (band - 1, band + 1) if other in scan]
    if not steps:
        raise wave.WaveformError(f"band {band} has no neighbour in the scan")
    return max(steps)


def band_offset_ghz(step_ghz):
    """The largest offset at vmid that calibration can leave, for a band step.

    Calibration keeps the nearest band, or one at most one count farther.
    With the nearest band x off, the other lies step - x off on the far side,
    and it is kept while step - 2x is one count or less, so the kept band can
    sit (step + count) / 2 off.
    """
    if not (math.isfinite(step_ghz) and step_ghz > 0):
        raise wave.WaveformError(f"a band step of {step_ghz!r} GHz")
    return 0.5 * (step_ghz + COUNT_GHZ)


def offset_voltages(curve, vmid, offset_ghz):
    """Lock points of the band when calibration leaves it offset_ghz fast or slow at vmid.

    curve is the band's (vctrl, frequency_ghz) points. A band that runs
    offset_ghz fast at vmid reaches 4.000 GHz where it runs at
    f(vmid) - offset_ghz, below vmid.
    """
    voltages, frequencies = zip(*sorted(curve))
    if np.any(np.diff(frequencies) <= 0):
        raise wave.WaveformError("the kept band does not tune monotonically")
    centre = float(np.interp(vmid, voltages, frequencies))
    points = []
    for target in (centre - offset_ghz, centre + offset_ghz):
        if not frequencies[0] <= target <= frequencies[-1]:
            raise wave.WaveformError(f"the kept band does not reach {target:.4f} GHz within {voltages[0]:.2f} to {voltages[-1]:.2f} V")
        points.append(float(np.interp(target, frequencies, voltages)))
    return points


def lag_target(vctrl, vdd):
    """Where the lag run steps to: LAG_STEP below the lock point, or above it when that leaves the range."""
    return vctrl - LAG_STEP if vctrl - LAG_STEP >= MARGIN else min(vctrl + LAG_STEP, vdd - MARGIN)


def lag_waveform(header, netlist, band, vctrl, target, vdd, folder, level=0):
    """The lag run, at the first tolerance level from level on that completes (see run_vco)."""

    def run(attempt, options):
        return blocks.lag_run(header, netlist, band, vctrl, target, vdd, folder, vco.level_step(attempt, loop.STEP),
                              vco.level_method(attempt, loop.METHOD), options=with_solver(options),
                              name=f"lag_b{band:02d}_level{attempt}")

    result, reached = vco.at_tighter_levels(run, level)
    result["level"] = reached
    return result


def fit_lag(run, static, header, netlist, vdd, folder, before_ghz):
    """Tuning lag from the step run and the static run at its target, both at one tolerance level.

    before_ghz is the lock point's frequency, which the step starts from.
    """
    for _ in range(len(vco.LEVELS)):
        if run["level"] == static["level"]:
            break
        if run["level"] < static["level"]:
            run = submit(lag_waveform, header, netlist, static["band"], run["start"], static["vctrl"], vdd, folder,
                         static["level"]).result()
        else:
            static = submit(run_vco, header, netlist, static["band"], static["vctrl"], vdd, folder, name="lag_static",
                            level=run["level"]).result()
    else:
        raise spice.SimulationError("the lag runs found no common tolerance level")
    after_ghz = static["frequency_ghz"]
    share, tau = blocks.tuning_lag(run["time"], run["differential"], run["step_time"], before_ghz * 1e9, after_ghz * 1e9)
    print(f"tuning_lag_share = {share:.4f}")
    print(f"tuning_lag_tau_ns = {tau * 1e9:.2f}")
    return {"share": share, "tau": tau}


def worse_offset(bandwidths_mhz):
    """Index of the bandwidth with the smaller margin to either end of the row."""
    low, high = BANDWIDTH_ROW_MHZ
    margins = [min(value - low, high - value) for value in bandwidths_mhz]
    return int(np.argmin(margins))


def parameters(small, timing, kvco, divider_delay, lag):
    return model.LoopParameters(
        icp_up=small["icp_up"], icp_dn=small["icp_dn"], r=small["filter_r"], c1=small["filter_c1"],
        c2=small["filter_c2"] + small["load_c"], kvco=kvco,
        pfd_delay=0.5 * loop.REFERENCE_PERIOD + timing["pfd_delay"], divider_delay=divider_delay,
        tuning_lag_share=lag["share"], tuning_lag_tau=lag["tau"])


def print_blocks(small, timing):
    print(f"icp_up_ua = {small['icp_up'] * 1e6:.2f}")
    print(f"icp_dn_ua = {small['icp_dn'] * 1e6:.2f}")
    print(f"filter_r_kohm = {small['filter_r'] / 1e3:.4f}")
    print(f"filter_c1_pf = {small['filter_c1'] * 1e12:.4f}")
    print(f"filter_c2_pf = {small['filter_c2'] * 1e12:.4f}")
    print(f"vctrl_load_pf = {small['load_c'] * 1e12:.4f}")
    print(f"reset_pulse_ps = {timing['reset_pulse'] * 1e12:.1f}")
    print(f"pfd_propagation_ps = {timing['pfd_delay'] * 1e12:.1f}")


def divider_search(header, netlist, amplitude, vco_max, vdd, folder):
    """The divider at the target and the highest frequency it divides, at the given swing."""
    counter = iter(range(10_000))

    def divide(frequencies):
        names = [f"divider_{next(counter):02d}" for _ in frequencies]
        futures = [submit(blocks.divider_run, header, netlist, frequency, amplitude / 2, vdd, folder, name)
                   for frequency, name in zip(frequencies, names)]
        return [future.result()["correct"] for future in futures]

    at_target = submit(blocks.divider_run, header, netlist, TARGET_GHZ * 1e9, amplitude / 2, vdd, folder,
                       "divider_target").result()
    if not at_target["correct"]:
        raise wave.WaveformError(f"the divider does not divide {TARGET_GHZ} GHz at {amplitude:.3f} V differential")
    divider_max, unbounded = blocks.highest_division(divide, vco_max, span=0.25, steps_up=8)
    return at_target, divider_max, unbounded


def model_bench(header, netlist, vdd, folder):
    vmid = vdd / 2
    vco_folder = folder / "vco"
    block_folder = folder / "blocks"
    print(f"model inputs: VCO runs at {loop.METHOD}, {loop.STEP * 1e12:g} ps, as in the transistor loop")

    # block runs that need no band, beside the bank
    timing = submit(blocks.pfd_timing, header, netlist, vdd, block_folder, priority=FIRST)
    preset = submit(blocks.preset_tau, header, netlist, vdd, block_folder, priority=FIRST)
    # The highest frequency is read with trap, as the vco bench does, because gear reads the VCO about 0.4% slow.
    top = submit(run_vco, header, netlist, 0, vdd - MARGIN, vdd, vco_folder, name="top_trap", method="trap", priority=FIRST)

    # bank rows and the kept band, vmid being the middle voltage
    voltages = np.linspace(MARGIN, vdd - MARGIN, BANK_VOLTAGES)
    jobs = [(band, float(v), None) for band in range(16) for v in voltages]
    rows = run_many(jobs, header, netlist, vdd, vco_folder, priority=FIRST)
    scan = {band: rows[band * BANK_VOLTAGES + BANK_VOLTAGES // 2] for band in range(16)}
    band = kept_band(scan)
    done = {round(row["vctrl"], 6) for row in rows if row["band"] == band}
    extra = [(band, float(v), None) for v in np.linspace(MARGIN, vdd - MARGIN, KEPT_BAND_VOLTAGES)
             if round(float(v), 6) not in done]
    rows += run_many(extra, header, netlist, vdd, vco_folder, priority=FIRST)
    curve = [(row["vctrl"], row["frequency_ghz"]) for row in rows if row["band"] == band]
    # The lock point is a filtered run's, read later than the bank rows, so it is kept off their curve.
    lock = in_thread(lock_voltage, header, netlist, band, vdd, vco_folder, scan[band], known=curve)

    # gain at both extreme band offsets, with the loop filter on vctrl as in the loop
    step = band_step_ghz(scan, band)
    offset = band_offset_ghz(step)
    below, above = offset_voltages(curve, vmid, offset)
    offset_jobs = slope_jobs(band, [below, above], vdd, "kvco", filtered=True, first=1)
    offset_runs = submit_many(offset_jobs, header, netlist, vdd, vco_folder)

    # divider at the VCO's own swing, the smallest of this corner's runs
    top = top.result()
    amplitude = min(run["amplitude_v"] for run in rows + [top])
    vco_max = top["frequency_ghz"] * 1e9
    divider_folder = folder / "divider"
    divider = in_thread(divider_search, header, netlist, amplitude, vco_max, vdd, divider_folder)

    # gain at the lock point, and the runs that need it
    vctrl, frequency, _ = lock.result()
    target = lag_target(vctrl, vdd)
    lock_jobs = slope_jobs(band, [vctrl], vdd, "kvco", filtered=True)
    lock_runs = submit_many(lock_jobs + [(band, target, "lag_static")], header, netlist, vdd, vco_folder, priority=FIRST)
    small = submit(blocks.small_signal, header, netlist, vctrl, band, vdd, block_folder, priority=FIRST)
    lag = submit(lag_waveform, header, netlist, band, vctrl, target, vdd, folder / "lag", priority=FIRST)
    *runs, static = [future.result() for future in lock_runs]
    runs += [future.result() for future in offset_runs]
    gains = matched_slopes(runs, lock_jobs + offset_jobs, header, netlist, vdd, vco_folder)
    print(f"band = {band}")
    print(f"lock_vctrl_v = {vctrl:.4f}")
    print(f"ibias_ua = {scan[band]['ibias_ua']:.3f}")
    print(f"band_step_mhz = {step * 1e3:.1f}")
    print(f"band_offset_mhz = {offset * 1e3:.1f}")
    print(f"offset_vctrl_below_v = {below:.4f}")
    print(f"offset_vctrl_above_v = {above:.4f}")
    print(f"kvco_lock_mhz_per_v = {gains[0] / 1e6:.1f}")
    print(f"kvco_below_mhz_per_v = {gains[1] / 1e6:.1f}")
    print(f"kvco_above_mhz_per_v = {gains[2] / 1e6:.1f}")

    small, timing, preset, lag = small.result(), timing.result(), preset.result(), lag.result()
    print_blocks(small, timing)
    lag = fit_lag(lag, static, header, netlist, vdd, vco_folder, frequency)
    print(f"preset_tau_ns = {preset['preset_tau'] * 1e9:.2f}")

    at_target, divider_max, unbounded = divider.result()
    print(f"vco_amplitude_v = {amplitude:.4f}")
    print(f"vco_max_ghz = {vco_max / 1e9:.4f}")
    print(f"divider_max_ghz = {divider_max / 1e9:.4f}")
    print(f"divider_delay_ns = {at_target['delay'] * 1e9:.4f}")
    print(f"divider_margin_ghz = {(divider_max - vco_max) / 1e9:.4f}")
    if unbounded:
        print(f"model bench: the divider still divided at {divider_max / 1e9:.3f} GHz, the top of the search, "
              "so the margin is a lower bound", file=sys.stderr)

    # loop figures at both offsets
    offsets = [parameters(small, timing, gain, at_target["delay"], lag) for gain in gains[1:]]
    bandwidths = [model.unity_gain_hz(p) / 1e6 for p in offsets]
    margins = [model.phase_margin_deg(p) for p in offsets]
    worse = worse_offset(bandwidths)
    print(f"bandwidth_below_mhz = {bandwidths[0]:.4f}")
    print(f"bandwidth_above_mhz = {bandwidths[1]:.4f}")
    print(f"phase_margin_below_deg = {margins[0]:.2f}")
    print(f"phase_margin_above_deg = {margins[1]:.2f}")
    print(f"bandwidth_mhz = {bandwidths[worse]:.4f}")
    print(f"phase_margin_deg = {min(margins):.2f}")
    print(f"bandwidth_3db_mhz = {model.bandwidth_3db_hz(offsets[worse]) / 1e6:.4f}")
    nominal = parameters(small, timing, gains[0], at_target["delay"], lag)
    print(f"icp_r_v = {nominal.icp * nominal.r:.4f}")
    print(f"cpu_s_blocks = {children_cpu_seconds():.1f}")
    sys.stdout.flush()

    # jitter from the noise budget
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner in JITTER_CORNERS:
        jitter = noise.jitter_figures(header, netlist, nominal, band, vctrl, vdd, folder / "noise",
                                      reset_pulse=timing["reset_pulse"], divider_waveform=divider_folder / "divider_target.dat")
        if not math.isfinite(jitter.get("jitter_ps", math.nan)):
            raise wave.WaveformError(f"the noise budget returned no finite jitter_ps: {jitter!r}")
        for name, value in jitter.items():
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                print(f"{'noise_cpu_s' if name == 'cpu_s' else name} = {value:.4g}")
        print(f"jitter figure of merit: {jitter['fom_power_note']}")
    else:
        print(f"model bench: no noise budget at {corner or 'an unnamed corner'}, the jitter row is held at "
              f"{', '.join(JITTER_CORNERS)}", file=sys.stderr)

    # cold start of the control logic around the real-number models
    bank_rows = sorted((row["band"], row["vctrl"], row["frequency_ghz"]) for row in rows)
    pump = dict(icp_up_a=small["icp_up"], icp_dn_a=small["icp_dn"], reset_pulse_s=timing["reset_pulse"])
    loop_filter = dict(r_ohm=small["filter_r"], c1_f=small["filter_c1"], c2_f=small["filter_c2"] + small["load_c"],
                       preset_tau_s=preset["preset_tau"])
    start = logic.cold_start(bank_rows, pump, loop_filter, vdd, folder / "logic")
    print(f"cold_start_band = {start['band']}")
    print(f"cpu_s = {children_cpu_seconds():.1f}")
    if start["cal_fail"] or not start["locked"]:
        print(f"error: cold start ended with locked={start['locked']} cal_fail={start['cal_fail']}", file=sys.stderr)
        return 1
    print(f"lock_time_us = {start['lock_time_us']:.3f}")
    return 0


def loop_tuning(header, netlist, band, vctrl, target, vdd, folder):
    """The kept band's tuning points around the lock point, for the time-domain model.

    The points are run with the loop filter on vctrl, as the VCO sees it in
    the loop. The first two are the model bench's gain pair at the lock point
    (slope_jobs), whose jobs are returned too. The last future is the static
    frequency at the lag run's target, which is run with vctrl fed straight
    like the lag run itself.
    """
    low, high = CURVE_LIMITS[0], vdd - CURVE_LIMITS[1]
    gain_jobs = slope_jobs(band, [vctrl], vdd, "kvco", filtered=True)
    points = sorted({round(min(max(vctrl + offset, low), high), 4) for offset in (0.0,) + CURVE_OFFSETS})
    jobs = gain_jobs + [(band, v, f"curve_{index}", True) for index, v in enumerate(points)] + [(band, target, "lag_static")]
    return gain_jobs, submit_many(jobs, header, netlist, vdd, folder)


def tuning_curve(runs):
    curve = sorted((run["vctrl"], run["frequency_ghz"]) for run in runs)
    return model.TuningCurve([v for v, _ in curve], [1e9 * f for _, f in curve])


def write_comparison(folder, reference, transistor, responses):
    """The transistor loop and both models once a reference cycle, for the plot and the notes."""
    timed, linear = responses["time"], responses["linear"]
    with open(folder / "model_comparison.csv", "w") as handle:
        handle.write("cycle,reference_s,transistor_error_s,model_error_s,linear_error_s,"
                     "transistor_c1_v,model_c1_v,linear_c1_v\n")
        for index, edge in enumerate(reference):
            handle.write(f"{index},{edge:.6e},{transistor['errors'][index]:.6e},{timed['errors'][index]:.6e},"
                         f"{linear['errors'][index]:.6e},{transistor['vc1'][index]:.6f},{timed['vc1'][index]:.6f},"
                         f"{linear['vc1'][index]:.6f}\n")


def write_model_inputs(path, transistor, p, tuning, vctrl, timing):
    """What the comparison read, so that a test can replay it on changed inputs."""
    inputs = {
        "parameters": {name: float(getattr(p, name)) for name in model.LoopParameters.__dataclass_fields__},
        "tuning_vctrl": tuning.vctrl.tolist(),
        "tuning_hz": tuning.frequency.tolist(),
        "lock_vctrl": vctrl,
        "span": KVCO_SPAN,
        "reset_pulse": timing["reset_pulse"],
        "propagation": timing["pfd_delay"],
        "start": list(transistor["start"]),
        "errors": transistor["errors"].tolist(),
        "vc1": transistor["vc1"].tolist(),
    }
    Path(path).write_text(json.dumps(inputs, indent=1) + "\n")


def transistor_loop(header, netlist, band, vctrl, vdd, stop, state, folder):
    """The start run, which places the reference, and the closed loop after it, in one pool slot.

    Returns the loop's table, the first div_clk edge of the start run, the loop's CPU seconds and
    its level of loop.DECK_LEVELS.
    """
    probe = folder / "start.dat"
    _, level = loop.run_deck(lambda level: loop.deck(header, netlist, ROOT, band, vctrl, vdd, 100e-9, loop.FIRST_EDGE_RUN,
                                                      loop.start_state(), probe, level), folder, "start")
    table = wave.read_table(probe, expect=loop.PROBES)
    wave.require_span(table, loop.FIRST_EDGE_RUN)
    first_edge = loop.edges(table, "v(div_clk)", vdd)
    if first_edge.size == 0:
        raise wave.WaveformError("no div_clk edge in the start run; the VCO or the divider is dead")
    ref_delay = first_edge[0] - START_OFFSET - 0.5 * loop.EDGE

    # The loop starts at the start run's level, so that its first edge comes where that run placed it.
    output = folder / "loop.dat"
    loop_cpu, level = loop.run_deck(lambda level: loop.deck(header, netlist, ROOT, band, vctrl, vdd, ref_delay, stop,
                                                            loop.start_state(state), output, level),
                                    folder, "loop", first=level)
    table = wave.read_table(output, expect=loop.PROBES)
    wave.require_span(table, stop)
    return table, first_edge[0], loop_cpu, level


def loop_bench(header, netlist, vdd, folder):
    stop = float(os.environ.get("KUSLO_LOOP_NS", STOP * 1e9)) * 1e-9
    state = int(os.environ.get("KUSLO_DIVIDER_STATE", loop.DIVIDER_STATE))
    vco_folder = folder / "vco"
    block_folder = folder / "blocks"
    timing = submit(blocks.pfd_timing, header, netlist, vdd, block_folder)

    # band and vctrl from the VCO's own short runs
    scan = scan_bands(header, netlist, vdd, vco_folder)
    band = kept_band(scan)
    vctrl, frequency, _ = lock_voltage(header, netlist, band, vdd, vco_folder, scan[band])
    print(f"band = {band}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    print(f"model_lock_vctrl_v = {vctrl:.4f}")
    print(f"vco_start_ghz = {frequency:.5f}")

    # The closed loop takes one pool slot for most of the bench, and the model's inputs share the others.
    transistor = submit(transistor_loop, header, netlist, band, vctrl, vdd, stop, state, folder, priority=FIRST)
    target = lag_target(vctrl, vdd)
    gain_jobs, tuning_runs = loop_tuning(header, netlist, band, vctrl, target, vdd, vco_folder)
    amplitude = scan[band]["amplitude_v"]
    small = submit(blocks.small_signal, header, netlist, vctrl, band, vdd, block_folder)
    divider = submit(blocks.divider_run, header, netlist, frequency * 1e9, amplitude / 2, vdd, block_folder, "divider")
    lag = submit(lag_waveform, header, netlist, band, vctrl, target, vdd, folder / "lag")
    *curve_runs, static = [future.result() for future in tuning_runs]
    gain_runs = matched_runs(curve_runs[:2], gain_jobs, header, netlist, vdd, vco_folder)
    kvco = slopes(gain_runs)[0]
    tuning = tuning_curve(gain_runs + curve_runs[2:])
    small, timing, divider, lag = small.result(), timing.result(), divider.result(), lag.result()
    if not divider["correct"]:
        raise wave.WaveformError(f"the divider does not divide {frequency:.4f} GHz at {amplitude:.3f} V differential")
    print(f"model_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"curve_kvco_mhz_per_v = {(tuning(vctrl + KVCO_SPAN / 2) - tuning(vctrl - KVCO_SPAN / 2)) / KVCO_SPAN / 1e6:.1f}")
    print(f"model inputs: VCO runs at {loop.METHOD}, {loop.STEP * 1e12:g} ps, band {band}")
    print_blocks(small, timing)
    print(f"divider_delay_ns = {divider['delay'] * 1e9:.4f}")
    lag = fit_lag(lag, static, header, netlist, vdd, vco_folder, frequency)
    sys.stdout.flush()

    # the closed loop
    table, first_edge, loop_cpu, level = transistor.result()
    method, step, options = loop.DECK_LEVELS[level]
    print(f"loop deck: {method} at {step * 1e12:g} ps{', ' + options if options else ''}")
    print(f"first_div_edge_ns = {first_edge * 1e9:.4f}")
    reference, errors = loop.phase_errors(table, vdd)
    print(f"phase_step_ps = {errors[0] * 1e12:.1f}")
    print(f"stop_us = {stop * 1e6:.3f}")
    for index, error in enumerate(errors[:3], start=1):
        print(f"first_error_{index}_ps = {error * 1e12:.1f}")
    print(f"loop_cpu_s = {loop_cpu:.1f}")
    print(f"loop_cpu_s_per_us = {loop_cpu / (stop * 1e6):.1f}")

    # both models from the same error, on the gain and pump current of the model's rows
    if errors.size >= COMPARE_FROM + COMPARE_CYCLES:
        compared = reference[COMPARE_FROM:]
        transistor = loop.sampled_response(table, compared, errors[COMPARE_FROM:])
        parameters_here = parameters(small, timing, kvco, divider["delay"], lag)
        comparison = loop.compare_models(transistor, parameters_here, tuning, vctrl, KVCO_SPAN,
                                         timing["reset_pulse"], timing["pfd_delay"])
        write_comparison(folder, compared, transistor, comparison["responses"])
        write_model_inputs(folder / "model_inputs.json", transistor, parameters_here, tuning, vctrl, timing)
        for name in ("time", "linear"):
            print(f"model_error_{name}_pfd_pct = {comparison[name]['pfd']:.2f}")
            print(f"model_error_{name}_c1_pct = {comparison[name]['c1']:.2f}")
        print(f"model_error_pct = {comparison['worst']:.2f}")

    if stop < STOP:
        print(f"cpu_s = {children_cpu_seconds():.1f}")
        return 0

    figures = loop.lock_figures(table, vdd)
    print(f"lock_vctrl_v = {figures['vctrl']:.4f}")
    print(f"lock_offset_mv = {1e3 * (figures['vctrl'] - vctrl):.2f}")
    print(f"ibias_ua = {figures['ibias'] * 1e6:.3f}")
    print(f"power_mw = {figures['power'] * 1e3:.3f}")
    print(f"lock_error_ps = {figures['lock_error'] * 1e12:.2f}")
    print(f"lock_drift_ps = {figures['drift'] * 1e12:.2f}")
    high = [name for name, value in figures["flags"].items() if value]
    print(f"lock_flags_high = {len(high)}")
    print(f"cpu_s = {children_cpu_seconds():.1f}")
    if high and figures["lock_error"] < 50e-12:
        print(f"error: {', '.join(high)} high over the last {loop.LOCK_CYCLES} cycles of a loop in lock", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "loop"])
    bench = parser.parse_args().bench

    header, netlist = spice.header_and_netlist()
    vdd = spice.supply()
    folder = spice.run_folder()
    try:
        if bench == "model":
            return model_bench(header, netlist, vdd, folder)
        return loop_bench(header, netlist, vdd, folder)
    finally:
        if _pool is not None:
            _pool.close()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, wave.WaveformError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)
