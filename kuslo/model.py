"""Charge-pump PLL loop model: the linear loop in frequency and the pump-filter-VCO loop in time."""

import heapq
import math
from dataclasses import dataclass

import numpy as np


@dataclass
class LoopParameters:
    icp_up: float            # A
    icp_dn: float            # A
    r: float                 # ohm
    c1: float                # F
    c2: float                # F, with the varactors' control-node load
    kvco: float              # Hz/V at the lock point
    pfd_delay: float = 4e-9  # s, half a reference period of sampling delay
    divider_delay: float = 1e-9
    n: int = 32
    f_ref: float = 125e6
    # share of a vctrl step that the varactor bias holds off at first, and its settling time
    tuning_lag_share: float = 0.0
    tuning_lag_tau: float = 0.0  # s

    def __post_init__(self):
        positive = ("icp_up", "icp_dn", "r", "c1", "c2", "kvco", "f_ref")
        for name in positive + ("pfd_delay", "divider_delay", "tuning_lag_share", "tuning_lag_tau"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ValueError(f"{name} must be a number, not {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"{name} is {value}")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)!r}")
        for name in ("pfd_delay", "divider_delay", "tuning_lag_tau"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative, not {getattr(self, name)!r}")
        if not 0 <= self.tuning_lag_share < 1:
            raise ValueError(f"tuning_lag_share must lie in [0, 1), not {self.tuning_lag_share!r}")
        n = self.n
        if (isinstance(n, bool) or not isinstance(n, (int, float, np.integer, np.floating)) or not math.isfinite(n)
                or n != int(n) or n < 1):
            raise ValueError(f"n must be a positive integer, not {n!r}")

    @property
    def icp(self):
        """Pump current that sets the small-signal loop gain.

        In lock the PFD still gives both outputs a reset pulse, and a pump
        mismatch is balanced by a static phase offset that lengthens the pulse
        of the weaker side. A small phase change then moves only that pulse, so
        the loop sees the weaker of the two currents.
        """
        return min(self.icp_up, self.icp_dn)

    @property
    def delay(self):
        return self.pfd_delay + self.divider_delay

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r * self.c1)

    @property
    def pole_hz(self):
        return (self.c1 + self.c2) / (2 * math.pi * self.r * self.c1 * self.c2)


def _frequency(f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be finite and positive")
    return f


def _result(value, f):
    return value.item() if np.ndim(f) == 0 else value


def filter_impedance(p, f):
    """Pump current to control voltage: R + 1/(sC1), in parallel with 1/(sC2)."""
    f = _frequency(f)
    s = 2j * math.pi * f
    series = p.r + 1 / (s * p.c1)
    shunt = 1 / (s * p.c2)
    return _result(series * shunt / (series + shunt), f)


def tuning_lag(p, f):
    """Kvco at f over its static value, 1 - share * s tau / (1 + s tau)."""
    f = _frequency(f)
    s = 2j * math.pi * f * p.tuning_lag_tau
    return _result(1 - p.tuning_lag_share * s / (1 + s), f)


def open_loop(p, f):
    """G(f) = Icp/(2 pi) * Z * 2 pi Kvco/s * 1/N * exp(-s (PFD + divider delay)).

    Kvco carries the tuning lag, which is 1 when the varactor bias settles at once.
    """
    f = _frequency(f)
    s = 2j * math.pi * f
    z = np.asarray(filter_impedance(p, f))
    kvco = p.kvco * np.asarray(tuning_lag(p, f))
    gain = p.icp / (2 * math.pi) * z * (2 * math.pi * kvco / s) / p.n * np.exp(-s * p.delay)
    return _result(gain, f)


def closed_loop(p, f):
    """Output phase over reference phase, N G/(1 + G)."""
    g = np.asarray(open_loop(p, f))
    return _result(p.n * g / (1 + g), f)


def error_transfer(p, f):
    """Output phase over VCO phase, 1/(1 + G)."""
    g = np.asarray(open_loop(p, f))
    return _result(1 / (1 + g), f)


def _open_loop_phase(p, f):
    """Phase of G in radians, built from its factors so that it never wraps."""
    z = filter_impedance(p, f)
    return np.angle(z) + np.angle(tuning_lag(p, f)) - math.pi / 2 - 2 * math.pi * f * p.delay


# search grid and bisection count
LOWEST_HZ = 1e3
GRID_POINTS = 400
BISECTIONS = 60


def _first_crossing(function, level, highest):
    """Lowest frequency above LOWEST_HZ at which function(f) falls through level.

    A log grid brackets the crossing and a fixed number of bisections in log f
    then closes it.
    """
    grid = np.geomspace(LOWEST_HZ, highest, GRID_POINTS)
    values = np.array([function(f) for f in grid])
    if values[0] <= level:
        raise ValueError(f"the loop response is already below {level:g} at {LOWEST_HZ:g} Hz")
    below = np.nonzero(values <= level)[0]
    if below.size == 0:
        raise ValueError(f"the loop response stays above {level:g} up to {highest:g} Hz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if function(middle) > level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def unity_gain_hz(p):
    """Open-loop unity-gain frequency, the loop bandwidth of the specification."""
    return _first_crossing(lambda f: abs(open_loop(p, f)), 1.0, p.f_ref)


def phase_margin_deg(p):
    """180 degrees plus the phase of G at the unity-gain frequency."""
    return 180 + math.degrees(_open_loop_phase(p, unity_gain_hz(p)))


def bandwidth_3db_hz(p):
    """Closed-loop -3 dB frequency of |N G/(1 + G)| / N, above any peaking."""
    return _first_crossing(lambda f: abs(closed_loop(p, f)) / p.n, 1 / math.sqrt(2), p.f_ref)


# time-domain loop
SUBSTEP = 25e-12


class TuningCurve:
    """VCO frequency against vctrl through measured points, linear between them and along the end slopes beyond."""

    def __init__(self, vctrl, frequency_hz):
        vctrl = np.asarray(vctrl, dtype=float)
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        if vctrl.ndim != 1 or vctrl.shape != frequency_hz.shape or vctrl.size < 2:
            raise ValueError("a tuning curve needs two points or more, as matching arrays")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency_hz))) or np.any(frequency_hz <= 0):
            raise ValueError("tuning points must be finite, with positive frequencies")
        order = np.argsort(vctrl)
        self.vctrl = vctrl[order]
        self.frequency = frequency_hz[order]
        if np.any(np.diff(self.vctrl) <= 0):
            raise ValueError("two tuning points share a control voltage")

    def __call__(self, v):
        low = self.frequency[0] + (v - self.vctrl[0]) * (self.frequency[1] - self.frequency[0]) / (self.vctrl[1] - self.vctrl[0])
        high = self.frequency[-1] + (v - self.vctrl[-1]) * (self.frequency[-1] - self.frequency[-2]) / (self.vctrl[-1] - self.vctrl[-2])
        inside = np.interp(v, self.vctrl, self.frequency)
        value = low if v < self.vctrl[0] else high if v > self.vctrl[-1] else inside
        if value <= 0:
            raise ValueError(f"the tuning curve gives {value:g} Hz at {v:.3f} V")
        return float(value)

    def slope(self, v):
        """Local gain in Hz/V between the measured points around v."""
        index = int(np.clip(np.searchsorted(self.vctrl, v) - 1, 0, self.vctrl.size - 2))
        return float((self.frequency[index + 1] - self.frequency[index]) / (self.vctrl[index + 1] - self.vctrl[index]))

    def shifted(self, dv):
        """The same curve moved along vctrl by dv."""
        return TuningCurve(self.vctrl + dv, self.frequency)

    def scaled(self, v, kvco, span):
        """The same curve stretched about v so that its slope across span, centred on v, is kvco."""
        slope = (self(v + span / 2) - self(v - span / 2)) / span
        if not (math.isfinite(kvco) and kvco > 0 and slope > 0):
            raise ValueError(f"cannot scale a slope of {slope:g} Hz/V to {kvco!r} Hz/V")
        centre = self(v)
        return TuningCurve(self.vctrl, centre + (self.frequency - centre) * kvco / slope)


def _filter_step(p, vctrl, vc1, current, h):
    """Exact update of the two filter nodes over h with a constant pump current.

    The total charge grows with the current, and the difference across R relaxes
    with tau = R C1 C2 / (C1 + C2) towards current * R * C1 / (C1 + C2).
    """
    total = p.c1 + p.c2
    charge = p.c2 * vctrl + p.c1 * vc1 + current * h
    tau = p.r * p.c1 * p.c2 / total
    final = current * p.r * p.c1 / total
    difference = final + (vctrl - vc1 - final) * math.exp(-h / tau)
    return (charge + p.c1 * difference) / total, (charge - p.c2 * difference) / total


def _held_step(p, held, change, h):
    """The part of vctrl that the varactor bias holds off, after a change spread evenly over h."""
    if p.tuning_lag_share == 0 or p.tuning_lag_tau == 0:
        return 0.0
    if h <= 0:
        return held
    decay = math.exp(-h / p.tuning_lag_tau)
    return held * decay + p.tuning_lag_share * change * p.tuning_lag_tau / h * (1 - decay)


def phase_step_response(p, tuning, vctrl, vc1, first_error, cycles, reset_pulse, propagation=0.0, substep=SUBSTEP):
    """The charge-pump loop cycle by cycle after a phase step at the PFD.

    The reference rises at t = k/f_ref and the first divider edge comes
    first_error later (positive is late). Each rising edge sets its PFD output
    after the propagation delay, and both clear reset_pulse after the later one
    is set. The pump drives the filter while its outputs are set, the VCO phase
    integrates tuning(vctrl), and each further divider edge comes p.n VCO cycles
    and the divider delay after the one before. The VCO sees vctrl less the
    share of each change that its varactor bias still holds off. Returns the
    PFD error and both filter voltages at every reference edge.
    """
    if not isinstance(tuning, TuningCurve):
        raise ValueError("tuning must be a TuningCurve")
    values = dict(vctrl=vctrl, vc1=vc1, first_error=first_error, reset_pulse=reset_pulse,
                  propagation=propagation, substep=substep)
    for name, value in values.items():
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise ValueError(f"{name} is {value!r}")
    period = 1 / p.f_ref
    if abs(first_error) >= period / 2:
        raise ValueError(f"first error {first_error:g} s is not within half a reference period")
    if reset_pulse <= 0 or propagation < 0 or substep <= 0:
        raise ValueError("reset pulse and substep must be positive, and propagation not negative")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles must be an integer of 2 or more, not {cycles!r}")
    cycles = int(cycles)

    # The VCO phase, counted in its own cycles, is set to zero where the first
    # divider edge is launched, so that this edge lands exactly at first_error.
    launch = first_error - p.divider_delay
    time = min(0.0, launch)
    phase = 0.0
    next_count = float(p.n)
    events = [(k * period, 0, "reference") for k in range(cycles)]
    events += [(launch, 1, "launch"), (first_error, 2, "divider")]
    heapq.heapify(events)

    up = dn = False
    held = 0.0
    divider_edges, samples = [], []
    limit = int(4 * (cycles * period + period) / substep) + 100 * cycles
    for _ in range(limit):
        # events due now
        while events and events[0][0] <= time:
            _, _, kind = heapq.heappop(events)
            if kind == "reference":
                samples.append((vctrl, vc1))
                heapq.heappush(events, (time + propagation, 3, "up"))
            elif kind == "divider":
                divider_edges.append(time)
                heapq.heappush(events, (time + propagation, 3, "dn"))
            elif kind == "launch":
                phase = 0.0
            elif kind in ("up", "dn"):
                was_reset = up and dn
                up = up or kind == "up"
                dn = dn or kind == "dn"
                if up and dn and not was_reset:
                    heapq.heappush(events, (time + reset_pulse, 4, "clear"))
            elif kind == "clear":
                up = dn = False
        if len(samples) >= cycles and len(divider_edges) >= cycles:
            break

        # one step of the filter and the VCO phase, cut at the next event or count
        step_end = min(time + substep, events[0][0]) if events else time + substep
        h = step_end - time
        current = (p.icp_up if up else 0.0) - (p.icp_dn if dn else 0.0)
        start_frequency = tuning(vctrl - held)
        new_vctrl, new_vc1 = _filter_step(p, vctrl, vc1, current, h)
        new_held = _held_step(p, held, new_vctrl - vctrl, h)
        new_phase = phase + 0.5 * (start_frequency + tuning(new_vctrl - new_held)) * h
        if new_phase >= next_count:
            h *= (next_count - phase) / (new_phase - phase)
            step_end = time + h
            new_vctrl, new_vc1 = _filter_step(p, vctrl, vc1, current, h)
            new_held = _held_step(p, held, new_vctrl - vctrl, h)
            new_phase = next_count
            next_count += p.n
            heapq.heappush(events, (step_end + p.divider_delay, 2, "divider"))
        time, vctrl, vc1, phase, held = step_end, new_vctrl, new_vc1, new_phase, new_held
    else:
        raise ValueError(f"the loop model did not finish {cycles} cycles in {limit} steps")

    reference = period * np.arange(cycles)
    samples = np.array(samples[:cycles])
    return {
        "time": reference,
        "errors": np.array(divider_edges[:cycles]) - reference,
        "vctrl": samples[:, 0],
        "vc1": samples[:, 1],
    }


# linear loop in time
LINEAR_STEPS = 64


def linear_step_response(p, vctrl, vc1, first_error, cycles, lock_vctrl=None, steps=LINEAR_STEPS):
    """The linear loop G after a phase step, integrated in time and read at the reference edges.

    This is the step through 1/(1 + G), with G's own parts: the PFD and pump
    give the mean current Icp f_ref e of a phase error e (s, positive when
    the divider is late) after p.delay, the filter integrates it, the VCO
    sees vctrl less the share that the tuning lag holds off, and the divided
    phase moves e by -Kvco dv / (N f_ref), dv being the VCO's control less
    lock_vctrl, where it runs at N f_ref (vctrl, the start, by default). The
    error is first_error from the first reference edge on and nothing before
    it.
    """
    lock_vctrl = vctrl if lock_vctrl is None else lock_vctrl
    values = dict(vctrl=vctrl, vc1=vc1, first_error=first_error, lock_vctrl=lock_vctrl)
    for name, value in values.items():
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise ValueError(f"{name} is {value!r}")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles must be an integer of 2 or more, not {cycles!r}")
    if isinstance(steps, bool) or int(steps) != steps or steps < 4:
        raise ValueError(f"steps must be an integer of 4 or more, not {steps!r}")
    cycles, steps = int(cycles), int(steps)
    period = 1 / p.f_ref
    h = period / steps
    total = cycles * steps
    errors = np.empty(total + 1)
    errors[0] = first_error
    held = 0.0
    samples = []

    def delayed(t, known):
        """e(t) from the errors found so far, zero before the step."""
        if t < 0:
            return 0.0
        position = min(t / h, known)
        index = int(position)
        if index >= known:
            return errors[known]
        return errors[index] + (position - index) * (errors[index + 1] - errors[index])

    for j in range(total + 1):
        if j % steps == 0:
            samples.append((errors[j], vctrl, vc1))
        if j == total:
            break
        current = p.icp * p.f_ref * delayed((j + 0.5) * h - p.delay, j)
        new_vctrl, new_vc1 = _filter_step(p, vctrl, vc1, current, h)
        new_held = _held_step(p, held, new_vctrl - vctrl, h)
        before = vctrl - held - lock_vctrl
        after = new_vctrl - new_held - lock_vctrl
        errors[j + 1] = errors[j] - p.kvco / (p.n * p.f_ref) * 0.5 * (before + after) * h
        vctrl, vc1, held = new_vctrl, new_vc1, new_held

    samples = np.array(samples[:cycles])
    return {
        "time": period * np.arange(cycles),
        "errors": samples[:, 0],
        "vctrl": samples[:, 1],
        "vc1": samples[:, 2],
    }
