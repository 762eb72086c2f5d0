"""Reference spur: the pump bench's deck, the pump's charge, the drift and tone of vctrl, and the FM sideband."""

import math

import numpy as np

from kuslo import spice, wave

REFERENCE_HZ = 125e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
EDGE = 50e-12
FIRST_EDGE = 2e-9
STEP = 5e-12
MAX_STEP = 20e-12
PROBES = ("v(ref)", "v(fb)", "v(vctrl)", "v(vc1)", "i(vibias_meter)", "i(vpump_meter)")


def run_stop(cycles):
    """End of a run of cycles reference edges, half a cycle after the last, where the last window closes."""
    return FIRST_EDGE + (cycles - 0.5) * REFERENCE_PERIOD


def deck(header, netlist, band, vctrl, vdd, offset, cycles, output):
    """PFD, pump, filter and bias driving the VCO core's control node, the feedback clock offset from the reference.

    A positive offset puts the feedback edge late. The VCO's tail gate is tied
    to vss, so the tank stays still and its varactors load vctrl at their
    quiescent bias. An oscillating tank shifts vctrl as its amplitude builds,
    and C1 takes that shift back through R over microseconds, far longer than
    the few cycles that a still tank needs to reach a periodic steady state.
    i(vpump_meter) is the pump's output current into vctrl.
    """
    bits = "".join(spice.driven(f"band{bit}", f"band{bit}", vdd if (band >> bit) & 1 else 0.0) for bit in range(4))
    stop = run_stop(cycles)
    high = REFERENCE_PERIOD / 2 - EDGE
    probes = " ".join(PROBES)
    return f"""* Kuslo pump bench, feedback offset {offset * 1e12:.4f} ps
.include {header}
.include {netlist}
* tight tolerances, because the offset search reads drifts of a microvolt a cycle
.options method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-17

* supplies: the IP's own and the bench's
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* reference and feedback through 50 ohm with 50 ps edges
vref ref_source 0 pulse(0 {vdd} {FIRST_EDGE:.6e} {EDGE:g} {EDGE:g} {high:.6e} {REFERENCE_PERIOD:.6e})
rref ref_source ref 50
vfb fb_source 0 pulse(0 {vdd} {FIRST_EDGE + offset:.9e} {EDGE:g} {EDGE:g} {high:.6e} {REFERENCE_PERIOD:.6e})
rfb fb_source fb 50

{spice.ibias_source("vdd_bench")}
* static controls through their drivers' resistance
{spice.driven("enable", "pll_en", vdd)}{spice.driven("preset", "preset", 0)}{bits}
xbias vdd 0 pll_en ibias vb_tail vbn bias
xpfd vdd 0 ref fb up up_b dn dn_b up_late dn_late pfd
xpump vdd 0 vbn up up_b dn dn_b preset pump_out charge_pump
vpump_meter pump_out vctrl 0
xfilter vctrl vc1 0 loop_filter
xpreset vdd 0 preset vctrl vc1 preset
xmonitor vdd 0 vbn vctrl vctrl_high vctrl_low vctrl_monitor

* control logic flip-flop inputs
xup_late up_late 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xdn_late dn_late 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* VCO core and coils as the vctrl load, tail off
xvco vdd 0 tank_p tank_n cs tf vctrl vco_tail 0 band0 band1 band2 band3 vco_core
xtank tank_p tank_n vdd tank_coil
xtailcoil cs tf filter_coil
vtail_off vco_tail 0 0

* start in lock with both flip-flops cleared
.ic v(vctrl)={vctrl:.6f} v(vc1)={vctrl:.6f}
.ic v(xpfd.up_arm)={{vdd}} v(xpfd.up_n)={{vdd}} v(xpfd.dn_arm)={{vdd}} v(xpfd.dn_n)={{vdd}}
.ic v(xpfd.up_master)=0 v(xpfd.up_slave)={{vdd}} v(xpfd.dn_master)=0 v(xpfd.dn_slave)={{vdd}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save {probes}
tran {STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
wrdata {output} {probes}
quit
.endc
.end
"""


def _window(t, v, start, period, count):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise wave.WaveformError("time and value must be arrays of the same length, two samples or more")
    if count < 1 or period <= 0:
        raise wave.WaveformError(f"{count} cycles of {period:g} s is no window")
    stop = start + count * period
    if not (t[0] <= start and stop <= t[-1] * (1 + 1e-9)):
        raise wave.WaveformError(f"window {start:g} to {stop:g} s lies outside the run {t[0]:g} to {t[-1]:g} s")
    return t, v, min(stop, t[-1])


def _integral(t, v, start, stop, weight=None):
    """Integral of v (times weight(t)) from start to stop, by the trapezoid rule on the samples."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    if weight is not None:
        values = values * weight(times)
    return np.trapezoid(values, times)


def cycle_means(t, v, start, period, count):
    """Mean of v over each of count whole cycles from start."""
    t, v, _ = _window(t, v, start, period, count)
    edges = start + period * np.arange(count + 1)
    edges[-1] = min(edges[-1], t[-1])
    return np.array([_integral(t, v, a, b) / (b - a) for a, b in zip(edges, edges[1:])])


def cycle_charges(t, i, start, period, count):
    """Charge that the current i delivers in each of count whole cycles from start.

    Unlike C1's drift, which lags the pump by the filter's R and C2, the
    pump's net charge settles within a cycle of a run's start.
    """
    t, i, _ = _window(t, i, start, period, count)
    edges = start + period * np.arange(count + 1)
    edges[-1] = min(edges[-1], t[-1])
    return np.array([_integral(t, i, a, b) for a, b in zip(edges, edges[1:])])


def drift(t, v, start, period, count):
    """Change of v per cycle, the slope of a line through its cycle means.

    Cycle means see a periodic ripple as a constant, so only a true drift moves them.
    """
    if count < 2:
        raise wave.WaveformError("a drift needs two cycles or more")
    means = cycle_means(t, v, start, period, count)
    slope, _ = np.polyfit(np.arange(count), means, 1)
    return float(slope)


def tone(t, v, start, period, count):
    """Amplitude (half the peak-to-peak) of the component of v at 1/period, over count whole cycles from start.

    The drift through the cycle means is removed first, because a ramp over
    whole cycles has a fundamental of its own.
    """
    t, v, stop = _window(t, v, start, period, count)
    slope = drift(t, v, start, period, count) / period if count >= 2 else 0.0
    flat = v - slope * (t - start)
    flat = flat - _integral(t, flat, start, stop) / (stop - start)
    omega = 2 * math.pi / period
    span = stop - start
    real = 2 / span * _integral(t, flat, start, stop, lambda x: np.cos(omega * (x - start)))
    imaginary = 2 / span * _integral(t, flat, start, stop, lambda x: np.sin(omega * (x - start)))
    return float(math.hypot(real, imaginary))


def settled_tone(t, v, start, period, count):
    """The larger tone of two back-to-back windows of count cycles each, and both.

    A ripple that is still settling shows up as two different tones, and the
    larger one is kept.
    """
    first = tone(t, v, start, period, count)
    second = tone(t, v, start + count * period, period, count)
    return max(first, second), first, second


def spur_dbc(kvco_hz_per_v, amplitude_v, reference_hz=REFERENCE_HZ):
    """Sideband of narrowband FM by a control tone of the given amplitude, in dBc."""
    if kvco_hz_per_v <= 0 or amplitude_v <= 0 or reference_hz <= 0:
        raise ValueError(f"Kvco {kvco_hz_per_v:g} Hz/V and tone {amplitude_v:g} V must both be positive")
    return 20 * math.log10(kvco_hz_per_v * amplitude_v / (2 * reference_hz))


def pump_gain(points):
    """Change of the error a cycle for each second of feedback delay, from the first two points (offset, error)."""
    if len(points) < 2:
        raise wave.WaveformError("a pump gain needs two offsets")
    (x0, e0), (x1, e1) = points[:2]
    if x1 == x0:
        raise wave.WaveformError(f"both offsets are {x0:g} s")
    return (e1 - e0) / (x1 - x0)


def secant(points, target=0.0):
    """Next offset from the two points (offset, error) with the smallest errors."""
    nearest = sorted(points, key=lambda point: abs(point[1] - target))[:2]
    (x0, e0), (x1, e1) = nearest
    if e1 == e0:
        raise wave.WaveformError(f"the drift is {e0:g} V a cycle at both {x0:g} and {x1:g} s")
    return x0 + (target - e0) * (x1 - x0) / (e1 - e0)
