"""Block measurements that feed the loop model: pump, filter, vctrl load, PFD, preset, divider and tuning lag."""

import math
import re
from pathlib import Path

import numpy as np

from kuslo import spice, vco, wave

AC_HZ = 1e6
PRESET_START = 0.4
PRESET_STOP = 640e-9
PFD_STEP = 2e-12
DIVIDE = 32
DIVIDER_EDGES = 6
DIVIDER_TOLERANCE = 0.01
LAG_RUN = 60e-9
LAG_RAMP = 100e-12
LAG_SKIP = 4e-9
LAG_WINDOW = 2e-9
LAG_FLOOR = 0.01

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def printed(log_text, names):
    """Figures printed as 'name = value' by a deck, each required exactly once."""
    found = {}
    for name, value in FIGURE.findall(log_text):
        if name in names:
            if name in found:
                raise wave.WaveformError(f"{name} printed twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise wave.WaveformError(f"the deck printed no {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise wave.WaveformError(f"{name} is {value}")
    return found


def _bias(prefix):
    return f"""{spice.ibias_source("vdd", f"{prefix}ibias", prefix)}x{prefix}bias vdd 0 en {prefix}ibias {prefix}vb_tail {prefix}vbn bias
"""


def small_signal_deck(header, netlist, vctrl, band, vdd):
    """Pump currents by operating point, filter and vctrl load by AC, all at the lock vctrl."""
    bits = "".join(spice.driven(f"bit{k}", f"b{k}", vdd if (band >> k) & 1 else 0) for k in range(4))
    return f"""* Kuslo loop model inputs: pump, filter and vctrl load at {vctrl:.4f} V
.include {header}
.include {netlist}

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 50
vhigh high 0 {vdd}
vlow low 0 0
{bits}

* up side on, into the lock vctrl
{_bias("u")}xpump_up vdd 0 uvbn high low low high low up_out charge_pump
vup up_out 0 {vctrl:.6f}

* down side on
{_bias("d")}xpump_dn vdd 0 dvbn low high high low low dn_out charge_pump
vdn dn_out 0 {vctrl:.6f}

* filter from the vctrl side, C1 node held
xfilter_a fa_ctrl fa_c1 0 loop_filter
vfa_ctrl fa_ctrl 0 dc {vctrl:.6f} ac 1
vfa_c1 fa_c1 0 dc {vctrl:.6f}

* filter from the C1 side, vctrl held
xfilter_b fb_ctrl fb_c1 0 loop_filter
vfb_ctrl fb_ctrl 0 dc {vctrl:.6f}
vfb_c1 fb_c1 0 dc {vctrl:.6f} ac 1

* everything else on vctrl: varactors, pump output, preset and monitor, all idle
{_bias("l")}xvco vdd 0 tank_p tank_n cs tf load lvb_tail 0 b0 b1 b2 b3 vco_core
xtank tank_p tank_n vdd tank_coil
xtail cs tf filter_coil
xpump_idle vdd 0 lvbn low high low high low load charge_pump
xpreset vdd 0 low load load_c1 preset
vload_c1 load_c1 0 {vctrl:.6f}
xmonitor vdd 0 lvbn load load_high load_low vctrl_monitor
vload load 0 dc {vctrl:.6f} ac 1

.control
set num_threads=1
option numdgt=9
op
let icp_up = i(vup)
let icp_dn = -i(vdn)
print icp_up
print icp_dn
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let omega = 2*pi*{AC_HZ:g}
let ya = -i(vfa_ctrl)
let yb = -i(vfb_c1)
let yl = -i(vload)
let filter_r = 2/(real(ya) + real(yb))
let filter_c2 = imag(ya)/omega
let filter_c1 = imag(yb)/omega
let load_c = imag(yl)/omega
let load_g = real(yl)
print filter_r
print filter_c1
print filter_c2
print load_c
print load_g
quit
.endc
.end
"""


def small_signal(header, netlist, vctrl, band, vdd, folder):
    """Icp up and down, R, C1, C2 of the filter and the other load on vctrl, at vctrl."""
    log, cpu = spice.run(small_signal_deck(header, netlist, vctrl, band, vdd), folder, "small_signal")
    values = printed(log.read_text(), ["icp_up", "icp_dn", "filter_r", "filter_c1", "filter_c2", "load_c", "load_g"])
    for name in ("icp_up", "icp_dn", "filter_r", "filter_c1", "filter_c2", "load_c"):
        if values[name] <= 0:
            raise wave.WaveformError(f"{name} is {values[name]:g}, not positive")
    values["cpu_s"] = cpu
    return values


def pfd_deck(header, netlist, vdd, output):
    """PFD with the real pump and filter, both inputs rising together at 2 ns and 10 ns."""
    probes = "v(ref) v(fb) v(up) v(dn)"
    return f"""* Kuslo PFD timing for the loop model
.include {header}
.include {netlist}
.options method=trap

vdd vdd 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 50
vpreset preset_source 0 0
rpreset preset_source preset 50
{_bias("")}
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
rref ref_source ref 50
vfb fb_source 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
rfb fb_source fb 50

xpfd vdd_pfd 0 ref fb up up_b dn dn_b up_late dn_late pfd
xpump vdd 0 vbn up up_b dn dn_b preset vctrl charge_pump
xfilter vctrl vc1 0 loop_filter
xcup_late up_late 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcdn_late dn_late 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.ic v(xpfd.up_arm)={{vdd}} v(xpfd.up_n)={{vdd}} v(xpfd.dn_arm)={{vdd}} v(xpfd.dn_n)={{vdd}}
.ic v(xpfd.up_master)=0 v(xpfd.up_slave)={{vdd}} v(xpfd.dn_master)=0 v(xpfd.dn_slave)={{vdd}}
.ic v(vctrl)={vdd / 2:.4f} v(vc1)={vdd / 2:.4f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
tran {PFD_STEP:g} 17.5n 0 {PFD_STEP:g}
wrdata {output} {probes}
quit
.endc
.end
"""


def pulse_timing(table, vdd, after=9e-9):
    """Reset pulse and input-to-output delay from the in-phase comparison after the given time."""
    half = 0.5 * vdd
    time = table["time"]

    def first(name, rising):
        hits = wave.crossings(time, table[name], half, rising=rising)
        hits = hits[hits > after]
        if hits.size == 0:
            raise wave.WaveformError(f"no {'rising' if rising else 'falling'} edge of {name} after {after:g} s")
        return hits[0]

    ref_on, fb_on = first("v(ref)", True), first("v(fb)", True)
    up_on, dn_on = first("v(up)", True), first("v(dn)", True)
    up_off, dn_off = first("v(up)", False), first("v(dn)", False)
    if not (up_on < up_off and dn_on < dn_off):
        raise wave.WaveformError("an up or dn pulse ends before it starts")
    pulse = min(up_off, dn_off) - max(up_on, dn_on)
    delay = 0.5 * ((up_on - ref_on) + (dn_on - fb_on))
    if pulse <= 0 or delay <= 0:
        raise wave.WaveformError(f"reset pulse {pulse:g} s and delay {delay:g} s must both be positive")
    return {"reset_pulse": pulse, "pfd_delay": delay}


def pfd_timing(header, netlist, vdd, folder):
    output = Path(folder).resolve() / "pfd.dat"
    _, cpu = spice.run(pfd_deck(header, netlist, vdd, output), folder, "pfd")
    table = wave.read_table(output, expect=["v(ref)", "v(fb)", "v(up)", "v(dn)"])
    wave.require_span(table, 17.5e-9)
    result = pulse_timing(table, vdd)
    result["cpu_s"] = cpu
    return result


def preset_deck(header, netlist, vdd, output):
    """Preset rising at t = 0 with both filter nodes at the bottom of the range."""
    probes = "v(vctrl) v(vc1)"
    return f"""* Kuslo preset time constant for the loop model
.include {header}
.include {netlist}
.options method=trap

vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 50
vhigh high_source 0 {vdd}
rhigh high_source high 50
vlow low_source 0 0
rlow low_source low 50
vpreset preset_source 0 pulse(0 {vdd} 0 50p 50p 2u 4u)
rpreset preset_source preset 50
{_bias("")}
xpump vdd 0 vbn low high low high preset vctrl charge_pump
xfilter vctrl vc1 0 loop_filter
xpreset vdd 0 preset vctrl vc1 preset
.ic v(vctrl)={PRESET_START} v(vc1)={PRESET_START}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
tran 0.1n {PRESET_STOP:g} 0 0.5n
wrdata {output} {probes}
quit
.endc
.end
"""


def time_constant(time, value, settle_fraction=0.1):
    """Time to cover 1 - 1/e of a step, with the final value taken over the last settle_fraction of the run."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 10 or time.shape != value.shape:
        raise wave.WaveformError("a time constant needs ten samples or more")
    final = float(np.mean(value[time >= time[-1] * (1 - settle_fraction)]))
    start = float(value[0])
    if abs(final - start) < 1e-3:
        raise wave.WaveformError(f"the step is only {1e3 * abs(final - start):.3g} mV")
    level = start + (1 - math.exp(-1)) * (final - start)
    hits = wave.crossings(time, value, level, rising=final > start)
    if hits.size == 0:
        raise wave.WaveformError("the response never covers 1 - 1/e of its step")
    return float(hits[0] - time[0])


def preset_tau(header, netlist, vdd, folder):
    """Preset time constant, the slower of vctrl and C1."""
    output = Path(folder).resolve() / "preset.dat"
    _, cpu = spice.run(preset_deck(header, netlist, vdd, output), folder, "preset")
    table = wave.read_table(output, expect=["v(vctrl)", "v(vc1)"])
    wave.require_span(table, PRESET_STOP)
    tau = max(time_constant(table["time"], table[name]) for name in ("v(vctrl)", "v(vc1)"))
    return {"preset_tau": tau, "cpu_s": cpu}


def divider_step(frequency):
    """Time step of a divider run, as the deck writes it: 5 ps, or 40 steps an input period above 5 GHz."""
    return float(f"{min(5e-12, 1 / (40 * frequency)):.4e}")


def divider_stop(frequency):
    """Stop time of a divider run, a whole number of steps as the deck writes it.

    A stop between two steps leaves a last step of a fraction of a picosecond,
    on which trap can stop with a timestep too small.
    """
    step = divider_step(frequency)
    return float(f"{math.ceil((1e-9 + (DIVIDER_EDGES + 1) * DIVIDE / frequency) / step) * step:.10e}")


def divider_deck(header, netlist, frequency, amplitude, vdd, output):
    """The ÷32 chain driven like the VCO tank, a sine a side at the tank common mode through 50 ohm.

    The start state puts every stage one toggle from a div_clk rising edge, so
    the first edge follows the first falling crossing of the input.
    """
    step = divider_step(frequency)
    probes = "v(tankp) v(tankn) v(div_clk)"
    return f"""* Kuslo divider chain at {frequency / 1e9:.4f} GHz, {amplitude:.3f} V a side
.include {header}
.include {netlist}
.options method=trap klu

vdiv vdd 0 {vdd}
vaux vaux 0 {vdd}
{spice.ibias_source("vaux")}venable pll_en 0 {vdd}
xbias vaux 0 pll_en ibias vb_tail vbn bias

vtp tankp0 0 dc {vdd} sin({vdd} {amplitude:.6f} {frequency:.6e} 0 0 0)
vtn tankn0 0 dc {vdd} sin({vdd} {amplitude:.6f} {frequency:.6e} 0 0 180)
rtp tankp0 tankp 50
rtn tankn0 tankn 50

x1 vdd 0 vbn tankp tankn d2p d2n cml_div2
x2 vdd 0 vbn d2p d2n d4p d4n cml_div2
x3 vdd 0 vbn d4p d4n d4cmos cml_to_cmos
x4 vdd 0 d4cmos d8 tspc_div2
x5 vdd 0 d8 d16 tspc_div2
x6 vdd 0 d16 div_clk tspc_div2
* PFD input and route estimate
xpfd div_clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xroute div_clk 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ic v(d2p)={{vdd}} v(d2n)={{vdd-0.6}} v(x1.mp)={{vdd}} v(x1.mn)={{vdd-0.6}}
.ic v(d4p)={{vdd-0.6}} v(d4n)={{vdd}} v(x2.mp)={{vdd}} v(x2.mn)={{vdd-0.6}}
.ic v(x2.ckp)={{0.64*vdd+0.24}} v(x2.ckn)={{0.64*vdd-0.24}}
.ic v(x3.ai)={{0.85-0.30}} v(x3.bi)={{0.85+0.30}} v(x3.ao)={{vdd}} v(x3.bo)=0
.ic v(x3.a2)=0 v(x3.b2)={{vdd}} v(d4cmos)=0
.ic v(x4.q)={{vdd}} v(x4.n1)=0 v(x4.n2)={{vdd}} v(d8)=0
.ic v(x5.q)={{vdd}} v(x5.n1)=0 v(x5.n2)={{vdd}} v(d16)=0
.ic v(x6.q)={{vdd}} v(x6.n1)=0 v(x6.n2)={{vdd}} v(div_clk)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
tran {step:.4e} {divider_stop(frequency):.10e} 0 {step:.4e}
wrdata {output} {probes}
quit
.endc
.end
"""


def divides(table, frequency, vdd):
    """Whether div_clk runs at exactly frequency/32, and the delay of its first edge.

    Every div_clk period after the first edge must be 32 input periods within
    1%. The delay runs from the input's first falling crossing to the first
    div_clk edge.
    """
    time = table["time"]
    edges = wave.crossings(time, table["v(div_clk)"], 0.5 * vdd, rising=True)
    expected = DIVIDE / frequency
    periods = np.diff(edges)
    correct = edges.size >= DIVIDER_EDGES and bool(np.all(np.abs(periods / expected - 1) < DIVIDER_TOLERANCE))
    trigger = wave.crossings(time, table["v(tankp)"] - table["v(tankn)"], 0.0, rising=False)
    delay = float(edges[0] - trigger[0]) if edges.size and trigger.size else math.nan
    return {"correct": correct, "edges": int(edges.size), "delay": delay}


def divider_run(header, netlist, frequency, amplitude, vdd, folder, name):
    output = Path(folder).resolve() / f"{name}.dat"
    _, cpu = spice.run(divider_deck(header, netlist, frequency, amplitude, vdd, output), folder, name)
    table = wave.read_table(output, expect=["v(tankp)", "v(tankn)", "v(div_clk)"])
    wave.require_span(table, divider_stop(frequency))
    result = divides(table, frequency, vdd)
    result.update(frequency=frequency, cpu_s=cpu)
    return result


def highest_division(run, start, rounds=3, points=3, span=0.15, steps_up=4):
    """Highest frequency that divides correctly, searched upward from start.

    run(list of frequencies) returns a list of booleans. The search first steps
    up by span*start until a frequency fails (or steps down from start until
    one passes), then narrows the bracket with a fixed number of rounds of
    evenly spaced points. Returns the highest passing frequency found and
    whether the top of the search still passed.
    """
    grid = [start * (1 + span * k) for k in range(steps_up + 1)]
    passed = run(grid)
    if not passed[0]:
        grid = [start * (1 - span * k) for k in range(1, steps_up + 1)]
        below = run(grid)
        if not any(below):
            raise wave.WaveformError(f"the divider fails at every frequency from {grid[-1] / 1e9:.3f} GHz up")
        high = start if not below[0] else grid[below.index(True) - 1]
        low = grid[below.index(True)]
    else:
        failing = [index for index, ok in enumerate(passed) if not ok]
        if not failing:
            return grid[-1], True
        high = grid[failing[0]]
        low = grid[failing[0] - 1]
    for _ in range(rounds):
        trial = [low + (high - low) * (k + 1) / (points + 1) for k in range(points)]
        results = run(trial)
        for frequency, ok in zip(trial, results):
            if ok:
                low = frequency
            else:
                high = frequency
                break
    return low, False


def lag_deck(header, netlist, band, start, stop_vctrl, vdd, name, step, method, options=""):
    """A VCO run whose control voltage steps once the tank has settled."""
    text = vco.deck(header, netlist, band, start, vdd, name=name, stop=vco.SETTLE + LAG_RUN, step=step, method=method,
                    options=options)
    line = f"vcontrol vctrl 0 {start:.6f}\n"
    if text.count(line) != 1:
        raise spice.SimulationError("the VCO deck has no single control source line to step")
    ramp = f"pwl(0 {start:.6f} {vco.SETTLE:.6e} {start:.6f} {vco.SETTLE + LAG_RAMP:.6e} {stop_vctrl:.6f})"
    return text.replace(line, f"vcontrol vctrl 0 {ramp}\n")


def tuning_lag(time, differential, step_time, before_hz, after_hz):
    """Share and time constant of the slow part of the VCO's answer to a vctrl step.

    before_hz and after_hz are the static frequencies at the two control
    voltages. The frequency, averaged over LAG_WINDOW, is taken from LAG_SKIP
    after the step, and the gap to after_hz, as a share of the whole step,
    is fitted to share * exp(-t / tau). A gap under LAG_FLOOR throughout
    means no lag, returned as (0, 0).
    """
    if abs(before_hz - after_hz) < 1e6:
        raise wave.WaveformError(f"the step moves the VCO only {abs(before_hz - after_hz) / 1e6:.3g} MHz")
    edges = wave.crossings(time, differential, 0.0, rising=True)
    starts = np.arange(step_time + LAG_SKIP, edges[-1] - LAG_WINDOW, LAG_WINDOW) if edges.size else np.array([])
    if starts.size < 4:
        raise wave.WaveformError(f"{edges.size} VCO cycles leave too few windows after the step")
    centres, gaps = [], []
    for start in starts:
        inside = edges[(edges >= start) & (edges < start + LAG_WINDOW)]
        if inside.size < 4:
            raise wave.WaveformError(f"the VCO stops after the step at {start:g} s")
        frequency = (inside.size - 1) / (inside[-1] - inside[0])
        centres.append(0.5 * (inside[0] + inside[-1]) - step_time)
        gaps.append((frequency - after_hz) / (before_hz - after_hz))
    centres, gaps = np.array(centres), np.array(gaps)
    if np.max(gaps) < LAG_FLOOR:
        return 0.0, 0.0
    usable = gaps >= LAG_FLOOR
    if np.count_nonzero(usable) < 3:
        raise wave.WaveformError("the lag falls under the floor within three windows, too fast to fit")
    slope, intercept = np.polyfit(centres[usable], np.log(gaps[usable]), 1)
    if slope >= 0:
        raise wave.WaveformError("the VCO drifts away from its static frequency after the step")
    share = float(np.exp(intercept))
    if share >= 1:
        raise wave.WaveformError(f"the fitted lag holds {share:.2f} of the step")
    return share, float(-1 / slope)


def lag_run(header, netlist, band, start, stop_vctrl, vdd, folder, step, method, options="", name=None):
    """The VCO's differential output around a step of its control voltage, for tuning_lag."""
    name = name or f"lag_b{band:02d}"
    _, cpu = spice.run(lag_deck(header, netlist, band, start, stop_vctrl, vdd, name, step, method, options), folder, name)
    table = wave.read_table(Path(folder).resolve() / f"{name}.dat", expect=("time", "v(outp)", "v(outn)"))
    wave.require_span(table, vco.SETTLE + LAG_RUN)
    return {"time": table["time"], "differential": table["v(outp)"] - table["v(outn)"], "start": start,
            "step_time": vco.SETTLE + LAG_RAMP / 2, "cpu_s": cpu}
