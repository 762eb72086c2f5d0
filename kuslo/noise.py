"""Noise budget of the locked loop: band integration and the random jitter of each source."""

import math
import re
from pathlib import Path

import numpy as np

from kuslo import blocks, model, spice, vco, vco_noise, wave
from kuslo.vco_noise import PROFILE, NoiseError, read_contributions, write_profile

BAND = (10e3, 62.5e6)

# loop sources
LOOP_SWEEP = "dec 10 1e3 1e8"
# The pump's output noise stays flat out to tens of GHz, and its gate aliases all of it into the band.
PUMP_SWEEP = "dec 10 1e3 1e11"
# The sweep must reach this many times 1/pulse, where the sinc^2 tail beyond it holds under 1% of the duty.
PULSE_BANDWIDTHS = 10
EDGE_SWEEP = "dec 10 1e6 1e12"
EDGE_BAND = (1e6, 1e12)
EDGE_FREQUENCY = 1e9
REFERENCE_EDGE = 50e-12
PUMP_GROUPS = (("pump_reference", r"^xpump\.xmr1[a-d]?$"), ("pump_mirrors", r"^xpump\.xm[np]1[a-d]$"))


# band integration

def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise NoiseError("a spectrum needs two points or more, with one density for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the spectrum holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("the spectrum's frequencies must be positive and rising")
    if np.any(density <= 0):
        raise NoiseError("a density is zero or negative")
    return frequency, density


def integrate_band(frequency, density, band=BAND):
    """Integral of a density over band, exact for a power law between points.

    frequency must rise and cover the band. Points at the band edges are
    interpolated on log-log axes.
    """
    frequency, density = _spectrum(frequency, density)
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


# pump gating

def gated_density(frequency, density, reset_pulse, f_ref, offsets):
    """One-sided density at offsets of a noise current switched on for reset_pulse in every reference period.

    A periodic gate of duty d has harmonics |c_k|^2 = d^2 sinc^2(k d), which
    add up to d, and each shifts the density by k f_ref. So a density far
    below f_ref keeps d^2 S, and a density flat over the gate's band keeps
    d S. The sweep must reach PULSE_BANDWIDTHS / reset_pulse. Beyond its top
    the density is held at the last point, and that point takes the
    harmonics' remaining weight.
    """
    frequency, density = _spectrum(frequency, density)
    offsets = np.asarray(offsets, dtype=float)
    if not (math.isfinite(reset_pulse) and math.isfinite(f_ref) and f_ref > 0):
        raise NoiseError(f"a reset pulse of {reset_pulse!r} s at {f_ref!r} Hz is not a gate")
    duty = reset_pulse * f_ref
    if not 0 < duty < 1:
        raise NoiseError(f"a reset pulse of {reset_pulse:g} s gives a pump duty cycle of {duty:g}")
    if frequency[-1] * reset_pulse < PULSE_BANDWIDTHS:
        raise NoiseError(f"the pump's spectrum stops at {frequency[-1]:g} Hz, below {PULSE_BANDWIDTHS} times "
                         f"1/{reset_pulse:g} s")
    if offsets.size == 0 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise NoiseError("the offsets must be positive and finite")

    top = int(frequency[-1] // f_ref)
    k = np.arange(-top, top + 1)
    weight = duty ** 2 * np.sinc(k * duty) ** 2
    shifted = np.abs(offsets[:, None] - k[None, :] * f_ref)
    if np.any(shifted < frequency[0]):
        raise NoiseError(f"an offset lies within {frequency[0]:g} Hz of a reference harmonic, below the sweep")
    logf, logd = np.log(frequency), np.log(density)
    at = np.exp(np.interp(np.log(np.minimum(shifted, frequency[-1])), logf, logd))
    rest = max(duty - weight.sum(), 0.0)
    return at @ weight + rest * density[-1]


# loop noise

def pump_deck(header, netlist, vctrl, vdd, name):
    """Pump and its bias cell with both sides on, output held at the lock vctrl, current noise out."""
    control = spice.control_block([
        f"noise v(sense) iibias {PUMP_SWEEP} 1",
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
* 10 uA bias input, 1 Gohm source impedance, metered at the pin, and the ac input
iibias vdd ibias_source dc {spice.IBIAS:g} ac 1
ribias ibias_source 0 {spice.IBIAS_OHMS:g}
vibias_meter ibias_source ibias 0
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


def supply_deck(header, netlist, band, vctrl, vdd, half_rate=False):
    """Operating point of the PLL's blocks as the top level joins them, vctrl held at lock, supply power out.

    The half-rate converter clock path goes in only when the netlist holds its
    divider (half_rate). The CMOS gates' switching power is left out. At slow
    that was 0.7 mW, the loop bench's 19.6 mW against 18.9 mW from this deck
    with the half-rate path (schematic blocks, VCO extracted).
    """
    bits = "".join(spice.driven(f"band{k}", f"band{k}", vdd if (band >> k) & 1 else 0) for k in range(4))
    control = spice.control_block(["op", f"let supply_power = -i(vsupply)*{vdd:g}", "print supply_power"])
    half = ""
    if half_rate:
        half = (spice.driven("half_rst", "half_rst", 0) + "xhalf vdd 0 vbn half_rst clk_out_p clk_out_n half_p half_n "
                "half_rate_div2\nxhalfbuffer vdd 0 vbn half_p half_n clk_half_p clk_half_n cml_buffer\n")
    return f"""* Kuslo supply power at the operating point, band {band}, vctrl {vctrl:.4f} V
.include {header}
.include {netlist}

vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
{spice.ibias_source("vdd_bench")}{spice.driven("enable", "pll_en", vdd)}{spice.driven("preset", "preset", 0)}{spice.driven("ref", "ref_in", 0)}{bits}
xbias vdd 0 pll_en ibias vb_tail vbn bias
xpfd vdd 0 ref_in div_clk up up_b dn dn_b up_late dn_late pfd
xpump vdd 0 vbn up up_b dn dn_b preset vctrl charge_pump
xfilter vctrl vc1 0 loop_filter
xpreset vdd 0 preset vctrl vc1 preset
xmonitor vdd 0 vbn vctrl vctrl_high vctrl_low vctrl_monitor
vhold vctrl 0 {vctrl:.6f}

xvco vdd 0 tank_p tank_n cs tf vctrl vb_tail preset band0 band1 band2 band3 vco_core
xtank tank_p tank_n vdd tank_coil
xtailcoil cs tf filter_coil

xdiv1 vdd 0 vbn tank_p tank_n div2_p div2_n cml_div2
xdiv2 vdd 0 vbn div2_p div2_n div4_p div4_n cml_div2
xconvert vdd 0 vbn div4_p div4_n div4 cml_to_cmos
xtspc1 vdd 0 div4 div8 tspc_div2
xtspc2 vdd 0 div8 div16 tspc_div2
xtspc3 vdd 0 div16 div_clk tspc_div2
xbuffer vdd 0 vbn tank_p tank_n clk_out_p clk_out_n cml_buffer
{half}
{control}.end
"""


def supply_power(header, netlist, band, vctrl, vdd, folder):
    """Supply power in W of supply_deck(), whether the half-rate path is in it, and the run's CPU seconds."""
    half_rate = any(line.split()[:2] == [".subckt", "half_rate_div2"] for line in Path(netlist).read_text().splitlines())
    log, cpu = spice.run(supply_deck(header, netlist, band, vctrl, vdd, half_rate), folder, "supply")
    power = blocks.printed(log.read_text(), ["supply_power"])["supply_power"]
    if power <= 0:
        raise NoiseError(f"the blocks draw {power:g} W from the supply")
    return power, half_rate, cpu


def jitter_fom_db(sigma, power):
    """Jitter figure of merit 10 log10((sigma / 1 s)^2 (P / 1 mW)) in dB, from seconds and watts."""
    if not (math.isfinite(sigma) and math.isfinite(power) and sigma > 0 and power > 0):
        raise NoiseError(f"a figure of merit needs a positive jitter and power, not {sigma!r} s and {power!r} W")
    return 10 * math.log10(sigma ** 2 * power / 1e-3)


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


def pump_path(params, frequency):
    """Output L(f) per A^2/Hz of pump current noise at the filter, already gated."""
    closed = np.abs(model.closed_loop(params, frequency)) ** 2
    return 0.5 * closed * (2 * np.pi / params.icp) ** 2


def loop_sources(params, vco_ssb, pump_spectrum, resistor_density, edge_seconds, reset_pulse):
    """Output L(f) on PROFILE for each loop source, all single-sideband in 1/Hz.

    vco_ssb is the free-running VCO's L(f). pump_spectrum is the pump's
    output current noise with both sides on, as frequencies and densities
    (A^2/Hz) out to the pulse's bandwidth, which reaches the filter only
    during the reset pulse and is gated by gated_density(). resistor_density
    is the filter resistor's series voltage noise (V^2/Hz), which reaches
    vctrl through C2 with the pump open. edge_seconds holds the RMS timing
    noise of each PFD input edge, white and sampled once a reference cycle.
    """
    f = PROFILE
    pump = gated_density(*pump_spectrum, reset_pulse, params.f_ref, f)
    error = np.abs(model.error_transfer(params, f)) ** 2
    closed = np.abs(model.closed_loop(params, f)) ** 2
    s = 2j * np.pi * f
    to_vctrl = np.abs(1 / (s * params.c2) / (params.r + 1 / (s * params.c1) + 1 / (s * params.c2))) ** 2

    edge_variance = sum(sigma ** 2 for sigma in edge_seconds.values())
    reference_phase = (2 * np.pi * params.f_ref) ** 2 * edge_variance / params.f_ref
    return {
        "vco": vco_ssb * error,
        "pump_bias": pump_path(params, f) * pump,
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
    estimate = vco_noise.phase_noise(header, netlist, band, vctrl, vdd, folder / "vco")
    cpu = estimate["cpu_s"]

    pump_frequency, pump, seconds = _loop_run(pump_deck(header, netlist, vctrl, vdd, "pump_noise"), folder, "pump_noise")
    cpu += seconds
    deck = filter_deck(header, netlist, vctrl, "filter_noise")
    frequency, resistor, seconds = _loop_run(deck, folder, "filter_noise")
    cpu += seconds
    own = [density for source, density in resistor.items() if source.startswith("xfilter.")]
    if not own:
        raise NoiseError("the filter run has no contribution from the filter's resistor")
    resistor_density = _on_profile(frequency, sum(own) * params.r ** 2)

    edges, seconds = edge_jitter(header, netlist, vdd, folder / "edges", estimate["amplitude_v"], divider_waveform)
    cpu += seconds
    if reset_pulse is None:
        timing = blocks.pfd_timing(header, netlist, vdd, folder / "pfd")
        reset_pulse = timing["reset_pulse"]
        cpu += timing["cpu_s"]

    sources = loop_sources(params, estimate["total"], (pump_frequency, sum(pump.values())), resistor_density, edges,
                           reset_pulse)
    total = sum(sources.values())
    write_profile(folder / "phase_noise_by_source.csv", PROFILE, {**sources, "total": total})

    figures = {"jitter_ps": 1e12 * jitter_seconds(PROFILE, total, carrier)}
    for source, ssb in sources.items():
        figures[f"{source}_ps"] = 1e12 * jitter_seconds(PROFILE, ssb, carrier)
    figures["pump_bias_share"] = (figures["pump_bias_ps"] / figures["jitter_ps"]) ** 2
    for group, pattern in PUMP_GROUPS:
        members = [density for source, density in pump.items() if re.search(pattern, source)]
        if not members:
            raise NoiseError(f"the pump run has no source matching {pattern}")
        # Devices with no noise of their own read exactly zero, which the log-log gating cannot take.
        density = np.maximum(sum(members), 1e-300)
        ssb = pump_path(params, PROFILE) * gated_density(pump_frequency, density, reset_pulse, params.f_ref, PROFILE)
        figures[f"{group}_ps"] = 1e12 * jitter_seconds(PROFILE, ssb, carrier)
    figures["vco_pn_1mhz_dbc"] = estimate["pn_1mhz_dbc"]
    figures["vco_pn_1mhz_no_network_dbc"] = estimate["pn_1mhz_no_network_dbc"]
    bare = loop_sources(params, estimate["total"] - estimate["network"]["total"], (pump_frequency, sum(pump.values())),
                        resistor_density, edges, reset_pulse)["vco"]
    figures["vco_no_network_ps"] = 1e12 * jitter_seconds(PROFILE, bare, carrier)
    figures["reference_edge_fs"] = 1e15 * edges["ref"]
    figures["feedback_edge_fs"] = 1e15 * edges["fb"]

    power, half_rate, seconds = supply_power(header, netlist, band, vctrl, vdd, folder)
    cpu += seconds
    figures["fom_power_mw"] = 1e3 * power
    figures["jitter_fom_db"] = jitter_fom_db(1e-12 * figures["jitter_ps"], power)
    figures["fom_power_note"] = (
        "P is the supply power of the PLL's blocks at their operating point with vctrl held at lock, "
        + ("the half-rate converter clock path included" if half_rate else
           "less the half-rate converter clock path, which the bench's netlist does not hold")
        + ", and less the CMOS switching power")
    figures["cpu_s"] = cpu
    return figures
