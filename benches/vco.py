#!/usr/bin/env python3
"""VCO testbench: tuning range, band overlap, gain at the lock points, amplitude, power and noise at one corner."""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kuslo import children_cpu_seconds, spice, vco, vco_noise, wave, workers  # noqa: E402

# The frequency after 8 ns is within 0.3 MHz of its reading after 12 ns, which is close
# enough for the tuning curves and saves a quarter of the sweep.
SWEEP_SETTLE = 8e-9
KVCO_SPAN = 0.05
TOLERANCE_GHZ = 0.001
SECANT_STEPS = 4
# the tuning slope near the lock point at typ, for a step from a single lock run
NOMINAL_KVCO_GHZ_PER_V = 0.18
WORKERS = workers()
BIT_DRIVES = {"0ohm": 0.0, "3kohm": 3e3}
STRESS = ("vgs_max_v", "vds_max_v", "vgd_max_v")
BANDS = range(16)

# KUSLO_VCO_SWEEP=full runs every band at every control point (make vco-sweep). By default the
# bench runs only the points that its figures read, which CI does.
SWEEP_MODES = ("subset", "full")


def sweep_mode():
    mode = os.environ.get("KUSLO_VCO_SWEEP", "subset")
    if mode not in SWEEP_MODES:
        raise ValueError(f"KUSLO_VCO_SWEEP is {mode!r}, expected one of {', '.join(SWEEP_MODES)}")
    return mode


def run_all(jobs, header, netlist, vdd, folder):
    def one(job):
        band, vctrl, name, settle, bit_ohms = job
        return vco.simulate(header, netlist, band, vctrl, vdd, folder, name=name, settle=settle, bit_ohms=bit_ohms)

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, jobs))


def slope_jobs(band, centre, low, high, label):
    below, above = max(low, centre - KVCO_SPAN), min(high, centre + KVCO_SPAN)
    return [(band, below, f"kvco_{label}_below", vco.SETTLE, spice.DRIVER_OHMS),
            (band, above, f"kvco_{label}_above", vco.SETTLE, spice.DRIVER_OHMS)]


def secant_guess(runs):
    """The control voltage for the target from the two runs nearest it, or from the tuning slope with one."""
    near = sorted(runs, key=lambda run: abs(run["frequency_ghz"] - vco.TARGET_GHZ))[:2]
    if len(near) == 1 or near[0]["frequency_ghz"] == near[1]["frequency_ghz"]:
        run = near[0]
        return run["vctrl"] + (vco.TARGET_GHZ - run["frequency_ghz"]) / NOMINAL_KVCO_GHZ_PER_V
    (v0, f0), (v1, f1) = ((run["vctrl"], run["frequency_ghz"]) for run in near)
    return v0 + (vco.TARGET_GHZ - f0) * (v1 - v0) / (f1 - f0)


def slope(pair):
    below, above = pair
    return 1e3 * (above["frequency_ghz"] - below["frequency_ghz"]) / (above["vctrl"] - below["vctrl"])


def at_one_level(runs, header, netlist, vdd, folder, prefix):
    """The runs, each repeated where needed at the level that the hardest of them needed.

    The tighter levels read up to 3 MHz higher, more than a Kvco step or
    the shift being read, so runs that are compared must share one. A
    repeat that rings again raises the level for all of them.
    """
    runs = dict(runs)
    for _ in range(len(vco.LEVELS)):
        level = max(run["retries"] for run in runs.values())
        behind = [label for label, run in runs.items() if run["retries"] != level]
        if not behind:
            return runs
        for label in behind:
            run = runs[label]
            runs[label] = vco.simulate(header, netlist, run["band"], run["vctrl"], vdd, folder, name=f"{prefix}{label}",
                                       bit_ohms=run["bit_ohms"], level=level)
    raise wave.WaveformError(f"the runs {', '.join(runs)} did not settle on one tolerance level")


def bit_drive_shift(runs, header, netlist, vdd, folder):
    """Frequency change in MHz between the bits driven from 3 kohm and from 0 ohm, and the runs compared."""
    runs = at_one_level(runs, header, netlist, vdd, folder, "drive_")
    return 1e3 * (runs["3kohm"]["frequency_ghz"] - runs["0ohm"]["frequency_ghz"]), list(runs.values())


def matched_slope(runs, header, netlist, vdd, folder, label):
    """Kvco in MHz/V from a below and above pair at one level, and the pair as compared."""
    pair = at_one_level({"below": runs[0], "above": runs[1]}, header, netlist, vdd, folder, f"kvco_{label}_")
    return slope((pair["below"], pair["above"])), [pair["below"], pair["above"]]


def curves_of(results):
    curves = {band: [] for band in BANDS}
    for result in results:
        curves[result["band"]].append((result["vctrl"], result["frequency_ghz"]))
    return curves


def around(controls, vctrl):
    """The control points that interpolation at vctrl reads: vctrl itself, or the two either side."""
    points = sorted(controls)
    if not points[0] <= vctrl <= points[-1]:
        raise ValueError(f"{vctrl:.4f} V lies outside the control points")
    for point in points:
        if abs(point - vctrl) < 1e-9:
            return [point]
    return [max(v for v in points if v < vctrl), min(v for v in points if v > vctrl)]


def next_points(curves, controls, vmid, full=False):
    """The (band, vctrl) sweep points that the figures still need, given the curves run so far.

    Range and overlap read each band's two ends. The calibration keeps a band
    that reaches the target by its frequency at vmid, so the bands that reach
    it by their ends are run there next. The band it keeps is then run at
    every control point, for the lock search and the offset lock points, and
    its neighbours at vmid, for the band step. Called again after every batch,
    so a band kept only once more points are known gets its own points too.
    """
    def missing(bands, voltages):
        have = {band: {round(v, 9) for v, _ in curves.get(band, [])} for band in bands}
        return [(band, v) for band in bands for v in voltages if round(v, 9) not in have[band]]

    if full:
        return missing(BANDS, controls)
    ends = missing(BANDS, (controls[0], controls[-1]))
    if ends:
        return ends
    middle = around(controls, vmid)
    reaching = [band for band in BANDS if vco.control_at(curves[band], vco.TARGET_GHZ) is not None]
    centres = missing(reaching, middle)
    if centres:
        return centres
    band = vco.lock_band(curves, vco.TARGET_GHZ, vmid)
    if band is None:
        return []
    return missing([band], controls) + missing([other for other in (band - 1, band + 1) if other in BANDS], middle)


def tuning_sweep(run_points, controls, vmid, full=False):
    """Sweep results from batches of next_points(), run by run_points(points).

    Every batch must come back whole, since a point that never arrives would
    be asked for again without end.
    """
    results = []
    for _ in range(len(BANDS) * len(controls)):
        points = next_points(curves_of(results), controls, vmid, full)
        if not points:
            return results
        batch = run_points(points)
        returned = sorted((result["band"], round(result["vctrl"], 9)) for result in batch)
        if returned != sorted((band, round(v, 9)) for band, v in points):
            raise wave.WaveformError(f"the sweep asked for {len(points)} points and got back others")
        results.extend(batch)
    raise wave.WaveformError("the sweep did not settle on its points")


def tuning_figures(curves):
    ranges = {band: (min(f for _, f in curve), max(f for _, f in curve)) for band, curve in curves.items()}
    overlaps = vco.band_overlaps(ranges)
    return {
        "range_low_ghz": min(low for low, _ in ranges.values()),
        "range_high_ghz": max(high for _, high in ranges.values()),
        "band_overlap_mhz": min(overlaps.values()),
    }


def lock_plan(curves, vmid):
    """The band kept, its band step in GHz, and the lock points of a band half a step fast and slow."""
    band = vco.lock_band(curves, vco.TARGET_GHZ, vmid)
    if band is None:
        raise wave.WaveformError(f"no band reaches {vco.TARGET_GHZ} GHz over the control range")
    step = vco.band_step(curves, band, vmid)
    lower, higher = vco.offset_controls(curves, band, vmid, step)
    return band, step, lower, higher


def sweep_maxima(results):
    return {name.replace("_max_v", "_sweep_max_v"): max(result[name] for result in results) for name in STRESS}


def bounded_bands(results):
    """Bands whose points run show an interior frequency extreme or an interior stress peak.

    The subset reads each band's range and its largest stress at the two
    control ends, so such a band makes those figures bounds, not values.
    """
    bands = []
    for band in BANDS:
        points = sorted((result for result in results if result["band"] == band), key=lambda result: result["vctrl"])
        if len(points) < 3:
            continue
        steps = [later["frequency_ghz"] - earlier["frequency_ghz"] for earlier, later in zip(points, points[1:])]
        monotonic = all(step > 0 for step in steps) or all(step < 0 for step in steps)
        peaks_inside = any(max(point[name] for point in points[1:-1]) > max(points[0][name], points[-1][name])
                           for name in STRESS)
        if not monotonic or peaks_inside:
            bands.append(band)
    return bands


def describe(results, controls, vmid):
    curves = curves_of(results)
    whole = [band for band in BANDS if len(curves[band]) >= len(controls)]
    middle = around(controls, vmid)
    centred = [band for band in BANDS if band not in whole
               and {round(v, 9) for v in middle} <= {round(v, 9) for v, _ in curves[band]}]
    return (f"every band at {controls[0]:.3f} and {controls[-1]:.3f} V, bands {centred} also at "
            f"{' and '.join(f'{v:.3f}' for v in middle)} V and bands {whole} at all {len(controls)} points, "
            f"{len(results)} runs of {len(BANDS) * len(controls)}")


def main():
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()
    vdd = spice.supply()
    controls = vco.control_points(vdd)
    low, mid, high = controls[0], vdd / 2, controls[-1]
    full = sweep_mode() == "full"

    # tuning curves
    def run_points(points):
        return run_all([(band, v, None, SWEEP_SETTLE, spice.DRIVER_OHMS) for band, v in points], header, netlist, vdd,
                       folder)

    sweep = tuning_sweep(run_points, controls, mid, full)
    curves = curves_of(sweep)
    figures = tuning_figures(curves)
    bounded = [] if full else bounded_bands(sweep)
    results = list(sweep)

    # lock point in the kept band
    band, step_ghz, lower, higher = lock_plan(curves, mid)
    # The first guess comes from the tuning curve. The later ones come from the lock runs alone, at
    # the tolerance level the hardest of them needed, because the levels read up to 4 MHz apart
    # (at_one_level).
    lock_runs = []
    level = 0
    point = None
    for step in range(SECANT_STEPS):
        guess = vco.control_at(curves[band], vco.TARGET_GHZ) if not lock_runs else secant_guess(lock_runs)
        point = vco.simulate(header, netlist, band, guess, vdd, folder, name=f"lock_{step}", level=level)
        results.append(point)
        if point["retries"] > level:
            level = point["retries"]
            lock_runs = [run for run in lock_runs if run["retries"] == level]
        lock_runs.append(point)
        if abs(point["frequency_ghz"] - vco.TARGET_GHZ) <= TOLERANCE_GHZ:
            break
    else:
        raise wave.WaveformError(f"band {band} ended {point['frequency_ghz']:.4f} GHz after {SECANT_STEPS} steps")

    # gain at the lock point and at the two extreme band offsets, and the bits from two drivers
    jobs = (slope_jobs(band, guess, low, high, "lock") + slope_jobs(band, lower, low, high, "low")
            + slope_jobs(band, higher, low, high, "high"))
    jobs += [(band, guess, f"drive_{label}", vco.SETTLE, ohms) for label, ohms in BIT_DRIVES.items()]
    slope_runs = run_all(jobs, header, netlist, vdd, folder)
    drive_runs = dict(zip(BIT_DRIVES, slope_runs[6:]))
    slope_runs = slope_runs[:6]
    figures["bit_drive_shift_mhz"], drive_runs = bit_drive_shift(drive_runs, header, netlist, vdd, folder)
    levels = {}
    for index, label in enumerate(("lock", "low", "high")):
        name = "kvco_mhz_per_v" if label == "lock" else f"kvco_{label}_mhz_per_v"
        figures[name], pair = matched_slope(slope_runs[2 * index:2 * index + 2], header, netlist, vdd, folder, label)
        levels[label] = pair[0]["retries"]
        results.extend(pair)
    for name in ("amplitude_v", "tail_ma", "core_power_mw", "ibias_ua") + STRESS:
        figures[name] = point[name]
    figures.update(sweep_maxima(results))
    cpu_tuning = children_cpu_seconds()

    # phase noise at the lock point, estimated from the impulse sensitivity and .noise
    corner = os.environ.get("SIGNOFF_CORNER", "")
    # The capacitor-loaded tail is estimated only with the full sweep, since no row reads it.
    estimate = vco_noise.vco_figures(header, netlist, band, guess, vdd, folder / "noise", corner,
                                     capacitor_tail=sweep_mode() == "full", kvco=1e6 * figures["kvco_mhz_per_v"])
    figures.update({name: value for name, value in estimate.items() if isinstance(value, float) and name != "cpu_s"})
    carrier = 1e9 * point["frequency_ghz"]
    figures["fom_db"] = vco.figure_of_merit(figures["pn_1mhz_dbc"], carrier, figures["core_power_mw"])
    figures["fom_no_network_db"] = vco.figure_of_merit(figures["pn_1mhz_no_network_dbc"], carrier,
                                                       figures["core_power_mw"])
    figures["fom_ceiling_db"] = vco.fom_ceiling(figures["tank_q"], 1e-3 * figures["tank_loss_ms"], point["amplitude_v"],
                                                figures["core_power_mw"], vco.temperature(header))

    cpu_noise = children_cpu_seconds() - cpu_tuning

    # filter coil against the common source as it runs
    if corner == "typ":
        figures.update({name: value for name, value in vco.cs_impedance(header, netlist, band, guess, vdd,
                                                                          folder / "cs").items() if name != "cpu_s"})

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_ghz", "amplitude_v", "tail_ma", "core_power_mw", "level"])
        for result in sorted(results, key=lambda r: (r["band"], r["vctrl"], r["retries"])):
            writer.writerow([result["band"], f"{result['vctrl']:.4f}", f"{result['frequency_ghz']:.6f}",
                             f"{result['amplitude_v']:.4f}", f"{result['tail_ma']:.4f}",
                             f"{result['core_power_mw']:.4f}", result["retries"]])

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cpu = children_cpu_seconds()
    print(f"cpu_s = {cpu:.1f}")
    print(f"vco bench: CPU {cpu_tuning:.0f} s for the tuning, lock and gain runs, {cpu_noise:.0f} s for the noise "
          f"estimate and {cpu - cpu_tuning - cpu_noise:.0f} s for the common source", file=sys.stderr)
    print(f"vco bench: Kvco pairs at levels {levels}; at 1 MHz the network reads {figures['pn_network_1mhz_dbc']:.1f} "
          f"dBc/Hz ({figures['network_share_pct']:.0f}%), the pair {figures['pn_pair_1mhz_dbc']:.1f} "
          f"({figures['pair_share_pct']:.0f}%) and the tank {figures['pn_tank_1mhz_dbc']:.1f} "
          f"({figures['tank_share_pct']:.0f}%); the varactor nodes add up to {figures['varactor_sum_mhz_per_v']:.1f} "
          f"MHz/V against a Kvco of {figures['kvco_mhz_per_v']:.1f}; largest network sources "
          + ", ".join(f"{source} {value:.1f}" for source, value in estimate["network_sources"][:5]), file=sys.stderr)
    print("vco bench: each tap against the varactor nodes it feeds, MHz/V: "
          + ", ".join(f"{tap} {own / 1e6:.1f} against {fed / 1e6:.1f}" for tap, (own, fed) in estimate["taps"].items()),
          file=sys.stderr)
    repeated = sum(1 for result in results + drive_runs if result["retries"])
    drives = ", ".join(f"{run['frequency_ghz']:.6f} GHz from {run['bit_ohms']:g} ohm" for run in drive_runs)
    print(f"vco bench: band {band} locks at {guess:.4f} V, band step {step_ghz * 1e3:.1f} MHz, offset lock points "
          f"{lower:.4f} and {higher:.4f} V, bits {drives}, "
          f"{len(results) + len(drive_runs)} runs ({repeated} repeated after trap ringing), "
          f"{cpu:.0f} s of ngspice CPU, "
          f"corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}", file=sys.stderr)
    if not full:
        print(f"vco bench: tuning subset, {describe(sweep, controls, mid)}. range_low_ghz, range_high_ghz and "
              "band_overlap_mhz equal the full sweep's when every band tunes monotonically, and otherwise are never "
              "wider than its. The *_sweep_max_v figures are the largest over these runs, which hold every band's "
              "ends, so they equal the full sweep's when each band's stress peaks at an end of the control range "
              "and are a lower bound otherwise. KUSLO_VCO_SWEEP=full runs every point.", file=sys.stderr)
        if bounded:
            print(f"vco bench: bands {bounded} tune non-monotonically or peak in stress inside the control range, so "
                  "the range, overlap and sweep stress figures above are bounds", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, wave.WaveformError, KeyError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
