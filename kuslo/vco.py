"""VCO runs: one deck for a band and a control voltage, and its measurements."""

import math
import os
import re
from pathlib import Path

import numpy as np

from kuslo import spice, wave

# Trap at 5 ps gives 50 steps a cycle at 4 GHz and leaves the tank's energy alone, where gear at
# the same step reads the VCO about 0.4% slow. The varactor's inner node has an RC of about
# 0.7 ps, far below the step, and trap can ring there until the kit model's cosh, or a product
# in it, overflows.
# Such a run is repeated with tighter truncation-error and Newton tolerances, which move the
# frequency by under 0.1%, then at half the step, and last with gear at half the step, which
# cannot ring and reads 0.05% slow. At the 1.2 V swing a few runs in bands 0 to 4 reach the
# last two levels.
STEP = 5e-12
RINGING = spice.RINGING
TIGHTER = ("trtol=1", "trtol=1 reltol=1e-4") + ("trtol=0.5 reltol=1e-4",) * 3
LEVELS = ("",) + TIGHTER
HALF_STEP_LEVEL = len(LEVELS) - 2
GEAR_LEVEL = len(LEVELS) - 1
SETTLE = 12e-9
WINDOW = 4e-9
KICK = 0.05
MIN_AMPLITUDE = 0.1
# a ring whose last quarter swings under this share of its first is dying, not oscillating
MIN_ENVELOPE_RATIO = 0.8
TARGET_GHZ = 4.0
MARGIN = 0.4
SWEEP_POINTS = 9
VECTORS = ("v(outp)", "v(outn)", "v(cs)", "i(vcore)", "i(vtail)", "i(vibias_meter)")

# per-side input capacitance of the first cml_div2 and the cml_buffer
# together, used only while those cells are missing from the netlist
ESTIMATED_LOAD = 60e-15
MIM_PER_UM2 = 2.0e-15


INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)


def has_cells(names, *paths):
    """True when every named subcircuit is defined in the files or in the project files they include.

    A configuration that lists only the drawn core brings the coils and loads in
    through its header, so the header's includes outside the kit are read too.
    """
    kit = os.environ.get("PDK_ROOT", "/nonexistent")
    text = ""
    for path in paths:
        own = Path(path).read_text()
        text += own
        for included in INCLUDE.findall(own):
            if not included.startswith(kit) and Path(included).is_file():
                text += Path(included).read_text()
    text = text.lower()
    return all(f".subckt {name} " in text for name in names)


def _bias(rail="{vdd}"):
    return f"""{spice.ibias_source("vdd_load")}{spice.driven("enable", "pll_en", rail)}xbias vdd_load 0 pll_en ibias vb_tail vbn bias
"""


def _loads(real):
    if real:
        return """* first divider, output buffer and the ADC divider behind it
xdiv1 vdd_load 0 vbn outp outn div2p div2n cml_div2
xdiv2 vdd_load 0 vbn div2p div2n div4p div4n cml_div2
xbuffer vdd_load 0 vbn outp outn clkp clkn cml_buffer
xadcdiv vdd_load 0 vbn clkp clkn adcp adcn cml_div2
"""
    side = (ESTIMATED_LOAD / MIM_PER_UM2) ** 0.5
    return f"""* divider and buffer inputs, estimated
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3g} l={side:.3g}
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3g} l={side:.3g}
"""


def deck(header, netlist, band, vctrl, vdd, name="vco", stop=SETTLE + WINDOW, step=STEP, method="trap", options="",
         vectors=VECTORS, bit_ohms=spice.DRIVER_OHMS, supply_step=0.0, supply_ac=False):
    """An ngspice deck that runs the core at one band code and control voltage.

    vcore feeds the core and the tank centre tap alone, so its current is the
    core's. The band bits and preset come through bit_ohms, the logic driver's
    resistance, as in the loop. The tank starts from a differential offset of
    2*KICK. supply_step moves both supplies, pll_en and the high bits
    together, as the one supply would, and supply_ac puts 1 V of ac on each
    of them.
    """
    if not has_cells(("bias",), header, netlist):
        raise wave.WaveformError("the VCO deck needs the bias cell, which feeds the tail from ibias")
    ac = " ac 1" if supply_ac else ""
    rail = (f"{{vdd{supply_step:+.6g}}}" if supply_step else "{vdd}") + ac
    high = f"{vdd + supply_step:g}{ac}"
    bits = "".join(spice.driven(f"bit{k}", f"b{k}", high if (band >> k) & 1 else 0, bit_ohms) for k in range(4))
    bits += spice.driven("preset", "preset", 0)
    bias = _bias(rail)
    loads = _loads(has_cells(("cml_div2", "cml_buffer"), header, netlist))
    control = spice.control_block([
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"wrdata {name}.dat {' '.join(vectors)}",
    ])
    return f"""* Kuslo VCO core, band {band}, vctrl {vctrl:.4f} V
.include {header}
.include {netlist}
.options method={method}{' ' + options if options else ''}

vcore vdd_core 0 {rail}
vload vdd_load 0 {rail}
vcontrol vctrl 0 {vctrl:.6f}
{bits}

{bias}
xvco vdd_core 0 outp outn cs tf vctrl vb_tail preset b0 b1 b2 b3 vco_core
xtank outp outn vdd_core tank_coil
vtail cs cs_meter 0
xfilter cs_meter tf filter_coil

{loads}
.ic v(outp)={vdd + supply_step + KICK:g} v(outn)={vdd + supply_step - KICK:g}

{control}.end
"""


def measure(table, vdd, start=SETTLE):
    """Frequency, differential peak, tail current and core power after start.

    Currents are averaged over whole cycles so that the ripple does not bias them.
    """
    t = table["time"]
    differential = table["v(outp)"] - table["v(outn)"]
    edges = wave.crossings(t, differential, 0.0, rising=True)
    edges = edges[edges >= start]
    if edges.size < 8:
        raise wave.WaveformError(f"{edges.size} rising crossings after {start:g} s, the tank is not oscillating")
    first, last = edges[0], edges[-1]
    inside = t >= first
    amplitude = wave.amplitude(t[inside], differential[inside])
    # a dying ring still crosses zero, so a dead tank is told by its swing and by its envelope
    if amplitude < MIN_AMPLITUDE:
        raise wave.WaveformError(f"differential peak {amplitude:.3g} V after {start:g} s, the tank is not oscillating")
    ratio = envelope_ratio(t, differential, edges)
    if ratio < MIN_ENVELOPE_RATIO:
        raise wave.WaveformError(f"the differential peak falls to {ratio:.2f} of itself across the window after "
                                 f"{start:g} s, so the ring is dying and the tank is not oscillating")
    return {
        "frequency_ghz": (edges.size - 1) / (last - first) / 1e9,
        "amplitude_v": amplitude,
        "tail_ma": 1e3 * wave.average(t, table["i(vtail)"], first, last),
        "core_power_mw": -1e3 * vdd * wave.average(t, table["i(vcore)"], first, last),
        "ibias_ua": 1e6 * wave.average(t, table["i(vibias_meter)"], first, last),
        **pair_stress(table["v(outp)"][inside], table["v(outn)"][inside], table["v(cs)"][inside]),
    }


def envelope_ratio(t, differential, edges):
    """Peak of the last quarter of the whole cycles between edges over that of the first quarter."""
    quarter = (edges.size - 1) // 4
    if quarter < 1:
        raise wave.WaveformError(f"{edges.size} rising crossings are too few to read the envelope")
    early = (t >= edges[0]) & (t <= edges[quarter])
    late = (t >= edges[-1 - quarter]) & (t <= edges[-1])
    return float(np.ptp(differential[late]) / np.ptp(differential[early]))


# white-noise gamma of the kit's nfet_01v8 at the pair's length, from .noise at 2 to 5 mA
GAMMA = 1.7
BOLTZMANN = 1.380649e-23


def temperature(header):
    """The temperature in degrees C that the corner's header sets with .temp."""
    found = re.findall(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise wave.WaveformError(f"{header} sets the temperature {len(found)} times, expected once")
    return float(found[0])


def fom_ceiling(q, conductance, amplitude, power_mw, celsius, gamma=GAMMA):
    """Leeson's bound on the figure of merit in dB, from the tank's Q and loss, the swing and the core's power.

    10 log(eta) + 20 log(2Q) - 10 log(2FkT/1 mW), with F = 1 + gamma and
    eta the share of the core's power that the differential peak amplitude
    delivers into the tank's conductance.
    """
    values = (q, conductance, amplitude, power_mw, celsius, gamma)
    if not all(math.isfinite(value) for value in values) or min(q, conductance, amplitude, power_mw, gamma) <= 0:
        raise ValueError("a ceiling needs a finite temperature and a positive Q, loss, swing, power and gamma")
    kelvin = celsius + 273.15
    if kelvin <= 0:
        raise ValueError(f"{celsius} degrees C is below absolute zero")
    efficiency = amplitude ** 2 / 2 * conductance / (power_mw * 1e-3)
    return (10 * math.log10(efficiency) + 20 * math.log10(2 * q)
            - 10 * math.log10(2 * (1 + gamma) * BOLTZMANN * kelvin / 1e-3))


def figure_of_merit(pn_dbc, carrier_hz, power_mw, offset_hz=1e6):
    """Oscillator figure of merit in dB: -L(offset) + 20 log(f0/offset) - 10 log(P/1 mW)."""
    if not (carrier_hz > 0 and power_mw > 0 and offset_hz > 0 and math.isfinite(pn_dbc)):
        raise ValueError("a figure of merit needs a finite L and a positive carrier, offset and power")
    return -pn_dbc + 20 * math.log10(carrier_hz / offset_hz) - 10 * math.log10(power_mw)


def pair_stress(outp, outn, cs):
    """Largest gate-source, drain-source and gate-drain voltage of either pair device, in V.

    Each device's gate is the other's drain, so the largest Vgs of one is the
    largest Vds of the other. Magnitudes are taken, since the oxide sees
    either sign.
    """
    outp, outn, cs = (np.asarray(v, dtype=float) for v in (outp, outn, cs))
    if outp.size == 0 or outp.shape != outn.shape or outp.shape != cs.shape:
        raise wave.WaveformError("the pair's node voltages need one sample each, on one grid")
    above_source = float(np.max(np.abs(np.concatenate((outp - cs, outn - cs)))))
    return {
        "vgs_max_v": above_source,
        "vds_max_v": above_source,
        "vgd_max_v": float(np.max(np.abs(outp - outn))),
    }


def level_step(level, step):
    """The time step of a run at a tolerance level: the last two levels halve it."""
    return step / 2 if level >= HALF_STEP_LEVEL else step


def level_method(level, method):
    """The integration method of a run at a tolerance level: the last level takes gear."""
    return "gear" if level == GEAR_LEVEL else method


def at_tighter_levels(run, level=0):
    """run(level, options) at the first tolerance level from level on that the cosh overflow does not stop.

    Returns run's result and the level it completed at. Anything else that
    stops a run, or an overflow at the last level, is raised.
    """
    if not 0 <= level < len(LEVELS):
        raise spice.SimulationError(f"no tolerance level {level}; there are {len(LEVELS)}")
    for attempt in range(level, len(LEVELS)):
        try:
            return run(attempt, LEVELS[attempt]), attempt
        except spice.SimulationError as error:
            if RINGING not in str(error) or attempt == len(LEVELS) - 1:
                raise


def simulate(header, netlist, band, vctrl, vdd, folder, name=None, step=STEP, method="trap", settle=SETTLE,
             bit_ohms=spice.DRIVER_OHMS, level=0, supply_step=0.0):
    """Run one band and control voltage and return its measurements and CPU seconds.

    The band bits come through bit_ohms. level is the first tolerance level
    tried, so that a run can be repeated at the level another one needed.
    supply_step moves the supply (deck()).
    """
    name = name or f"vco_b{band:02d}_v{round(vctrl * 1000):04d}"

    def run(attempt, options):
        run_name = f"{name}_retry{attempt}" if attempt else name
        _, cpu = spice.run(deck(header, netlist, band, vctrl, vdd, name=run_name, stop=settle + WINDOW,
                                step=level_step(attempt, step), method=level_method(attempt, method),
                                options=options, bit_ohms=bit_ohms, supply_step=supply_step),
                           folder, run_name)
        return run_name, cpu

    (name, cpu), retries = at_tighter_levels(run, level)
    table = wave.read_table(Path(folder) / f"{name}.dat", expect=("time",) + VECTORS)
    wave.require_span(table, settle + WINDOW)
    result = measure(table, vdd + supply_step, start=settle)
    result.update(band=band, vctrl=vctrl, bit_ohms=bit_ohms, cpu_s=cpu, retries=retries)
    return result


def control_at(curve, target_ghz):
    """The control voltage at which a tuning curve reaches the target, by linear interpolation.

    curve is a list of (vctrl, frequency_ghz) points. Returns None when the
    target lies outside the curve.
    """
    points = sorted(curve)
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= target_ghz <= max(f0, f1) and f1 != f0:
            return v0 + (target_ghz - f0) * (v1 - v0) / (f1 - f0)
    return None


def band_overlaps(ranges):
    """Overlap in MHz of each pair of adjacent bands, keyed by the faster band.

    ranges maps a band code to its (lowest, highest) frequency in GHz. Code 0
    is the fastest, so band k+1 must reach above the bottom of band k. A
    negative overlap is a gap.
    """
    codes = sorted(ranges)
    return {fast: 1e3 * (ranges[slow][1] - ranges[fast][0]) for fast, slow in zip(codes, codes[1:])}


def lock_band(curves, target_ghz, vmid):
    """The band that calibration keeps: of the bands that reach the target, the one nearest it at vmid.

    curves maps a band code to its (vctrl, frequency_ghz) points. Returns None
    when no band reaches the target.
    """
    best = None
    for band, curve in sorted(curves.items()):
        if control_at(curve, target_ghz) is None:
            continue
        voltages, frequencies = zip(*sorted(curve))
        error = abs(np.interp(vmid, voltages, frequencies) - target_ghz)
        if best is None or error < best[0]:
            best = (error, band)
    return None if best is None else best[1]


def control_points(vdd, count=SWEEP_POINTS, margin=MARGIN):
    """Evenly spaced control voltages from margin to vdd - margin, both ends included."""
    return [float(v) for v in np.linspace(margin, vdd - margin, count)]


def frequency_at(curve, vctrl):
    voltages, frequencies = zip(*sorted(curve))
    return float(np.interp(vctrl, voltages, frequencies))


def band_step(curves, band, vmid):
    """Mean frequency step in GHz at vmid between a band and the bands on either side of it."""
    own = frequency_at(curves[band], vmid)
    steps = [abs(frequency_at(curves[other], vmid) - own) for other in (band - 1, band + 1) if other in curves]
    if not steps:
        raise ValueError(f"band {band} has no neighbour to take a step from")
    return sum(steps) / len(steps)


def offset_controls(curves, band, vmid, step):
    """The lock points that calibration can leave, for a band that sits half a step off at vmid.

    A band that runs step/2 fast at vmid locks lower on the control range, and
    one that runs step/2 slow locks higher. Both are read off this band's own
    curve. Returns (lower, higher) control voltages.
    """
    centre = frequency_at(curves[band], vmid)
    found = [control_at(curves[band], centre + sign * step / 2) for sign in (-1, 1)]
    if None in found:
        raise wave.WaveformError(f"band {band} does not reach {centre:.4f} GHz plus or minus {step / 2 * 1e3:.1f} MHz")
    return min(found), max(found)


# common-source impedance at frozen phases of the cycle

CS_PHASES = 16
CS_SWEEP = (2e9, 16e9, 141)
CS_HOLD = 1.0
CS_PROBE_GHZ = 8.0


def cs_deck(header, netlist, band, vctrl, vdd, name, voltages, coil=True):
    """The VCO deck frozen at one phase, with a 1 A ac current into cs.

    The tank nodes are held by sources at their voltages there, and cs and tf
    through large inductors, which fix the operating point and are open at
    the test frequencies. Without the coil, cs is left with the pair, the tail
    filter's wiring and whatever else the netlist puts on it.
    """
    text = deck(header, netlist, band, vctrl, vdd, name=name, stop=1e-9)
    text = text[: text.index("\n.ic ")]
    if not coil:
        for line in ("\nvtail cs cs_meter 0\n", "\nxfilter cs_meter tf filter_coil\n"):
            if text.count(line) != 1:
                raise wave.WaveformError(f"the VCO deck does not hold exactly one '{line.strip()}'")
            text = text.replace(line, "\n")
    start, stop, points = CS_SWEEP
    hold = f"""
* held operating point and the probe
vholdp outp 0 {voltages['outp']:.6f}
vholdn outn 0 {voltages['outn']:.6f}
lholdc cs cshold {CS_HOLD:g}
vholdc cshold 0 {voltages['cs']:.6f}
lholdt tf tfhold {CS_HOLD:g}
vholdt tfhold 0 {voltages['tf']:.6f}
iprobe 0 cs dc 0 ac 1
"""
    control = spice.control_block([
        f"ac lin {points} {start:g} {stop:g}",
        "let zre = real(v(cs))",
        "let zim = imag(v(cs))",
        f"wrdata {name}.dat zre zim",
    ])
    return text + hold + "\n" + control + ".end\n"


def cycle_voltages(table, start, phases=CS_PHASES):
    """outp, outn, cs and tf at equally spaced phases of the last whole cycle after start."""
    t = table["time"]
    rising = wave.crossings(t, table["v(outp)"] - table["v(outn)"], 0.0, rising=True)
    rising = rising[rising >= start]
    if rising.size < 2:
        raise wave.WaveformError(f"no whole cycle after {start:g} s")
    period = rising[-1] - rising[-2]
    times = rising[-2] + np.arange(phases) / phases * period
    return [{node: float(np.interp(time, t, table[f"v({node})"])) for node in ("outp", "outn", "cs", "tf")}
            for time in times]


def mean_admittance(tables):
    """The admittance into cs averaged over the frozen phases, on their common frequency grid."""
    frequency = tables[0]["frequency"]
    total = np.zeros(frequency.size, dtype=complex)
    for table in tables:
        if table["frequency"].shape != frequency.shape or not np.allclose(table["frequency"], frequency):
            raise wave.WaveformError("the frozen phases' ac sweeps do not share one frequency grid")
        impedance = table["zre"] + 1j * table["zim"]
        if np.any(np.abs(impedance) == 0):
            raise wave.WaveformError("a frozen phase reads zero impedance at cs")
        total += 1 / impedance
    return frequency, total / len(tables)


def resonance(frequency, admittance):
    """The lowest frequency at which the susceptance turns from inductive to capacitive, in Hz."""
    susceptance = np.imag(admittance)
    turns = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if turns.size == 0:
        raise wave.WaveformError(f"cs shows no parallel resonance from {frequency[0]:g} to {frequency[-1]:g} Hz")
    k = turns[0]
    return float(frequency[k] - susceptance[k] * (frequency[k + 1] - frequency[k]) / (susceptance[k + 1] - susceptance[k]))


def cs_impedance(header, netlist, band, vctrl, vdd, folder):
    """Resonance of the common source with its filter coil, and cs's own capacitance, over one cycle.

    The admittance into cs is averaged over CS_PHASES frozen phases of a
    settled cycle, as the time-varying pair presents it on average. Returns
    the resonance in GHz with the coil, the node's capacitance in fF at
    CS_PROBE_GHZ without it (pair, wiring and junctions, not the coil's own
    port), and the CPU seconds.
    """
    folder = Path(folder)
    name = "cs_cycle"
    vectors = ("v(outp)", "v(outn)", "v(cs)", "v(tf)")

    def run(level, options):
        run_name = f"{name}_retry{level}" if level else name
        _, cpu = spice.run(deck(header, netlist, band, vctrl, vdd, name=run_name, step=level_step(level, STEP),
                                method=level_method(level, "trap"), options=options, vectors=vectors),
                           folder, run_name)
        return run_name, cpu

    (run_name, cpu), _ = at_tighter_levels(run)
    table = wave.read_table(folder / f"{run_name}.dat", expect=("time",) + vectors)
    wave.require_span(table, SETTLE + WINDOW)
    cycle = cycle_voltages(table, SETTLE)

    tables = {True: [], False: []}
    for coil in (True, False):
        for index, voltages in enumerate(cycle):
            phase_name = f"cs_{'coil' if coil else 'node'}_{index:02d}"
            _, seconds = spice.run(cs_deck(header, netlist, band, vctrl, vdd, phase_name, voltages, coil), folder,
                                   phase_name)
            cpu += seconds
            tables[coil].append(wave.read_table(folder / f"{phase_name}.dat", expect=("frequency", "zre", "zim")))
    frequency, with_coil = mean_admittance(tables[True])
    _, node = mean_admittance(tables[False])
    probe = CS_PROBE_GHZ * 1e9
    susceptance = np.interp(probe, frequency, np.imag(node))
    return {
        "cs_resonance_ghz": resonance(frequency, with_coil) / 1e9,
        "cs_capacitance_ff": float(susceptance / (2 * np.pi * probe) * 1e15),
        "cpu_s": cpu,
    }
