"""Noise budget: VCO phase noise from its impulse sensitivity and .noise, and the loop's random jitter."""

import csv
import math
import re
from pathlib import Path

import numpy as np

from kuslo import blocks, model, spice, vco, wave

OFFSET = 1e6
BAND = (10e3, 62.5e6)
PROFILE = np.logspace(3, 8, 51)

# impulse sensitivity run: trap at 200 steps a cycle
ISF_STEP = 1.25e-12
KICKS = 20
SPACING = 12
KICK_CHARGE = {"outp": 4e-15, "cs": 4e-15}
HARMONICS = 5
STATIC_CURRENT = 100e-6

# frozen operating points for .noise
PHASES = 16
Q_REF = 1e-12
SWEEP = "dec 2 1e3 1e8"
HOLD = 1.0

# loop sources
LOOP_SWEEP = "dec 10 1e3 1e8"
EDGE_SWEEP = "dec 10 1e6 1e12"
EDGE_BAND = (1e6, 1e12)
EDGE_FREQUENCY = 1e9
REFERENCE_EDGE = 50e-12

GROUPS = (
    ("pair", r"^xvco\.xpair"),
    ("tail", r"^xvco\.xtail\.|^xvco\.xtail$"),
    ("tail bias", r"^xvco\.xtail[rc]|^xbias\.|^rbias$"),
    ("tank coil", r"^xtank\."),
    ("filter coil", r"^xfilter\."),
    ("bank", r"^xvco\.x(bank|switch|bias|inv)"),
    ("varactors", r"^xvco\.x(var|couple|div|ladder)"),
    ("loads", r"^x(div|buffer|adcdiv|load|unit|diode)|^iunit"),
)


class NoiseError(ValueError):
    pass


# band integration

def integrate_band(frequency, density, band=BAND):
    """Integral of a density over band, exact for a power law between points.

    frequency must rise and cover the band. Points at the band edges are
    interpolated on log-log axes.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise NoiseError("a spectrum needs two points or more, with one density for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("the spectrum's frequencies must be positive and rising")
    if np.any(density <= 0):
        raise NoiseError("a density is zero or negative")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")

    logf, logd = np.log(frequency), np.log(density)
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    d = np.exp(np.interp(np.log(f), logf, logd))

    total = 0.0
    for f0, f1, d0, d1 in zip(f[:-1], f[1:], d[:-1], d[1:]):
        slope = math.log(d1 / d0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += d0 * f0 * math.log(f1 / f0)
        else:
            total += d0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def jitter_seconds(frequency, ssb, carrier, band=BAND):
    """RMS jitter from single-sideband phase noise L(f) in 1/Hz over band."""
    return math.sqrt(2 * integrate_band(frequency, ssb, band)) / (2 * math.pi * carrier)


def dbc(ssb):
    return 10 * np.log10(ssb)


# impulse sensitivity

def phase_shifts(t, plus, minus, kick_times, period, settle):
    """Phase that each kick added, from two runs kicked with opposite charges.

    plus and minus are the differential tank voltages of the two runs on the
    same time grid. After each kick the zero crossings from settle to one
    cycle before the next kick are compared, and half their mean time shift is
    the phase of a one-sided kick. Returns one phase step a kick, in radians
    (positive when the crossings come earlier), and the phase of each kick in
    the cycle (0 at the rising zero crossing) from the mean of the two runs.
    """
    t = np.asarray(t, dtype=float)
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if t.size < 2 or plus.shape != t.shape or minus.shape != t.shape:
        raise wave.WaveformError("both runs need the same time grid")
    if not (np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise wave.WaveformError("a tank voltage is not finite")
    if kick_times.size == 0:
        raise wave.WaveformError("no kicks")
    if t[-1] < kick_times[-1] + settle + 2 * period:
        raise wave.WaveformError(f"the run ends at {t[-1]:g} s, before the last kick has settled")

    edges = {}
    for name, v in (("plus", plus), ("minus", minus)):
        rising = wave.crossings(t, v, 0.0, rising=True)
        falling = wave.crossings(t, v, 0.0, rising=False)
        edges[name] = (rising, np.sort(np.concatenate((rising, falling))))

    def shift(start, stop):
        a = edges["plus"][1]
        a = a[(a > start) & (a < stop)]
        b = edges["minus"][1]
        if a.size < 4 or b.size == 0:
            raise wave.WaveformError(f"too few crossings between {start:g} and {stop:g} s")
        nearest = b[np.argmin(np.abs(b[None, :] - a[:, None]), axis=1)]
        if np.any(np.abs(a - nearest) > 0.25 * period):
            raise wave.WaveformError(f"the two runs' crossings between {start:g} and {stop:g} s do not pair up")
        return -0.5 * np.mean(a - nearest) * 2 * np.pi / period

    windows = [(kick_times[0] - (SPACING - 1) * period, kick_times[0] - period)]
    ends = np.append(kick_times[1:], kick_times[-1] + SPACING * period)
    windows += [(kick + settle, end - period) for kick, end in zip(kick_times, ends)]
    cumulative = np.array([shift(*window) for window in windows])
    steps = np.diff(cumulative)

    rising = np.sort(np.concatenate((edges["plus"][0], edges["minus"][0])))
    phases = []
    for kick in kick_times:
        before = rising[rising <= kick]
        if before.size < 2:
            raise wave.WaveformError(f"no rising crossing before the kick at {kick:g} s")
        # both runs' crossings are in the list, so take the mean of the last two
        phases.append((2 * np.pi * (kick - before[-2:].mean()) / period) % (2 * np.pi))
    return steps, np.array(phases)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier series of a periodic function sampled at phases.

    Returns [a0, a1, b1, a2, b2, ...] for a0 + sum(a_m cos(m phi) + b_m sin(m phi)).
    """
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 2 * harmonics + 2:
        raise NoiseError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    if not np.all(np.isfinite(values)):
        raise NoiseError("a sensitivity sample is not finite")
    ordered = np.sort(np.mod(phases, 2 * np.pi))
    gap = np.max(np.diff(np.append(ordered, ordered[0] + 2 * np.pi)))
    if gap > np.pi / harmonics:
        raise NoiseError(f"the samples leave a gap of {gap:.2f} rad in the cycle, too wide for {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for m in range(1, harmonics + 1):
        columns += [np.cos(m * phases), np.sin(m * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full_like(phases, coefficients[0])
    for m in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * m - 1] * np.cos(m * phases) + coefficients[2 * m] * np.sin(m * phases)
    return result


# combining sensitivity and noise

def white_ssb(weighted_psd, offset):
    """L(offset) from white noise whose sensitivity-weighted density is known at each phase.

    weighted_psd holds, for each phase of the cycle, the one-sided density of
    the noise current times its phase sensitivity (rad/C), in rad^2/s^2/Hz.
    The cyclostationary mean gives the phase drift, so L = mean / (2 (2 pi f)^2).
    """
    weighted_psd = np.asarray(weighted_psd, dtype=float)
    if weighted_psd.size == 0 or not np.all(np.isfinite(weighted_psd)) or np.any(weighted_psd < 0):
        raise NoiseError("no usable weighted density")
    return np.mean(weighted_psd) / (2 * (2 * np.pi * np.asarray(offset, dtype=float)) ** 2)


def baseband_ssb(weighted_amplitude, offset):
    """L(offset) from noise near dc, which stays the same over a cycle.

    weighted_amplitude is the square root of the dc-weighted density at each
    phase. A slow source adds coherently over the cycle, so its amplitudes are
    averaged before squaring.
    """
    weighted_amplitude = np.asarray(weighted_amplitude, dtype=float)
    if weighted_amplitude.size == 0 or not np.all(np.isfinite(weighted_amplitude)) or np.any(weighted_amplitude < 0):
        raise NoiseError("no usable weighted amplitude")
    return np.mean(weighted_amplitude) ** 2 / (2 * (2 * np.pi * np.asarray(offset, dtype=float)) ** 2)


# reading .noise results

def read_contributions(path):
    """Per-source output noise from a wrdata file of a noise plot.

    Returns the frequencies and a dict of one-sided densities (squared units
    per Hz) keyed by source. ngspice gives every generator of a device as well
    as the device's total, so only the totals are kept, and they must add up
    to the printed output noise within 1%.
    """
    table = wave.read_table(path, expect=("frequency", "onoise_spectrum"))
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    if not names:
        raise NoiseError(f"{path}: no per-source contributions")
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names):
            continue
        source = re.sub(r"^onoise(?:[._][a-z]\.|[._])", "", name)
        source = re.sub(r"\.msky130_fd_pr__\w+$", "", source)
        totals[source] = totals.get(source, 0.0) + table[name] ** 2
    total = table["onoise_spectrum"] ** 2
    summed = sum(totals.values())
    if np.any(np.abs(summed - total) > 0.01 * total + 1e-300):
        raise NoiseError(f"{path}: the contributions do not add up to the output noise")
    return table["frequency"], totals


def group_of(source):
    for group, pattern in GROUPS:
        if re.search(pattern, source):
            return group
    return "other"


# decks

def _replace_once(text, old, new):
    if text.count(old) != 1:
        raise NoiseError(f"the VCO deck does not hold exactly one '{old.strip()}'")
    return text.replace(old, new)


def unfiltered_netlist(netlist, folder):
    """A copy of the netlist whose vco_core has no filter capacitor, written into folder.

    The product cell keeps its filter. This copy serves only the comparison
    without the tail filter, and its deck wires the tail drain to the common
    source instead of the filter coil.
    """
    text = Path(netlist).read_text()
    inside, lines, removed = False, [], 0
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "vco_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        if inside and words and words[0].startswith("xfilterc"):
            removed += 1
            continue
        lines.append(line)
    if removed == 0:
        raise NoiseError(f"{netlist}: vco_core has no xfilterc devices to remove")
    path = Path(folder) / "netlist_no_filter.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _base_deck(header, netlist, band, vctrl, vdd, name, stop, filtered, folder, options=""):
    text = vco.deck(header, netlist, band, vctrl, vdd, name=name, stop=stop, step=ISF_STEP, options=options)
    if not filtered:
        variant = unfiltered_netlist(netlist, folder)
        text = _replace_once(text, f".include {netlist}\n", f".include {variant}\n")
        text = _replace_once(text, "\nxfilter cs_meter tf filter_coil\n", "\n")
        text = _replace_once(text, "\nvtail cs cs_meter 0\n", "\nvtail cs tf 0\n")
    return text


def kick_deck(header, netlist, band, vctrl, vdd, name, kicks, sign, stop, filtered, folder, options=""):
    """The VCO deck with charge kicks of one sign into the tank and the common source."""
    text = _base_deck(header, netlist, band, vctrl, vdd, name, stop, filtered, folder, options)
    sources = []
    for node, times in kicks.items():
        amplitude = sign * KICK_CHARGE[node] / ISF_STEP
        points = ["0 0"]
        for time in times:
            points.append(f"{time:.6e} 0 {time + ISF_STEP:.6e} {amplitude:.6e} {time + 2 * ISF_STEP:.6e} 0")
        sources.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    text = _replace_once(text, "\n.ic ", "\n" + "\n".join(sources) + "\n\n.ic ")
    # ngspice steps down to attoseconds after a kick's corner, which nine digits print as one time
    text, count = re.subn(r"wrdata \S+ .*", f"option numdgt=15\nwrdata {name}.dat v(outp) v(outn) v(cs) v(tf)",
                          text, count=1)
    if count != 1:
        raise NoiseError("the VCO deck writes no waveform")
    return text


def frozen_deck(header, netlist, band, vctrl, vdd, name, voltages, weights, f0, filtered, folder):
    """The VCO deck frozen at one phase of its cycle, with two weighted noise outputs.

    The tank and the common source are held by sources at the voltages the
    transient had there, and the filter node is held through a large inductor
    so that its filter network still acts at the noise frequencies. Each
    output sums the held sources' currents, weighted by their sensitivities,
    so that a source reaching several held nodes adds its parts with their
    signs.
    """
    text = _base_deck(header, netlist, band, vctrl, vdd, name, 1e-9, filtered, folder)
    text = text[: text.index("\n.ic ")]
    text = _replace_once(text, "\nvcontrol vctrl 0 ", "\nvcontrol vctrl 0 dc ")
    text = re.sub(r"(\nvcontrol vctrl 0 dc \S+)", r"\1 ac 1", text, count=1)
    hold = [f"vholdp outp 0 {voltages['outp']:.6f}", f"vholdn outn 0 {voltages['outn']:.6f}",
            f"vholdc cs 0 {voltages['cs']:.6f}"]
    if filtered:
        hold += [f"lholdt tf tfhold {HOLD:g}", f"vholdt tfhold 0 {voltages['tf']:.6f}"]
    for output, gains in weights.items():
        previous = "0"
        for index, (source, gain) in enumerate(zip(("vholdp", "vholdn", "vholdc"), gains)):
            node = f"{output}{index}" if index < 2 else output
            hold.append(f"h{output}{index} {node} {previous} {source} {gain:.6e}")
            previous = node
    # The varying part is read at the carrier, where the tank's loss is defined, and the dc
    # part over the offsets, where flicker noise lives.
    control = spice.control_block([
        f"noise v(white) vcontrol lin 2 {f0:.6e} {1.001 * f0:.6e} 1",
        f"noise v(slow) vcontrol {SWEEP} 1",
        "setplot noise1",
        f"wrdata {name}_white.dat all",
        "setplot noise3",
        f"wrdata {name}_slow.dat all",
    ])
    return text + "\n* held operating point and weighted outputs\n" + "\n".join(hold) + f"\n\n{control}.end\n"


# VCO phase noise

def _kick_plan(f0):
    """Kick times for each node, SPACING cycles and 1.5/KICKS of a cycle apart.

    An error in f0 adds SPACING times itself to each step. The kicks walk
    through one and a half cycles, so that f0 within 0.1% of the run's own
    frequency still leaves no wide gap.
    """
    period = 1 / f0
    plan, index = {}, 0
    for node in ("outp", "cs"):
        times = []
        for k in range(KICKS):
            index += 1
            times.append(vco.SETTLE + (index * SPACING + 1.5 * k / KICKS) * period)
        plan[node] = times
    # whole picoseconds, so that the deck's printed stop time is the same number
    stop = math.ceil((vco.SETTLE + (index + 1) * SPACING * period + period) * 1e12) * 1e-12
    return plan, stop


def sensitivity(header, netlist, band, vctrl, vdd, folder, filtered=True, tag="vco"):
    """Phase per charge (rad/C) into outp and cs as Fourier series, and the cycle before the kicks.

    Two runs with kicks of opposite sign share the time grid, so the shift of
    their crossings is the kicks' effect alone and is free of even-order terms.
    The dc terms come from two more runs with steady currents of either sign.
    """
    folder = Path(folder)
    settle = vco.SETTLE + vco.WINDOW

    # A run that rings into the varactor model's cosh overflow is repeated, both signs
    # with the same tighter options, so that the pair keeps one time grid.
    def run(attempt, options):
        cpu = 0.0
        tables = {}
        # The kicks walk through the cycle only if they are planned on the run's own
        # frequency, so a short unkicked run at the same step measures it first.
        name = f"{tag}_isf_frequency" + (f"_retry{attempt}" if attempt else "")
        deck = _base_deck(header, netlist, band, vctrl, vdd, name, settle, filtered, folder, options)
        _, seconds = spice.run(deck, folder, name)
        cpu += seconds
        table = wave.read_table(folder / f"{name}.dat", expect=("time", "v(outp)", "v(outn)"))
        wave.require_span(table, settle)
        f0 = wave.frequency(table["time"], table["v(outp)"] - table["v(outn)"], start=vco.SETTLE)
        plan, stop = _kick_plan(f0)
        for sign, label in ((1, "plus"), (-1, "minus")):
            name = f"{tag}_isf_{label}" + (f"_retry{attempt}" if attempt else "")
            deck = kick_deck(header, netlist, band, vctrl, vdd, name, plan, sign, stop, filtered, folder, options)
            _, seconds = spice.run(deck, folder, name)
            cpu += seconds
            table = wave.read_table(folder / f"{name}.dat", expect=("time", "v(outp)", "v(outn)", "v(cs)", "v(tf)"))
            wave.require_span(table, stop)
            tables[label] = table
        return tables, plan, cpu

    (tables, plan, cpu), level = vco.at_tighter_levels(run)
    options = vco.LEVELS[level]

    # common grid for both runs
    t = tables["plus"]["time"]
    grid = np.arange(t[0], t[-1], ISF_STEP / 2)
    diff = {label: np.interp(grid, table["time"], table["v(outp)"] - table["v(outn)"])
            for label, table in tables.items()}
    period = 1 / wave.frequency(grid, diff["plus"], start=vco.SETTLE)

    kick_times = np.concatenate([plan["outp"], plan["cs"]])
    steps, phases = phase_shifts(grid, diff["plus"], diff["minus"], kick_times, period, settle=SPACING // 2 * period)

    series = {}
    for index, node in enumerate(("outp", "cs")):
        part = slice(index * KICKS, (index + 1) * KICKS)
        series[node] = fourier_fit(phases[part], steps[part] / KICK_CHARGE[node])

    # The dc term sets the upconversion of slow noise, and the kicks leave it as the small
    # mean of large steps. A steady current moves the frequency by exactly that term, so it
    # is taken from two runs with opposite currents instead.
    for node in ("outp", "cs"):
        shifted = []
        for sign, label in ((1, "plus"), (-1, "minus")):
            name = f"{tag}_static_{node}_{label}"
            deck = _replace_once(_base_deck(header, netlist, band, vctrl, vdd, name, settle, filtered, folder, options),
                                 "\n.ic ", f"\nistatic 0 {node} dc {sign * STATIC_CURRENT:g}\n.ic ")
            _, seconds = spice.run(deck, folder, name)
            cpu += seconds
            table = wave.read_table(folder / f"{name}.dat", expect=("time", "v(outp)", "v(outn)"))
            wave.require_span(table, settle)
            shifted.append(wave.frequency(table["time"], table["v(outp)"] - table["v(outn)"], start=vco.SETTLE))
        series[node][0] = 2 * np.pi * (shifted[0] - shifted[1]) / (2 * STATIC_CURRENT)

    # the last whole cycle before the first kick, from the mean of both runs
    mean = {key: 0.5 * (np.interp(grid, tables["plus"]["time"], tables["plus"][key])
                        + np.interp(grid, tables["minus"]["time"], tables["minus"][key]))
            for key in ("v(outp)", "v(outn)", "v(cs)", "v(tf)")}
    rising = wave.crossings(grid, mean["v(outp)"] - mean["v(outn)"], 0.0, rising=True)
    rising = rising[rising < kick_times[0] - period]
    if rising.size < 2:
        raise wave.WaveformError("no whole cycle before the first kick")
    cycle = rising[-1] + np.arange(PHASES) / PHASES * period
    voltages = [{node: float(np.interp(time, grid, mean[f"v({node})"])) for node in ("outp", "outn", "cs", "tf")}
                for time in cycle]
    amplitude = wave.amplitude(grid, diff["plus"], start=vco.SETTLE)
    return {"series": series, "voltages": voltages, "frequency": 1 / period, "amplitude": amplitude, "cpu_s": cpu}


def _weights(series, phase):
    """Sensitivities at a phase, split into the part that varies over the cycle and the dc part."""
    outp = fourier_eval(series["outp"], [phase])[0]
    outn = fourier_eval(series["outp"], [phase + np.pi])[0]
    cs = fourier_eval(series["cs"], [phase])[0]
    dc = (series["outp"][0], series["outp"][0], series["cs"][0])
    varying = (outp - dc[0], outn - dc[1], cs - dc[2])
    return {"white": tuple(Q_REF * g for g in varying), "slow": tuple(Q_REF * g for g in dc)}


def phase_noise(header, netlist, band, vctrl, vdd, folder, filtered=True, tag="vco"):
    """Single-sideband phase noise of the VCO at one band and control voltage, by source group.

    Returns a dict with the profile (frequency and L by group, 1/Hz), L at
    1 MHz in dBc/Hz, the sensitivity summary and the CPU seconds.
    """
    folder = Path(folder)
    isf = sensitivity(header, netlist, band, vctrl, vdd, folder, filtered, tag)
    f0 = isf["frequency"]
    cpu = isf["cpu_s"]

    white, slow = {}, {}
    slow_frequency = None
    for index, voltages in enumerate(isf["voltages"]):
        phase = 2 * np.pi * index / PHASES
        name = f"{tag}_frozen{index:02d}"
        deck = frozen_deck(header, netlist, band, vctrl, vdd, name, voltages, _weights(isf["series"], phase), f0,
                           filtered, folder)
        _, seconds = spice.run(deck, folder, name)
        cpu += seconds
        _, contributions = read_contributions(folder / f"{name}_white.dat")
        frequency, low = read_contributions(folder / f"{name}_slow.dat")
        if slow_frequency is None:
            slow_frequency = frequency
        elif not np.allclose(frequency, slow_frequency):
            raise NoiseError(f"{name}: the noise sweep's frequencies changed")
        for source, density in contributions.items():
            white.setdefault(source, []).append(float(density[0]))
        for source, density in low.items():
            slow.setdefault(source, []).append(np.sqrt(density))
    for source in set(white) | set(slow):
        if len(white.get(source, [])) != PHASES or len(slow.get(source, [])) != PHASES:
            raise NoiseError(f"{source} is missing from some frozen phases")

    # per group, on the profile frequencies
    scale = 1 / Q_REF ** 2
    groups = {}
    for source in white:
        flat = white_ssb(np.array(white[source]) * scale, PROFILE)
        amplitude = np.array(slow[source])
        coherent = np.array([baseband_ssb(amplitude[:, k] / Q_REF, 1.0) for k in range(amplitude.shape[1])])
        coherent = np.exp(np.interp(np.log(PROFILE), np.log(slow_frequency), np.log(np.maximum(coherent, 1e-300))))
        close = coherent / PROFILE ** 2
        group = group_of(source)
        groups[group] = groups.get(group, 0.0) + flat + close
    total = sum(groups.values())
    at_offset = float(np.exp(np.interp(np.log(OFFSET), np.log(PROFILE), np.log(total))))

    grid = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    sensitivity_rms = {node: float(np.sqrt(np.mean(fourier_eval(isf["series"][node], grid) ** 2)) * 1e-12)
                       for node in ("outp", "cs")}
    return {
        "pn_1mhz_dbc": float(dbc(at_offset)),
        "frequency": PROFILE.copy(),
        "groups": groups,
        "total": total,
        "carrier_hz": float(f0),
        "amplitude_v": float(isf["amplitude"]),
        "sensitivity_rad_per_pc": sensitivity_rms,
        "series": isf["series"],
        "cpu_s": cpu,
    }


def _profile_rows(frequency, columns):
    return [[f"{f:.6g}"] + [f"{dbc(values[k]):.3f}" for values in columns.values()] for k, f in enumerate(frequency)]


def write_profile(path, frequency, columns):
    """L(f) in dBc/Hz, one column a source, for the plot script."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + list(columns))
        writer.writerows(_profile_rows(frequency, columns))


def vco_figures(header, netlist, band, vctrl, vdd, folder, corner):
    """pn_1mhz_dbc at one corner, and at typ the same core without its tail filter.

    Every figure is an estimate: ngspice has no periodic noise analysis, so the
    phase noise is built from the simulated impulse sensitivity and the
    devices' .noise at frozen phases of the cycle.
    """
    folder = Path(folder)
    with_filter = phase_noise(header, netlist, band, vctrl, vdd, folder / "filter")
    figures = {
        "pn_1mhz_dbc": with_filter["pn_1mhz_dbc"],
        "pn_carrier_ghz": float(with_filter["carrier_hz"]) / 1e9,
        "isf_outp_rad_per_pc": with_filter["sensitivity_rad_per_pc"]["outp"],
        "isf_cs_rad_per_pc": with_filter["sensitivity_rad_per_pc"]["cs"],
        "profile": {"frequency": with_filter["frequency"], "total": with_filter["total"], **with_filter["groups"]},
    }
    cpu = with_filter["cpu_s"]
    if corner == "typ":
        bare = phase_noise(header, netlist, band, vctrl, vdd, folder / "no_filter", filtered=False, tag="no_filter")
        figures["pn_1mhz_no_filter_dbc"] = bare["pn_1mhz_dbc"]
        figures["tail_filter_gain_db"] = bare["pn_1mhz_dbc"] - with_filter["pn_1mhz_dbc"]
        cpu += bare["cpu_s"]
        write_profile(folder / "vco_phase_noise_no_filter.csv", bare["frequency"],
                      {"total": bare["total"], **bare["groups"]})
    write_profile(folder / "vco_phase_noise.csv", with_filter["frequency"],
                  {"total": with_filter["total"], **with_filter["groups"]})
    figures["cpu_s"] = cpu
    return figures


# loop noise

def pump_deck(header, netlist, vctrl, vdd, name):
    """Pump and its bias cell with both sides on, output held at the lock vctrl, current noise out."""
    control = spice.control_block([
        f"noise v(sense) iibias {LOOP_SWEEP} 1",
        "setplot noise1",
        f"wrdata {name}.dat all",
    ])
    return f"""* Kuslo pump and bias noise, both sides on, at {vctrl:.4f} V
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 50
vhigh high 0 {vdd}
vlow low 0 0
iibias 0 ibias dc {vco.IBIAS:g} ac 1
ribias ibias 0 1meg
xbias vdd 0 en ibias vb_tail vbn bias
xpump vdd 0 vbn high low high low low out charge_pump
vhold out 0 dc {vctrl:.6f}
hsense sense 0 vhold 1

{control}.end
"""


def filter_deck(header, netlist, vctrl, name):
    """The loop filter with both its nodes held, short-circuit noise current of its resistor out."""
    control = spice.control_block([
        f"noise v(sense) vhold {LOOP_SWEEP} 1",
        "setplot noise1",
        f"wrdata {name}.dat all",
    ])
    return f"""* Kuslo loop filter resistor noise at {vctrl:.4f} V
.include {header}
.include {netlist}

xfilter vctrl vc1 0 loop_filter
vhold vctrl 0 dc {vctrl:.6f} ac 1
vholdc1 vc1 0 dc {vctrl:.6f}
hsense sense 0 vholdc1 1

{control}.end
"""


def _cell_lines(netlist, cell, names):
    """Device lines of one subcircuit, by instance name, as the netlist has them."""
    inside, found = False, {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] in ([".ends"], [".ENDS"]):
            break
        elif inside and words and words[0].lower() in names:
            found[words[0].lower()] = line
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"{netlist}: {cell} has no {', '.join(missing)}")
    return found


def edge_deck(header, netlist, vdd, name, switching=None):
    """The PFD inputs at their switching points: ref from the 50 ohm source, fb from the TSPC output inverter.

    The inverter's devices are copied from tspc_div2 with their input held,
    so that the switching point can be found by a dc sweep (switching None).
    At the switching point fb is held at vdd/2 to read the inverter's
    short-circuit current noise, and a second copy gives the node's
    capacitance by an ac run.
    """
    lines = _cell_lines(netlist, "tspc_div2", ("xp6", "xn6", "xwo"))

    def inverter(output, source, suffix):
        copied = []
        for line in lines.values():
            words = line.split()
            nodes = {"out": output, "q": source, "vdd": "vdd", "vss": "0"}
            copied.append(" ".join([words[0] + suffix] + [nodes.get(node, node) for node in words[1:]]))
        return "\n".join(copied)

    if switching is None:
        body = f"vq q 0 dc 0\n{inverter('fb', 'q', '')}\nxpfd vdd 0 ref fb up up_b dn dn_b up_late dn_late pfd\n" \
               f"vref ref 0 dc {vdd / 2:.6f}"
        commands = [f"dc vq 0 {vdd:g} {vdd / 1000:g}", f"wrdata {name}.dat v(fb)"]
    else:
        body = f"""* reference through its source resistance
vref refsource 0 dc {vdd / 2:.6f} ac 1
rref refsource ref 50
vq q 0 dc {switching:.6f} ac 1
{inverter('fb', 'q', '')}
vfbhold fb 0 dc {vdd / 2:.6f}
hsense fbsense 0 vfbhold 1
xpfd vdd 0 ref fb up up_b dn dn_b up_late dn_late pfd

* copy for the node capacitance
vqcopy qcopy 0 dc {switching:.6f}
{inverter('fbcopy', 'qcopy', 'c')}
vcap fbcopy 0 dc {vdd / 2:.6f} ac 1
vrefcopy refcopy 0 dc {vdd / 2:.6f}
xpfdcopy vdd 0 refcopy fbcopy upc upc_b dnc dnc_b upc_late dnc_late pfd"""
        commands = [f"ac dec 2 {EDGE_FREQUENCY:g} {10 * EDGE_FREQUENCY:g}",
                    "let capacitance = real(-imag(i(vcap))/(2*pi*real(frequency)))",
                    f"wrdata {name}_cap.dat capacitance",
                    f"noise v(ref) vref {EDGE_SWEEP}",
                    f"noise v(fbsense) vq lin 2 {EDGE_FREQUENCY:g} {1.001 * EDGE_FREQUENCY:g}",
                    "setplot noise1", f"wrdata {name}_ref.dat onoise_spectrum",
                    "setplot noise3", f"wrdata {name}_fb.dat onoise_spectrum"]
    return f"""* Kuslo PFD input edges at the switching point
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
{body}

{spice.control_block(commands)}.end
"""


def _switching_point(table, vdd):
    """Input voltage at which the inverter's output crosses vdd/2."""
    sweep = table.get("v-sweep", table.get("vq"))
    if sweep is None:
        raise NoiseError("the dc sweep has no scale")
    crossing = wave.crossings(sweep, table["v(fb)"], 0.5 * vdd, rising=False)
    if crossing.size != 1:
        raise NoiseError(f"the inverter crosses vdd/2 {crossing.size} times in its dc sweep")
    return float(crossing[0])


def _slew(table, name, vdd):
    """Mean slope at vdd/2 of the rising edges of a waveform, in V/s."""
    t, v = table["time"], table[name]
    edges = wave.crossings(t, v, 0.5 * vdd, rising=True)
    if edges.size == 0:
        raise wave.WaveformError(f"{name} has no rising edge")
    slopes = np.interp(edges, t[1:], np.diff(v) / np.diff(t))
    if np.any(slopes <= 0):
        raise wave.WaveformError(f"{name} does not rise through vdd/2")
    return float(np.mean(slopes))


def slewing_edge(current_density, capacitance, slope, vdd):
    """RMS timing noise of a node that a gate slews from rail to vdd/2.

    The white noise current integrates on the node for the time the edge
    takes to reach vdd/2, and the edge's own current C*slope turns the
    voltage error into time.
    """
    if min(current_density, capacitance, slope, vdd) <= 0 or not all(
            map(math.isfinite, (current_density, capacitance, slope, vdd))):
        raise NoiseError("edge noise needs positive, finite density, capacitance, slope and supply")
    duration = 0.5 * vdd / slope
    return math.sqrt(0.5 * current_density * duration) / (capacitance * slope)


def edge_jitter(header, netlist, vdd, folder, amplitude, divider_waveform=None):
    """RMS timing noise of the reference and feedback edges at the PFD inputs, in seconds.

    The reference edge is the bench source (50 ohm, 50 ps edges), whose node
    noise settles within the edge, so its noise integrated over EDGE_BAND is
    divided by the slope. The feedback edge is slewed by the TSPC output
    inverter and uses slewing_edge(), with its slope read from a divider run
    at 4 GHz driven at the VCO's own swing. divider_waveform can name such a
    run's wrdata file (time and v(div_clk)), and the run is made here when it
    is None.
    """
    folder = Path(folder)
    _, cpu = spice.run(edge_deck(header, netlist, vdd, "edges_dc"), folder, "edges_dc")
    switching = _switching_point(wave.read_table(folder / "edges_dc.dat"), vdd)
    _, seconds = spice.run(edge_deck(header, netlist, vdd, "edges", switching), folder, "edges")
    cpu += seconds
    reference = wave.read_table(folder / "edges_ref.dat", expect=("frequency", "onoise_spectrum"))
    reference_noise = math.sqrt(integrate_band(reference["frequency"], reference["onoise_spectrum"] ** 2, EDGE_BAND))
    feedback = wave.read_table(folder / "edges_fb.dat", expect=("frequency", "onoise_spectrum"))
    capacitance = wave.read_table(folder / "edges_cap.dat", expect=("frequency", "capacitance"))

    if divider_waveform is None:
        run = blocks.divider_run(header, netlist, vco.TARGET_GHZ * 1e9, amplitude / 2, vdd, folder, "edges_divider")
        if not run["correct"]:
            raise wave.WaveformError("the divider does not divide 4 GHz at the VCO's swing")
        cpu += run["cpu_s"]
        divider_waveform = folder / "edges_divider.dat"
    divider = wave.read_table(divider_waveform, expect=("time", "v(div_clk)"))
    edges = {
        "ref": reference_noise / (vdd / REFERENCE_EDGE),
        "fb": slewing_edge(float(feedback["onoise_spectrum"][0] ** 2), float(capacitance["capacitance"][0]),
                           _slew(divider, "v(div_clk)", vdd), vdd),
    }
    return edges, cpu


def _loop_run(deck, folder, name):
    _, cpu = spice.run(deck, folder, name)
    frequency, contributions = read_contributions(Path(folder) / f"{name}.dat")
    return frequency, contributions, cpu


def _on_profile(frequency, density):
    return np.exp(np.interp(np.log(PROFILE), np.log(frequency), np.log(np.maximum(density, 1e-300))))


def loop_sources(params, vco_ssb, pump_density, resistor_density, edge_seconds, reset_pulse):
    """Output L(f) on PROFILE for each loop source, all single-sideband in 1/Hz.

    vco_ssb is the free-running VCO's L(f). pump_density is the pump output
    current noise with both sides on (A^2/Hz), which reaches the filter only
    during the reset pulse. resistor_density is the filter resistor's series
    voltage noise (V^2/Hz), which reaches vctrl through C2 with the pump
    open. edge_seconds holds the RMS timing noise of each PFD input edge,
    white and sampled once a reference cycle.
    """
    f = PROFILE
    duty = reset_pulse * params.f_ref
    if not 0 < duty < 1:
        raise NoiseError(f"a reset pulse of {reset_pulse:g} s gives a pump duty cycle of {duty:g}")
    closed = np.abs(model.closed_loop(params, f)) ** 2
    error = np.abs(model.error_transfer(params, f)) ** 2
    s = 2j * np.pi * f
    to_vctrl = np.abs(1 / (s * params.c2) / (params.r + 1 / (s * params.c1) + 1 / (s * params.c2))) ** 2

    edge_variance = sum(sigma ** 2 for sigma in edge_seconds.values())
    reference_phase = (2 * np.pi * params.f_ref) ** 2 * edge_variance / params.f_ref
    return {
        "vco": vco_ssb * error,
        "pump_bias": 0.5 * closed * (2 * np.pi / params.icp) ** 2 * pump_density * duty,
        "filter_resistor": 0.5 * error * (params.kvco / f) ** 2 * to_vctrl * resistor_density,
        "pfd_divider_reference": closed * reference_phase * np.ones_like(f),
    }


def jitter_figures(header, netlist, params, band, vctrl, vdd, folder, reset_pulse=None, divider_waveform=None):
    """Random-jitter estimate of the locked loop from 10 kHz to 62.5 MHz, with each source's share.

    params is the corner's model.LoopParameters. The VCO's own phase noise
    comes from phase_noise() at band and vctrl, the pump and bias from .noise
    of the pump with both sides on, the filter resistor from the kit
    resistor's .noise (its short-circuit current times the measured R), and
    the PFD inputs from their switching-point noise.
    reset_pulse is measured by a PFD run when it is not given, and
    divider_waveform is passed to edge_jitter(). Writes
    phase_noise_by_source.csv into folder.
    """
    folder = Path(folder)
    carrier = params.n * params.f_ref
    vco_noise = phase_noise(header, netlist, band, vctrl, vdd, folder / "vco")
    cpu = vco_noise["cpu_s"]

    frequency, pump, seconds = _loop_run(pump_deck(header, netlist, vctrl, vdd, "pump_noise"), folder, "pump_noise")
    cpu += seconds
    pump_density = _on_profile(frequency, sum(pump.values()))
    deck = filter_deck(header, netlist, vctrl, "filter_noise")
    frequency, resistor, seconds = _loop_run(deck, folder, "filter_noise")
    cpu += seconds
    own = [density for source, density in resistor.items() if source.startswith("xfilter.")]
    if not own:
        raise NoiseError("the filter run has no contribution from the filter's resistor")
    resistor_density = _on_profile(frequency, sum(own) * params.r ** 2)

    edges, seconds = edge_jitter(header, netlist, vdd, folder / "edges", vco_noise["amplitude_v"], divider_waveform)
    cpu += seconds
    if reset_pulse is None:
        timing = blocks.pfd_timing(header, netlist, vdd, folder / "pfd")
        reset_pulse = timing["reset_pulse"]
        cpu += timing["cpu_s"]

    sources = loop_sources(params, vco_noise["total"], pump_density, resistor_density, edges, reset_pulse)
    total = sum(sources.values())
    write_profile(folder / "phase_noise_by_source.csv", PROFILE, {**sources, "total": total})

    figures = {"jitter_ps": 1e12 * jitter_seconds(PROFILE, total, carrier)}
    for source, ssb in sources.items():
        figures[f"{source}_ps"] = 1e12 * jitter_seconds(PROFILE, ssb, carrier)
    figures["vco_pn_1mhz_dbc"] = vco_noise["pn_1mhz_dbc"]
    figures["reference_edge_fs"] = 1e15 * edges["ref"]
    figures["feedback_edge_fs"] = 1e15 * edges["fb"]
    figures["cpu_s"] = cpu
    return figures
