"""VCO phase noise from the impulse sensitivity of the tank and the common source, and .noise at frozen phases."""

import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kuslo import bias_nodes, spice, tank, vco, wave, workers

OFFSET = 1e6
PROFILE = np.logspace(3, 8, 51)

# impulse sensitivity run: trap at 200 steps a cycle
# 16 kicks 8 cycles apart read L(1 MHz) within 0.05 dB of 20 kicks 12 cycles apart, with and without
# the tail filter, in 58% of the run.
ISF_STEP = 1.25e-12
KICKS = 16
SPACING = 8
WALK = 1.25
KICK_CHARGE = {"outp": 4e-15, "cs": 4e-15}
HARMONICS = 5

# static-current runs for the dc term, read after the tail network has settled
# They read a frequency, so they take twice the kick runs' step: L(1 MHz) and the filter's benefit
# read the same to 0.01 dB, and the pushing into cs 2% lower with the filter.
STATIC_CURRENT = 100e-6
STATIC_SETTLE = 20e-9
STATIC_STEP = 2.5e-12

# frozen operating points for .noise
PHASES = 16
Q_REF = 1e-12
SWEEP = "dec 2 1e3 1e8"
HOLD = 1.0
HELD = ("vholdp", "vholdn", "vholdc")
WHOLE_WHITE = "isf"

# the product core and the two references without the tail filter
VARIANTS = ("filter", "no_filter", "capacitor_tail")

GROUPS = (
    ("pair", r"^xvco\.xpair"),
    ("tail", r"^xvco\.xtail$|^xvco\.xtail\."),
    ("tail bias", r"^xvco\.xtail(r|c|sw)|^xbias\.|^ribias$"),
    ("tank coil", r"^xtank\."),
    ("filter coil", r"^xfilter\."),
    ("bank", r"^xvco\.x(bank|switch|bias|inv)"),
    ("varactors", r"^xvco\.(x(var|couple|div|ladder)|rloss_)"),
    ("loads", r"^x(div|buffer|adcdiv|load|unit|diode)|^iunit"),
)

# the passive tank's own loss
TANK_GROUPS = ("tank coil", "varactors", "bank", "loads")

# sources whose noise follows the swing, weighted by the whole sensitivity at each phase
CYCLOSTATIONARY = r"^xvco\.x(pair|switch)"


class NoiseError(ValueError):
    pass


def dbc(ssb):
    return 10 * np.log10(ssb)


def at_offset(profile, offset=OFFSET):
    """A profile on PROFILE read at one offset, on log-log axes."""
    return float(np.exp(np.interp(np.log(offset), np.log(PROFILE), np.log(profile))))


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

    # Each run's phase is read from its own last rising crossing, and the two are averaged
    # on the circle. A kick that lands on a crossing can fall just after it in one run and
    # just before it in the other, where a mean of crossing times would read half a cycle.
    phases = []
    for kick in kick_times:
        pointers = []
        for name in ("plus", "minus"):
            before = edges[name][0][edges[name][0] <= kick]
            if before.size == 0:
                raise wave.WaveformError(f"no rising crossing before the kick at {kick:g} s")
            pointers.append(np.exp(2j * np.pi * (kick - before[-1]) / period))
        phases.append(np.angle(sum(pointers)) % (2 * np.pi))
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
        result += harmonic(coefficients, m, phases)
    return result


def harmonic(coefficients, m, phases):
    """The m-th harmonic term of a Fourier series at phases, a_m cos(m phi) + b_m sin(m phi)."""
    phases = np.asarray(phases, dtype=float)
    return coefficients[2 * m - 1] * np.cos(m * phases) + coefficients[2 * m] * np.sin(m * phases)


def static_sensitivity(frequency_plus, frequency_minus, current=STATIC_CURRENT):
    """dc sensitivity in rad/C (2 pi df/dI) from runs with +current and -current steady into a node."""
    values = (frequency_plus, frequency_minus, current)
    if not all(map(math.isfinite, values)) or min(values) <= 0:
        raise NoiseError("a static run needs two positive, finite frequencies and a positive current")
    return 2 * np.pi * (frequency_plus - frequency_minus) / (2 * current)


def pushing_mhz_per_ma(dc_sensitivity):
    """Frequency pushing in MHz/mA from a dc sensitivity in rad/C.

    Positive when a steady current pushed into the node raises the
    frequency, as static_deck() pushes it for a positive current.
    """
    if not math.isfinite(dc_sensitivity):
        raise NoiseError("the dc sensitivity is not finite")
    return float(dc_sensitivity / (2 * np.pi) * 1e-9)


def settled_frequency(table):
    """Frequency of a static-current run over its last WINDOW, from STATIC_SETTLE on."""
    wave.require_span(table, STATIC_SETTLE + vco.WINDOW)
    return wave.frequency(table["time"], table["v(outp)"] - table["v(outn)"], start=STATIC_SETTLE)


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


def coherent_amplitude(dc, varying, whole):
    """Signed mean over the cycle of a slow source weighted by its whole sensitivity.

    dc, varying and whole are the magnitudes that .noise gives at each phase
    (first axis) for the outputs weighted by the dc term, by the varying part
    and by both. A slow source keeps its value over a cycle, so what moves
    the phase is mean(Gamma alpha) = c0 mean(alpha) + mean(Gamma_varying alpha).
    The varying part's sign against the dc part comes from
    |whole|^2 = |dc|^2 + |varying|^2 + 2 dc varying, and the dc-weighted
    transfer is taken to keep its sign over the cycle.
    """
    dc, varying, whole = (np.asarray(values, dtype=float) for values in (dc, varying, whole))
    if dc.size == 0 or dc.shape != varying.shape or dc.shape != whole.shape:
        raise NoiseError("the three slow outputs need one magnitude each at every phase")
    if not all(np.all(np.isfinite(values)) and np.all(values >= 0) for values in (dc, varying, whole)):
        raise NoiseError("a slow magnitude is negative or not finite")

    # Rounding in the printed magnitudes can push the projection past the triangle
    # bounds where dc is small, so it is clipped to them. With no dc part at all
    # there is no sign to go by, and the varying part is taken to cancel over the
    # cycle, as it does for a source across a symmetric tank.
    safe = np.where(dc > 0, dc, 1.0)
    projection = np.where(dc > 0, (whole ** 2 + dc ** 2 - varying ** 2) / (2 * safe), 0.0)
    projection = np.clip(projection, dc - varying, dc + varying)
    return np.mean(projection, axis=0)


def baseband_ssb(dc, varying, whole, offset):
    """L(offset) from noise near dc, which holds its value over a cycle.

    dc, varying and whole are the sensitivity-weighted amplitudes (square
    roots of the densities) at each phase, as coherent_amplitude() takes
    them, in rad/s/sqrt(Hz). A slow source adds coherently over the cycle,
    so its signed amplitudes are averaged before squaring.
    """
    amplitude = coherent_amplitude(dc, varying, whole)
    return amplitude ** 2 / (2 * (2 * np.pi * np.asarray(offset, dtype=float)) ** 2)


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


def is_cyclostationary(source):
    return re.search(CYCLOSTATIONARY, source) is not None


def write_profile(path, frequency, columns):
    """L(f) in dBc/Hz, one column a source, for the plot scripts."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + list(columns))
        for k, f in enumerate(frequency):
            writer.writerow([f"{f:.6g}"] + [f"{dbc(values[k]):.3f}" for values in columns.values()])


# decks

def _replace_once(text, old, new):
    if text.count(old) != 1:
        raise NoiseError(f"the VCO deck does not hold exactly one '{old.strip()}'")
    return text.replace(old, new)


def core_variant(netlist, folder, variant):
    """The netlist for one variant of the core, a copy written into folder for the references.

    no_filter is the core with its tail filter shorted out: the filter
    capacitor goes, and so does every capacitor with tf on either side, which
    in an extracted netlist is the wiring of tf. capacitor_tail keeps that
    wiring, so its tail drain still carries the extracted wire of tf. The
    decks of both tie the tail drain to the common source in place of the
    filter coil. The product cell keeps its filter.
    """
    if variant not in VARIANTS:
        raise NoiseError(f"no core variant '{variant}'; there are {', '.join(VARIANTS)}")
    if variant == "filter":
        return Path(netlist)
    lines, removed = [], 0
    for line, inside in tank.core_lines(netlist):
        words = line.lower().split()
        if inside and words and words[0].startswith("xfilterc"):
            removed += 1
            continue
        if variant == "no_filter" and inside and words[:1] and words[0][0] == "c" and "tf" in words[1:3]:
            continue
        lines.append(line)
    if removed == 0:
        raise NoiseError(f"{netlist}: vco_core has no xfilterc devices to remove")
    return tank.write_netlist(folder, f"netlist_{variant}", lines)


def with_varactor_loss(netlist, folder, conductances):
    """A copy of netlist whose vco_core carries a thermal source of 4kT G across each varactor.

    conductances maps each varactor's instance name to its own conductance
    at f0, in S. The source is a resistor of 1/G shorted by a 0 V source
    whose current a CCCS copies across the varactor, so the copy adds the
    noise of the kit's noiseless loss without adding the loss a second time.
    Only the frozen decks take this copy.
    """
    netlist = Path(netlist)
    names = {name.lower(): value for name, value in conductances.items()}
    bad = [name for name, value in names.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise NoiseError(f"no positive conductance for {', '.join(bad)}")
    lines, found = [], set()
    for line, inside in tank.core_lines(netlist):
        words = line.split()
        lowered = [word.lower() for word in words]
        lines.append(line)
        if inside and lowered and lowered[0] in names:
            if lowered[4:5] != [tank.VARACTOR]:
                raise NoiseError(f"{netlist}: {words[0]} is not a {tank.VARACTOR}")
            label = lowered[0][1:]
            lines += [f"rloss_{label} loss_{label} {words[3]} {1 / names[lowered[0]]:.6e}",
                      f"vloss_{label} loss_{label} {words[3]} 0",
                      f"floss_{label} {words[1]} {words[2]} vloss_{label} 1"]
            found.add(lowered[0])
    missing = sorted(set(names) - found)
    if missing:
        raise NoiseError(f"{netlist}: vco_core has no {', '.join(missing)}")
    return tank.write_netlist(folder, f"{netlist.stem}_varactor_loss", lines)


def _base_deck(header, netlist, band, vctrl, vdd, name, stop, variant, folder, options="", losses=None, step=None):
    text = vco.deck(header, netlist, band, vctrl, vdd, name=name, stop=stop, step=step or ISF_STEP, options=options)
    core = core_variant(netlist, folder, variant)
    if losses is not None:
        core = with_varactor_loss(core, folder, losses)
    if core != Path(netlist):
        text = _replace_once(text, f".include {netlist}\n", f".include {core}\n")
    if variant != "filter":
        text = _replace_once(text, "\nxfilter cs_meter tf filter_coil\n", "\n")
        text = _replace_once(text, "\nvtail cs cs_meter 0\n", "\nvtail cs tf 0\n")
    return text


def kick_deck(header, netlist, band, vctrl, vdd, name, kicks, sign, stop, variant, folder, options=""):
    """The VCO deck with charge kicks of one sign into the tank and the common source."""
    text = _base_deck(header, netlist, band, vctrl, vdd, name, stop, variant, folder, options)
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


def static_deck(header, netlist, band, vctrl, vdd, name, node, current, variant, folder, options=""):
    """The VCO deck with a steady current into one node, run long enough to settle."""
    text = _base_deck(header, netlist, band, vctrl, vdd, name, STATIC_SETTLE + vco.WINDOW, variant, folder, options,
                      step=STATIC_STEP)
    return _replace_once(text, "\n.ic ", f"\nistatic 0 {node} dc {current:g}\n.ic ")


def frozen_weights(series, phase):
    """Gains of the frozen deck's weighted outputs at one phase.

    Returns, for each output, the harmonic it is read at (0 for the slow
    sweep) and its gains on the currents of the held outp, outn and cs, in
    rad per Q_REF. Output harmonicM carries the m-th harmonic terms of the
    sensitivities, and dc, varying and whole carry the dc terms, the rest,
    and both. WHOLE_WHITE carries the whole sensitivity too, read at f0 for
    the white noise of the cyclostationary sources. outn has outp's
    sensitivity half a cycle later.
    """
    count = (len(series["outp"]) - 1) // 2
    if count < 1 or len(series["cs"]) != len(series["outp"]):
        raise NoiseError("the sensitivity series need the same harmonics, one or more")
    outputs = {}
    for m in range(1, count + 1):
        terms = (harmonic(series["outp"], m, phase), harmonic(series["outp"], m, phase + np.pi),
                 harmonic(series["cs"], m, phase))
        outputs[f"harmonic{m}"] = (m, tuple(Q_REF * float(term) for term in terms))
    dc = tuple(Q_REF * float(term) for term in (series["outp"][0], series["outp"][0], series["cs"][0]))
    varying = tuple(sum(gains[index] for _, gains in outputs.values()) for index in range(3))
    outputs["dc"] = (0, dc)
    outputs["varying"] = (0, varying)
    outputs["whole"] = (0, tuple(a + b for a, b in zip(dc, varying)))
    outputs[WHOLE_WHITE] = (1, outputs["whole"][1])
    return outputs


def frozen_deck(header, netlist, band, vctrl, vdd, name, voltages, weights, f0, variant, folder, losses=None):
    """The VCO deck frozen at one phase of its cycle, with one weighted noise output for each of weights.

    The tank and the common source are held by sources at the voltages the
    transient had there, and the filter node is held through a large inductor
    so that its filter network still acts at the noise frequencies. Each
    output sums the held sources' currents, weighted by their sensitivities,
    so that a source reaching several held nodes adds its parts with their
    signs. A harmonic output is read at its multiple of f0 and a slow one
    over SWEEP, and output X of run N is written to N_X.dat. losses, the
    varactors' own conductances, puts their thermal noise into the core
    (with_varactor_loss()).
    """
    text = _base_deck(header, netlist, band, vctrl, vdd, name, 1e-9, variant, folder, losses=losses)
    text = text[: text.index("\n.ic ")]
    text = _replace_once(text, "\nvcontrol vctrl 0 ", "\nvcontrol vctrl 0 dc ")
    text = re.sub(r"(\nvcontrol vctrl 0 dc \S+)", r"\1 ac 1", text, count=1)
    hold = [f"vholdp outp 0 {voltages['outp']:.6f}", f"vholdn outn 0 {voltages['outn']:.6f}",
            f"vholdc cs 0 {voltages['cs']:.6f}"]
    if variant == "filter":
        hold += [f"lholdt tf tfhold {HOLD:g}", f"vholdt tfhold 0 {voltages['tf']:.6f}"]

    commands = []
    for number, (output, (multiple, gains)) in enumerate(weights.items()):
        previous = "0"
        for index, (source, gain) in enumerate(zip(HELD, gains)):
            node = f"{output}{index}" if index < len(HELD) - 1 else output
            hold.append(f"h{output}{index} {node} {previous} {source} {gain:.6e}")
            previous = node
        if multiple:
            frequency = multiple * f0
            commands.append(f"noise v({output}) vcontrol lin 2 {frequency:.6e} {1.001 * frequency:.6e} 1")
        else:
            commands.append(f"noise v({output}) vcontrol {SWEEP} 1")
        # every noise analysis makes a spectrum plot and then an integrated one
        commands += [f"setplot noise{2 * number + 1}", f"wrdata {name}_{output}.dat all"]
    control = spice.control_block(commands)
    return text + "\n* held operating point and weighted outputs\n" + "\n".join(hold) + f"\n\n{control}.end\n"


# VCO phase noise

def _kick_plan(f0):
    """Kick times for each node, SPACING cycles and WALK/KICKS of a cycle apart.

    An error in f0 adds SPACING times itself to each step. The kicks walk
    through WALK cycles, so that f0 within 0.1% of the run's own frequency
    still leaves no wide gap.
    """
    period = 1 / f0
    plan, index = {}, 0
    for node in ("outp", "cs"):
        times = []
        for k in range(KICKS):
            index += 1
            times.append(vco.SETTLE + (index * SPACING + WALK * k / KICKS) * period)
        plan[node] = times
    # whole picoseconds, so that the deck's printed stop time is the same number
    stop = math.ceil((vco.SETTLE + (index + 1) * SPACING * period + period) * 1e12) * 1e-12
    return plan, stop


def sensitivity(header, netlist, band, vctrl, vdd, folder, variant="filter", tag="vco", carrier=None):
    """Phase per charge (rad/C) into outp and cs as Fourier series, and the cycle before the kicks.

    Two runs with kicks of opposite sign share the time grid, so the shift of
    their crossings is the kicks' effect alone and is free of even-order terms.
    The dc terms come from two more runs with steady currents of either sign.
    The kicks are planned on carrier (Hz) where it is given, and otherwise on
    a short unkicked run at the kick runs' own step and options.
    """
    folder = Path(folder)
    settle = vco.SETTLE + vco.WINDOW

    # A run that rings into the varactor model's cosh overflow is repeated, both signs
    # with the same tighter options, so that the pair keeps one time grid.
    def run(attempt, options):
        cpu = 0.0
        tables = {}
        # The kicks walk through the cycle only if they are planned within 0.1% of the
        # run's own frequency.
        f0 = carrier
        if f0 is None:
            name = f"{tag}_isf_frequency" + (f"_retry{attempt}" if attempt else "")
            deck = _base_deck(header, netlist, band, vctrl, vdd, name, settle, variant, folder, options)
            _, seconds = spice.run(deck, folder, name)
            cpu += seconds
            table = wave.read_table(folder / f"{name}.dat", expect=("time", "v(outp)", "v(outn)"))
            wave.require_span(table, settle)
            f0 = wave.frequency(table["time"], table["v(outp)"] - table["v(outn)"], start=vco.SETTLE)
        plan, stop = _kick_plan(f0)
        for sign, label in ((1, "plus"), (-1, "minus")):
            name = f"{tag}_isf_{label}" + (f"_retry{attempt}" if attempt else "")
            deck = kick_deck(header, netlist, band, vctrl, vdd, name, plan, sign, stop, variant, folder, options)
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
            deck = static_deck(header, netlist, band, vctrl, vdd, name, node, sign * STATIC_CURRENT, variant, folder,
                               options)
            _, seconds = spice.run(deck, folder, name)
            cpu += seconds
            shifted.append(settled_frequency(wave.read_table(folder / f"{name}.dat",
                                                             expect=("time", "v(outp)", "v(outn)"))))
        series[node][0] = static_sensitivity(*shifted)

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


def above_floor(density):
    """Slow densities less each phase's own density at the top of the sweep, in power, never below zero.

    density holds one row a phase over SWEEP. What is left approximates the
    flicker part alone, taking the top of the sweep as the white floor. Where
    flicker still holds a share of the density there, that share is taken
    from every frequency, which at 1 MHz moves a 10 MHz corner's flicker by
    0.04 dB.
    """
    density = np.asarray(density, dtype=float)
    return np.maximum(density - density[:, -1:], 0.0)


def combine(frozen, multiples, sweep, cyclostationary=is_cyclostationary):
    """White and slow L(f) on PROFILE for each source, from the frozen runs' weighted densities.

    frozen holds one dict a phase, output name to {source: density}, with
    the densities in (rad per Q_REF)^2/s^2/Hz as the outputs of
    frozen_weights() give them. multiples maps each output to the harmonic
    it was read at (0 for the slow outputs, which hold one density for each
    frequency of sweep).

    A stationary source's white part is the sum over the harmonic outputs of
    their mean over the cycle, each read at its first frequency, and its slow
    part comes from the dc, varying and whole outputs through baseband_ssb().
    A source for which cyclostationary(source) is true is correlated between
    its bands, so its white part is the mean over the cycle of the
    WHOLE_WHITE output, mean(Gamma^2 S). That already holds the baseband
    share of its white noise, so its slow part is taken from the slow
    outputs above their white floor (above_floor()). Returns
    {source: (white, slow)}.
    """
    if not frozen:
        raise NoiseError("no frozen phases")
    harmonics = [output for output in multiples if output.startswith("harmonic")]
    missing = [output for output in ("dc", "varying", "whole", WHOLE_WHITE) if output not in multiples]
    if missing or not harmonics:
        raise NoiseError(f"the frozen outputs lack {', '.join(missing) or 'a harmonic'}")
    if any(set(run) != set(multiples) for run in frozen):
        raise NoiseError("a frozen phase does not hold every output")
    sources = set().union(*(set(run[output]) for run in frozen for output in multiples))
    sweep = np.asarray(sweep, dtype=float)

    parts = {}
    for source in sorted(sources):
        correlated = cyclostationary(source)
        try:
            if correlated:
                white = [float(run[WHOLE_WHITE][source][0]) for run in frozen]
            else:
                white = [sum(float(run[output][source][0]) for output in harmonics) for run in frozen]
            slow = {output: np.array([run[output][source] for run in frozen]) for output in ("dc", "varying", "whole")}
        except KeyError:
            raise NoiseError(f"{source} is missing from some frozen phases or outputs") from None
        if any(values.shape != (len(frozen), sweep.size) for values in slow.values()):
            raise NoiseError(f"{source} has a slow output that does not follow the sweep")
        if correlated:
            slow = {output: above_floor(values) for output, values in slow.items()}
        slow = {output: np.sqrt(values) for output, values in slow.items()}
        flat = white_ssb(np.array(white) / Q_REF ** 2, PROFILE)
        coherent = baseband_ssb(slow["dc"] / Q_REF, slow["varying"] / Q_REF, slow["whole"] / Q_REF, 1.0)
        coherent = np.exp(np.interp(np.log(PROFILE), np.log(sweep), np.log(np.maximum(coherent, 1e-300))))
        parts[source] = (flat, coherent / PROFILE ** 2)
    return parts


def totals(parts, network):
    """L(f) by group with the network as a group of its own, and the white, slow and whole totals.

    parts is combine()'s {source: (white, slow)}, network the result of
    bias_nodes.network(), whose noise reaches the frequency by a path of its
    own and so adds in power.
    """
    if "total" not in network or np.shape(network["total"]) != PROFILE.shape:
        raise NoiseError("the network term does not follow the profile")
    groups = {}
    for source, (white, slow) in parts.items():
        group = group_of(source)
        groups[group] = groups.get(group, 0.0) + white + slow
    groups["network"] = network["total"]
    white = sum(part[0] for part in parts.values())
    slow = sum(part[1] for part in parts.values())
    return groups, white, slow, white + slow + network["total"]


def phase_noise(header, netlist, band, vctrl, vdd, folder, variant="filter", tag="vco", network=None):
    """Single-sideband phase noise of the VCO at one band and control voltage, by source group.

    The sensitivities of outp (and so outn) and cs are Fourier series in
    rad/C. At each of PHASES frozen phases, .noise reads every source's
    current into the held nodes, weighted by the sensitivities at that
    phase. For a stationary source behind a network (tail, tail bias, coils,
    varactor and ladder resistors, loads), noise near m f0 reaches the phase
    through the m-th harmonic terms, so that output is read at m f0 with the
    source's transfer there, for m up to HARMONICS, and the bands are added
    in power. The pair devices and the bank switches are cyclostationary, so
    their bands are correlated wherever the sensitivity's harmonics cancel,
    and their white noise is weighted by the whole sensitivity at each phase
    and read at f0 instead. The slow part is read over SWEEP with the dc
    terms, the varying part and both (coherent_amplitude()), and for the
    cyclostationary sources only above their white floor, since the whole
    weighting already holds the baseband share of their white noise
    (combine()). The kit's varactors lose energy in a behavioural resistor
    that .noise leaves silent, so each gets a thermal source of 4kT G from
    its own conductance in an AC run of the passive tank at f0.

    What is approximated: each source's noise is frozen at the phase's
    operating point, so its cyclostationary modulation is the density moving
    from phase to phase. A cyclostationary source's whole weighting takes its
    transfer at f0 for every band. That is exact for the pair, whose noise
    flows straight into the held nodes, but a switch sits behind its bank
    capacitors, whose transfer rises with frequency, so its dc share is
    overstated and its upper bands understated. A stationary band is read
    at m f0 itself rather than at m f0 plus the offset, harmonics above
    HARMONICS are left out, and the slow part drops any share of the varying
    term in quadrature with the dc term. The varactors' loss noise is taken at their quiescent bias, which
    the frozen decks keep since the coupling capacitors hold their dc.

    The coupling capacitors also block the slow path by which the bias
    network's noise moves the varactors' bias, so that term comes from
    bias_nodes.network(), run here unless network gives one already, and
    is added as the group "network".

    Returns a dict with the profile (frequency, L by group, the white, slow
    and network totals, all in 1/Hz), L at 1 MHz in dBc/Hz with and without
    the network, the sensitivity series and summary, the varactors'
    conductances, the network's result, and the CPU seconds.
    """
    folder = Path(folder)
    cpu = 0.0
    if network is None:
        network = bias_nodes.network(header, netlist, band, vctrl, vdd, folder / "network")
        cpu += network["cpu_s"]
    # The network's baseline ran the product core at gear's level, within 0.01% of the kick runs.
    carrier = 1e9 * network["baseline_ghz"] if variant == "filter" else None
    isf = sensitivity(header, netlist, band, vctrl, vdd, folder, variant, tag, carrier)
    f0 = isf["frequency"]
    cpu += isf["cpu_s"]
    losses, _, seconds = tank.varactor_conductance(header, netlist, band, vctrl, vdd, folder / "tank", f0)
    cpu += seconds

    frozen, sweep, multiples = [], None, None
    for index, voltages in enumerate(isf["voltages"]):
        weights = frozen_weights(isf["series"], 2 * np.pi * index / PHASES)
        multiples = {output: multiple for output, (multiple, _) in weights.items()}
        name = f"{tag}_frozen{index:02d}"
        deck = frozen_deck(header, netlist, band, vctrl, vdd, name, voltages, weights, f0, variant, folder, losses)
        _, seconds = spice.run(deck, folder, name)
        cpu += seconds
        run = {}
        for output, multiple in multiples.items():
            frequency, run[output] = read_contributions(folder / f"{name}_{output}.dat")
            if multiple:
                continue
            if sweep is None:
                sweep = frequency
            elif frequency.shape != sweep.shape or not np.allclose(frequency, sweep):
                raise NoiseError(f"{name}: the noise sweep's frequencies changed")
        frozen.append(run)

    groups, white, slow, total = totals(combine(frozen, multiples, sweep), network)

    grid = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    sensitivity_rms = {node: float(np.sqrt(np.mean(fourier_eval(isf["series"][node], grid) ** 2)) * 1e-12)
                       for node in ("outp", "cs")}
    return {
        "pn_1mhz_dbc": float(dbc(at_offset(total))),
        "pn_1mhz_no_network_dbc": float(dbc(at_offset(white + slow))),
        "frequency": PROFILE.copy(),
        "groups": groups,
        "total": total,
        "white": white,
        "slow": slow,
        "network": network,
        "carrier_hz": float(f0),
        "amplitude_v": float(isf["amplitude"]),
        "sensitivity_rad_per_pc": sensitivity_rms,
        "series": isf["series"],
        "varactor_conductance_s": losses,
        "cpu_s": cpu,
    }


def group_share(estimate, group):
    """L(1 MHz) of one source group in dBc/Hz and its share of the total in percent."""
    return groups_share(estimate, (group,))


def groups_share(estimate, groups):
    """L(1 MHz) of several source groups together in dBc/Hz, and their share of the total in percent."""
    missing = [group for group in groups if group not in estimate["groups"]]
    if missing:
        raise NoiseError(f"no source of the group '{missing[0]}' reached the estimate")
    part = sum(at_offset(estimate["groups"][group]) for group in groups)
    total = at_offset(estimate["total"])
    return float(dbc(part)), 100 * part / total


def parts_dbc(estimate, prefix):
    """The white, slow and network parts of an estimate at 1 MHz, in dBc/Hz, named after prefix."""
    return {f"{prefix}_white_dbc": float(dbc(at_offset(estimate["white"]))),
            f"{prefix}_flicker_dbc": float(dbc(at_offset(estimate["slow"]))),
            f"{prefix}_network_dbc": float(dbc(at_offset(estimate["network"]["total"])))}


def network_figures(network):
    """The network's sensitivities in MHz/V, their sum against vctrl's, and the supply pushing."""
    figures = {f"sensitivity_{label}_mhz_per_v": value / 1e6 for label, value in network["sensitivities"].items()}
    figures["varactor_sum_mhz_per_v"] = network["varactor_sum"] / 1e6
    if network["control_from"] == "vctrl":
        figures["vctrl_static_mhz_per_v"] = network["control"] / 1e6
    figures["varactor_sum_error_pct"] = 100 * network["sum_error"]
    for name in ("supply_static", "supply_network_low", "supply_network_unity"):
        if name in network:
            figures[f"{name.replace('supply_', 'supply_pushing_')}_mhz_per_v"] = network[name] / 1e6
    return figures


def network_sources(path, network):
    """Write each network source's L(1 MHz) in dBc/Hz, largest first, and return them in that order."""
    ranked = sorted(((float(dbc(at_offset(values))), source) for source, values in network["sources"].items()),
                    reverse=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["source", "pn_1mhz_dbc"])
        for value, source in ranked:
            writer.writerow([source, f"{value:.2f}"])
    return [(source, value) for value, source in ranked]


def vco_figures(header, netlist, band, vctrl, vdd, folder, corner, capacitor_tail=False, kvco=None):
    """Phase-noise figures at one corner, and at typ the same core with its tail filter shorted out.

    Every figure is an estimate: ngspice has no periodic noise analysis, so
    the phase noise is built from the simulated impulse sensitivity and the
    devices' .noise at frozen phases of the cycle, and the bias network's
    term from static sensitivities and one weighted .noise run
    (bias_nodes.network(), with the taps, the tail gate and the supply too).
    The white and flicker parts are phase_noise()'s harmonic and slow parts,
    and the network is a third. Pushing is the dc sensitivity of cs from its
    static-current runs, positive when more current into cs raises the
    frequency. At typ, tail_filter_gain_db is the reference without the
    filter (no_filter in core_variant()) minus the product core, so positive
    when the filter helps; the reference gets the product core's network
    term, since the two share the network. The passive tank's loss by part
    and its Q (tank.tank_loss()) are read at the product core's carrier at
    every corner. With capacitor_tail, the capacitor-loaded tail, the first
    reference, is estimated at typ too and reported on its own. kvco (Hz/V),
    where given, is what the varactor nodes are held to instead of a run
    with vctrl stepped.
    """
    folder = Path(folder)
    variants = ("filter", "no_filter") if corner == "typ" else ("filter",)
    if corner == "typ" and capacitor_tail:
        variants += ("capacitor_tail",)
    network = bias_nodes.network(header, netlist, band, vctrl, vdd, folder / "network", full=True, kvco=kvco)

    def one(variant):
        return phase_noise(header, netlist, band, vctrl, vdd, folder / variant, variant=variant,
                           tag="vco" if variant == "filter" else variant, network=network)

    with ThreadPoolExecutor(min(workers(), len(variants))) as pool:
        estimates = dict(zip(variants, pool.map(one, variants)))

    with_filter = estimates["filter"]
    tail_bias_dbc, tail_bias_pct = group_share(with_filter, "tail bias")
    pair_dbc, pair_pct = group_share(with_filter, "pair")
    varactors_dbc, _ = group_share(with_filter, "varactors")
    network_dbc, network_pct = group_share(with_filter, "network")
    tank_dbc, tank_pct = groups_share(with_filter, TANK_GROUPS)
    figures = {
        "pn_1mhz_dbc": with_filter["pn_1mhz_dbc"],
        "pn_1mhz_no_network_dbc": with_filter["pn_1mhz_no_network_dbc"],
        **parts_dbc(with_filter, "pn_1mhz"),
        "pn_tail_bias_1mhz_dbc": tail_bias_dbc,
        "tail_bias_share_pct": tail_bias_pct,
        "pn_pair_1mhz_dbc": pair_dbc,
        "pair_share_pct": pair_pct,
        "pn_tank_1mhz_dbc": tank_dbc,
        "tank_share_pct": tank_pct,
        "pn_network_1mhz_dbc": network_dbc,
        "network_share_pct": network_pct,
        "pn_varactors_1mhz_dbc": varactors_dbc,
        "pn_carrier_ghz": with_filter["carrier_hz"] / 1e9,
        "isf_outp_rad_per_pc": with_filter["sensitivity_rad_per_pc"]["outp"],
        "isf_cs_rad_per_pc": with_filter["sensitivity_rad_per_pc"]["cs"],
        "pushing_cs_mhz_per_ma": pushing_mhz_per_ma(with_filter["series"]["cs"][0]),
        **network_figures(network),
        "profile": {"frequency": with_filter["frequency"], "total": with_filter["total"], **with_filter["groups"]},
        "network_sources": network_sources(folder / "network_sources.csv", network),
        "taps": network["taps"],
    }
    write_profile(folder / "vco_phase_noise.csv", with_filter["frequency"],
                  {"total": with_filter["total"], **with_filter["groups"]})

    if corner == "typ":
        bare = estimates["no_filter"]
        figures["pn_1mhz_no_filter_dbc"] = bare["pn_1mhz_dbc"]
        figures["pn_1mhz_no_filter_no_network_dbc"] = bare["pn_1mhz_no_network_dbc"]
        figures.update(parts_dbc(bare, "pn_1mhz_no_filter"))
        figures["pushing_cs_no_filter_mhz_per_ma"] = pushing_mhz_per_ma(bare["series"]["cs"][0])
        figures["tail_filter_gain_db"] = bare["pn_1mhz_dbc"] - with_filter["pn_1mhz_dbc"]
        figures["tail_filter_gain_no_network_db"] = (bare["pn_1mhz_no_network_dbc"]
                                                     - with_filter["pn_1mhz_no_network_dbc"])
        if "capacitor_tail" in estimates:
            figures["pn_1mhz_capacitor_tail_dbc"] = estimates["capacitor_tail"]["pn_1mhz_dbc"]
        write_profile(folder / "vco_phase_noise_no_filter.csv", bare["frequency"],
                      {"total": bare["total"], **bare["groups"]})
    cpu = network["cpu_s"] + sum(estimate["cpu_s"] for estimate in estimates.values())

    # tank loss by part, for the figure-of-merit ceiling
    loss = tank.tank_loss(header, netlist, band, vctrl, vdd, folder / "tank", with_filter["carrier_hz"])
    figures.update(loss["figures"])
    cpu += loss["cpu_s"]
    figures["cpu_s"] = float(cpu)
    return figures
