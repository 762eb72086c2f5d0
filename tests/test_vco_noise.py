import math

import numpy as np
import pytest

from kuslo import vco_noise, wave


# impulse sensitivity

SETTLE = vco_noise.SPACING // 2


def kicked_runs(steps, f0=4e9, spacing=vco_noise.SPACING, points_per_cycle=200):
    """Two tank waveforms whose phase jumps by +step and -step at each kick."""
    period = 1 / f0
    kicks = 5e-9 + period * (spacing * np.arange(1, len(steps) + 1) + np.linspace(0.05, 0.95, len(steps)))
    stop = kicks[-1] + (spacing + 2) * period
    t = np.arange(0, stop, period / points_per_cycle)
    jumps = sum(step * (t > kick) for step, kick in zip(steps, kicks))
    plus = np.sin(2 * np.pi * f0 * t + jumps)
    minus = np.sin(2 * np.pi * f0 * t - jumps)
    return t, plus, minus, kicks, period


def test_phase_steps_and_kick_phases_are_recovered():
    steps = np.array([1e-3, -2e-3, 0.5e-3, 3e-3, -1e-3])
    t, plus, minus, kicks, period = kicked_runs(steps)
    found, phases = vco_noise.phase_shifts(t, plus, minus, kicks, period, settle=SETTLE * period)
    assert found == pytest.approx(steps, abs=2e-5)
    assert phases == pytest.approx(2 * np.pi * np.linspace(0.05, 0.95, 5), abs=1e-3)


def test_a_kick_on_a_crossing_keeps_its_phase():
    # the second kick lands 0.2 mrad after a rising crossing, so its own step puts the
    # plus run's crossing before it and the minus run's after it
    f0, spacing = 4e9, vco_noise.SPACING
    period = 1 / f0
    kicks = 5e-9 + period * (spacing * np.arange(1, 4) + np.array([0.5, 2e-4 / (2 * np.pi), 0.5]))
    steps = np.array([1e-3, 1e-3, 1e-3])
    t = np.arange(0, kicks[-1] + (spacing + 2) * period, period / 200)
    jumps = sum(step * (t > kick) for step, kick in zip(steps, kicks))
    plus, minus = np.sin(2 * np.pi * f0 * t + jumps), np.sin(2 * np.pi * f0 * t - jumps)
    _, phases = vco_noise.phase_shifts(t, plus, minus, kicks, period, settle=SETTLE * period)
    wrapped = np.angle(np.exp(1j * phases))
    assert wrapped[1] == pytest.approx(2e-4, abs=5e-5)
    assert np.abs(wrapped[[0, 2]]) == pytest.approx([np.pi, np.pi], abs=5e-3)


def test_swapped_runs_give_the_opposite_sign():
    steps = np.array([1e-3, 2e-3, -3e-3])
    t, plus, minus, kicks, period = kicked_runs(steps)
    found, _ = vco_noise.phase_shifts(t, minus, plus, kicks, period, settle=SETTLE * period)
    assert found == pytest.approx(-steps, abs=2e-5)


def test_phase_shifts_refuse_garbled_runs():
    t, plus, minus, kicks, period = kicked_runs(np.array([1e-3, 2e-3]))
    broken = plus.copy()
    broken[1000] = np.nan
    with pytest.raises(wave.WaveformError):
        vco_noise.phase_shifts(t, broken, minus, kicks, period, settle=SETTLE * period)
    with pytest.raises(wave.WaveformError):
        vco_noise.phase_shifts(t[:-3000], plus[:-3000], minus[:-3000], kicks, period, settle=SETTLE * period)
    with pytest.raises(wave.WaveformError):
        vco_noise.phase_shifts(t, plus, np.zeros_like(minus), kicks, period, settle=SETTLE * period)
    with pytest.raises(wave.WaveformError):
        vco_noise.phase_shifts(t, plus, minus, [], period, settle=SETTLE * period)


def test_fourier_fit_recovers_a_known_series():
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False) + 0.1
    values = 0.2 + 3 * np.cos(phases) - 0.5 * np.sin(2 * phases)
    coefficients = vco_noise.fourier_fit(phases, values)
    assert coefficients[:5] == pytest.approx([0.2, 3, 0, 0, -0.5], abs=1e-9)
    assert vco_noise.fourier_eval(coefficients, [0.0, np.pi]) == pytest.approx([3.2, -2.8], abs=1e-9)
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.fourier_fit(phases[:5], values[:5])
    # kicks that all land in one part of the cycle cannot give the series
    clustered = np.linspace(0, np.pi, 20)
    with pytest.raises(vco_noise.NoiseError, match="gap"):
        vco_noise.fourier_fit(clustered, np.cos(clustered))


# combining sensitivity and noise

def test_white_noise_matches_the_ltv_closed_form():
    # Gamma = cos(phi) on q_max, so Gamma_rms^2 = 1/2, with stationary white current noise
    q_max, density, offset = 0.6e-12, 4e-22, 1e6
    phases = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    weighted = (np.cos(phases) / q_max) ** 2 * density
    expected = 0.5 * density / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)
    assert vco_noise.white_ssb(weighted, offset) == pytest.approx(expected, rel=1e-9)
    assert 10 * math.log10(expected) == pytest.approx(-111.5, abs=0.1)


def test_slow_noise_adds_coherently_over_the_cycle():
    # a source on for half the cycle gives a quarter of the power, not half
    amplitude = np.r_[np.ones(8), np.zeros(8)]
    full = vco_noise.baseband_ssb(np.ones(16), np.zeros(16), np.ones(16), 1e6)
    assert vco_noise.baseband_ssb(amplitude, np.zeros(16), amplitude, 1e6) == pytest.approx(0.25 * full, rel=1e-12)


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [1.0, -1.0]])
def test_combining_refuses_garbled_densities(values):
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.white_ssb(np.array(values), 1e6)
    values = np.array(values)
    for garbled in ((values, np.abs(values), np.abs(values)), (np.abs(values), values, np.abs(values)),
                    (np.abs(values), np.abs(values), values)):
        with pytest.raises(vco_noise.NoiseError):
            vco_noise.baseband_ssb(*garbled, 1e6)


# .noise results

def write_noise(path, rows, names=("onoise.m.xa.msky130_fd_pr__nfet_01v8", "onoise.m.xa.msky130_fd_pr__nfet_01v8.id",
                                   "onoise_r.xb.rbody", "onoise_rc")):
    header = " ".join(("frequency", "onoise_spectrum") + tuple(names))
    body = "\n".join(" ".join(str(value) for value in row) for row in rows)
    path.write_text(header + "\n" + body + "\n")
    return path


def test_contributions_keep_device_totals(tmp_path):
    a, b, c = 3e-12, 4e-12, 12e-12
    total = math.sqrt(a * a + b * b + c * c)
    path = write_noise(tmp_path / "good.dat", [(1e6, total, a, 0.9 * a, b, c), (2e6, total, a, 0.9 * a, b, c)])
    frequency, contributions = vco_noise.read_contributions(path)
    assert frequency == pytest.approx([1e6, 2e6])
    assert set(contributions) == {"xa", "xb.rbody", "rc"}
    assert contributions["rc"] == pytest.approx([c * c] * 2)


def test_contributions_refuse_garbled_files(tmp_path):
    with pytest.raises(vco_noise.NoiseError, match="add up"):
        row = (1e-11, 3e-12, 1e-12, 4e-12, 1e-12)
        vco_noise.read_contributions(write_noise(tmp_path / "short.dat", [(1e6, *row), (2e6, *row)]))
    with pytest.raises(wave.WaveformError):
        vco_noise.read_contributions(write_noise(tmp_path / "nan.dat", [(1e6, "nan", 1, 1, 1, 1), (2e6, 1, 1, 1, 1, 1)]))
    with pytest.raises(wave.WaveformError):
        vco_noise.read_contributions(tmp_path / "missing.dat")
    with pytest.raises(vco_noise.NoiseError, match="no per-source"):
        vco_noise.read_contributions(write_noise(tmp_path / "bare.dat", [(1e6, 1e-11), (2e6, 1e-11)], names=()))


def test_group_names():
    assert vco_noise.group_of("xvco.xpairp") == "pair"
    assert vco_noise.group_of("xvco.xtail") == "tail"
    assert vco_noise.group_of("xvco.xtailr.x0.rbody") == "tail bias"
    assert vco_noise.group_of("xtank.rhalfn") == "tank coil"
    # the redesigned tail gate filter and the bias cell's mirror
    for source in ("xvco.xtailr", "xvco.xtailr2", "xvco.xtailc0", "xvco.xtailc3", "xvco.xtailsw", "xbias.xmt1",
                   "xbias.xmtb", "ribias"):
        assert vco_noise.group_of(source) == "tail bias", source
    assert vco_noise.group_of("xvco.xtail.rd") == "tail"
    assert vco_noise.group_of("xvco.xbiasp0") == "bank"
    assert vco_noise.group_of("rbias") == "other"
    # the varactors' loss sources that the frozen decks add
    assert vco_noise.group_of("xvco.rloss_varp3") == "varactors"
    assert vco_noise.group_of("xvco.xvarrn2") == "varactors"


def test_the_pair_and_switches_are_cyclostationary():
    for source in ("xvco.xpairp", "xvco.xpairn", "xvco.xswitch0", "xvco.xswitch3"):
        assert vco_noise.is_cyclostationary(source), source
    for source in ("xvco.xtail", "xvco.xtailr", "xtank.rhalfp", "xvco.xvarrp1", "xvco.rloss_varp1", "xvco.xbiasp0",
                   "xdiv1.xm1", "ribias"):
        assert not vco_noise.is_cyclostationary(source), source


def estimate_with_groups(**groups):
    profile = {name: np.full_like(vco_noise.PROFILE, value) for name, value in groups.items()}
    return {"groups": profile, "total": sum(profile.values())}


def test_group_share_known_answer():
    estimate = estimate_with_groups(**{"tail bias": 1e-12, "pair": 3e-12})
    dbc, share = vco_noise.group_share(estimate, "tail bias")
    assert dbc == pytest.approx(-120.0, abs=1e-9)
    assert share == pytest.approx(25.0, rel=1e-9)
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.group_share(estimate_with_groups(pair=1e-12), "tail bias")


# the variant without the tail filter

NETLIST = """* cells
.subckt vco_core vdd vss outp outn cs tf vctrl vb_tail preset b0 b1 b2 b3
xtail tf tailg vss vss sky130_fd_pr__nfet_01v8 w=350 l=0.5 nf=350
xfilterc0 tf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xfilterc1 tf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
cwire116 tailg tf 30.639f
cwire123 tf vss 679.32f
cwire40 outn outp 25.1f
cwire99 cs vss 5.2f
.ends vco_core
.subckt other a b
xfilterc9 a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
cother tf b 1f
.ends other
.subckt bias vdd vss pll_en ibias vb_tail vbn
.ends bias
"""


def test_reference_core_drops_the_filter_and_the_wiring_of_tf(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    text = vco_noise.core_variant(source, tmp_path / "run", "no_filter").read_text()
    assert "xfilterc0" not in text and "xfilterc1" not in text
    assert "cwire116" not in text and "cwire123" not in text
    assert "xfilterc9" in text and "xtail tf" in text and "cother tf b" in text
    assert "cwire40 outn outp" in text and "cwire99 cs vss" in text


def test_capacitor_tail_keeps_the_wiring_of_tf(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    text = vco_noise.core_variant(source, tmp_path / "run", "capacitor_tail").read_text()
    assert "xfilterc0" not in text and "xfilterc1" not in text
    assert "cwire116 tailg tf" in text and "cwire123 tf vss" in text
    assert vco_noise.core_variant(source, tmp_path / "run", "filter") == source


def test_core_variants_need_a_filter_and_a_known_name(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST.replace("xfilterc", "xother"))
    for variant in ("no_filter", "capacitor_tail"):
        with pytest.raises(vco_noise.NoiseError):
            vco_noise.core_variant(source, tmp_path / "run", variant)
    source.write_text(NETLIST)
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.core_variant(source, tmp_path / "run", "unfiltered")


def header(folder):
    path = folder / "header.spice"
    path.write_text("* models\n")
    return str(path)


# decks

def test_kicks_carry_their_charge_with_sign(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    kicks = {"outp": [20e-9, 23e-9], "cs": [26e-9]}
    text = vco_noise.kick_deck(header(tmp_path), netlist, 3, 0.8, 1.8, "kick", kicks, -1, 30e-9, "filter", tmp_path)
    for node, times in kicks.items():
        line = next(line for line in text.splitlines() if line.startswith(f"ikick_{node} 0 {node} pwl("))
        values = [float(word) for word in line[line.index("(") + 1:line.index(")")].split()]
        t, i = np.array(values[0::2]), np.array(values[1::2])
        assert np.trapezoid(i, t) == pytest.approx(-vco_noise.KICK_CHARGE[node] * len(times), rel=1e-6)
    assert "option numdgt=15\nwrdata kick.dat v(outp) v(outn) v(cs) v(tf)" in text


def test_frozen_deck_sums_weighted_currents_in_series(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    voltages = {"outp": 1.9, "outn": 1.5, "cs": 0.6, "tf": 0.55}
    weights = {"white": (1, (0.5, -0.25, 0.125)), "slow": (0, (0.01, 0.01, -0.02))}
    text = vco_noise.frozen_deck(header(tmp_path), netlist, 3, 0.8, 1.8, "frozen", voltages, weights, 4e9, "filter",
                                 tmp_path)
    assert "vholdc cs 0 0.600000" in text and "vholdt tfhold 0 0.550000" in text
    assert "hwhite0 white0 0 vholdp 5.000000e-01" in text
    assert "hwhite1 white1 white0 vholdn -2.500000e-01" in text
    assert "hwhite2 white white1 vholdc 1.250000e-01" in text
    assert "hslow2 slow slow1 vholdc -2.000000e-02" in text
    assert ".ic " not in text and "vcontrol vctrl 0 dc 0.800000 ac 1" in text
    assert "noise v(white) vcontrol lin 2 4.000000e+09 4.004000e+09 1\nsetplot noise1\nwrdata frozen_white.dat all" in text
    assert "noise v(slow) vcontrol dec 2 1e3 1e8 1\nsetplot noise3\nwrdata frozen_slow.dat all" in text
    for variant in ("no_filter", "capacitor_tail"):
        bare = vco_noise.frozen_deck(header(tmp_path), netlist, 3, 0.8, 1.8, "bare", voltages, weights, 4e9, variant,
                                     tmp_path)
        assert "vtail cs tf 0" in bare and "filter_coil" not in bare.split(".include")[-1] and "vholdt" not in bare
        assert f"netlist_{variant}.spice" in bare


@pytest.mark.parametrize("error", [0.0, 0.001, -0.001])
def test_kicks_cover_the_cycle_when_the_frequency_is_off(error):
    plan, stop = vco_noise._kick_plan(4e9)
    actual = 4e9 * (1 + error)
    for times in plan.values():
        phases = 2 * np.pi * ((np.array(times) - 12e-9) * actual % 1)
        ordered = np.sort(phases)
        assert np.max(np.diff(np.append(ordered, ordered[0] + 2 * np.pi))) < np.pi / vco_noise.HARMONICS
    assert max(max(times) for times in plan.values()) + (vco_noise.SPACING - 1) / 4e9 < stop
    # the deck prints the stop time with six digits, and the run must reach it
    assert float(f"{stop:g}") == pytest.approx(stop, rel=1e-12)


# static-current runs and pushing

def test_pushing_known_answer():
    # 2 MHz apart for +-100 uA is 10 GHz/A, so 10 MHz/mA
    sensitivity = vco_noise.static_sensitivity(4.001e9, 3.999e9, 100e-6)
    assert sensitivity == pytest.approx(2 * np.pi * 1e10, rel=1e-9)
    assert vco_noise.pushing_mhz_per_ma(sensitivity) == pytest.approx(10.0, rel=1e-6)
    assert vco_noise.pushing_mhz_per_ma(vco_noise.static_sensitivity(3.999e9, 4.001e9)) == pytest.approx(-10.0, rel=1e-6)


@pytest.mark.parametrize("plus, minus, current", [(np.nan, 4e9, 1e-4), (4e9, 0.0, 1e-4), (4e9, 4e9, 0.0),
                                                  (4e9, 4e9, np.inf)])
def test_pushing_refuses_garbled_runs(plus, minus, current):
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.static_sensitivity(plus, minus, current)
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.pushing_mhz_per_ma(np.nan)


def static_run(stop, settled=4.0e9, drifting=4.1e9, change=18e-9):
    """A tank that runs at drifting until change, then at settled, as outp and outn."""
    t = np.linspace(0, stop, round(stop / 1e-12) + 1)
    phase = 2 * np.pi * np.where(t < change, drifting * t, drifting * change + settled * (t - change))
    return {"time": t, "v(outp)": 1.8 + 0.4 * np.sin(phase), "v(outn)": 1.8 - 0.4 * np.sin(phase)}


def test_static_runs_are_read_after_they_settle():
    stop = vco_noise.STATIC_SETTLE + vco_noise.vco.WINDOW
    assert vco_noise.STATIC_SETTLE >= 20e-9
    assert vco_noise.settled_frequency(static_run(stop)) == pytest.approx(4.0e9, rel=1e-4)
    # a reading that began before 20 ns would take in some of the 4.1 GHz
    assert vco_noise.settled_frequency(static_run(stop, change=19.5e-9)) == pytest.approx(4.0e9, rel=1e-4)
    with pytest.raises(wave.WaveformError):
        vco_noise.settled_frequency(static_run(stop - 1e-9))


def test_static_deck_runs_past_the_settling_time(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    text = vco_noise.static_deck(header(tmp_path), netlist, 3, 0.8, 1.8, "static", "cs", -1e-4, "no_filter", tmp_path)
    assert "\nistatic 0 cs dc -0.0001\n.ic " in text
    stop = float(next(line.split()[2] for line in text.splitlines() if line.startswith("tran ")))
    assert stop == pytest.approx(vco_noise.STATIC_SETTLE + vco_noise.vco.WINDOW)
    assert "vtail cs tf 0" in text


# frozen outputs and their combination

F0 = 4e9
SWEEP = np.logspace(3, 8, 11)


def series(outp=(), cs=()):
    """Fourier series of outp and cs from {index: value} pairs of [a0, a1, b1, a2, b2, ...]."""
    result = {"outp": np.zeros(2 * vco_noise.HARMONICS + 1), "cs": np.zeros(2 * vco_noise.HARMONICS + 1)}
    for node, terms in (("outp", outp), ("cs", cs)):
        for index, value in terms:
            result[node][index] = value
    return result


def frozen_runs(sensitivity, transfer, density, modulation=lambda phase: 1.0):
    """What the frozen .noise runs give for one source, "xsource", of the given transfer to (outp, outn, cs).

    density(f) is the source's density and modulation(phase) its amplitude over the cycle.
    """
    runs = []
    for index in range(vco_noise.PHASES):
        phase = 2 * np.pi * index / vco_noise.PHASES
        weights = vco_noise.frozen_weights(sensitivity, phase)
        run = {}
        for output, (multiple, gains) in weights.items():
            frequency = np.array([multiple * F0, 1.001 * multiple * F0]) if multiple else SWEEP
            gain = sum(g * h for g, h in zip(gains, transfer))
            run[output] = {"xsource": gain ** 2 * modulation(phase) ** 2 * density(frequency)}
        runs.append(run)
    return runs, {output: multiple for output, (multiple, _) in weights.items()}


def test_frozen_outputs_carry_one_harmonic_each():
    weights = vco_noise.frozen_weights(series(outp=[(1, 3e12)], cs=[(0, 1e11), (4, -2e12)]), 0.3)
    q = vco_noise.Q_REF
    assert weights["harmonic1"] == (1, pytest.approx((3 * math.cos(0.3), -3 * math.cos(0.3), 0.0)))
    assert weights["harmonic2"] == (2, pytest.approx((0.0, 0.0, -2 * math.sin(0.6))))
    assert weights["dc"] == (0, pytest.approx((0.0, 0.0, 1e11 * q)))
    assert weights["varying"][1] == pytest.approx((3 * math.cos(0.3), -3 * math.cos(0.3), -2 * math.sin(0.6)))
    assert weights["whole"][1] == pytest.approx((3 * math.cos(0.3), -3 * math.cos(0.3), 0.1 - 2 * math.sin(0.6)))
    assert weights["isf"] == (1, weights["whole"][1])
    assert sorted(weights) == sorted([f"harmonic{m}" for m in range(1, 6)] + ["dc", "varying", "whole", "isf"])
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.frozen_weights({"outp": np.zeros(11), "cs": np.zeros(9)}, 0.0)


def test_frozen_deck_reads_each_harmonic_at_its_multiple(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    voltages = {"outp": 1.9, "outn": 1.5, "cs": 0.6, "tf": 0.55}
    weights = vco_noise.frozen_weights(series(cs=[(3, 1e12)]), 0.0)
    text = vco_noise.frozen_deck(header(tmp_path), netlist, 3, 0.8, 1.8, "frozen", voltages, weights, F0, "filter",
                                 tmp_path)
    assert "noise v(harmonic1) vcontrol lin 2 4.000000e+09 4.004000e+09 1\nsetplot noise1\n" in text
    assert "noise v(harmonic2) vcontrol lin 2 8.000000e+09 8.008000e+09 1\nsetplot noise3\n" in text
    assert "noise v(harmonic5) vcontrol lin 2 2.000000e+10 2.002000e+10 1\nsetplot noise9\n" in text
    assert "noise v(whole) vcontrol dec 2 1e3 1e8 1\nsetplot noise15\nwrdata frozen_whole.dat all" in text
    assert "noise v(isf) vcontrol lin 2 4.000000e+09 4.004000e+09 1\nsetplot noise17\nwrdata frozen_isf.dat all" in text
    assert "hharmonic22 harmonic2 harmonic21 vholdc 1.000000e+00" in text


def test_white_noise_at_the_second_harmonic_is_read_there():
    # cs's sensitivity at 2 f0 alone, and a source 12 dB quieter at 8 GHz than at 4 GHz, as a tail
    # device's noise is after the filter network
    a2, b2 = 2e12, -1e12
    quiet = 4e-22 / 16

    def density(frequency):
        return np.where(frequency < 1.5 * F0, 4e-22, quiet)

    runs, multiples = frozen_runs(series(cs=[(3, a2), (4, b2)]), (0.0, 0.0, 1.0), density)
    white, slow = vco_noise.combine(runs, multiples, SWEEP)["xsource"]
    expected = 0.5 * (a2 ** 2 + b2 ** 2) * quiet / (2 * (2 * np.pi * 1e6) ** 2)
    assert vco_noise.at_offset(white) == pytest.approx(expected, rel=1e-9)
    # no dc term and a stationary source, so nothing reaches the slow part
    assert vco_noise.at_offset(slow) < 1e-30 * expected


def test_tank_harmonics_are_read_at_their_own_multiples():
    # a tank coil's resistor reaches outp through its coil, so its transfer halves from f0 to 2 f0
    def density(frequency):
        return 1e-22 * (F0 / frequency) ** 2

    runs, multiples = frozen_runs(series(outp=[(1, 3e12), (3, 1e12)]), (1.0, 0.0, 0.0), density)
    white, _ = vco_noise.combine(runs, multiples, SWEEP)["xsource"]
    expected = 0.5 * (9e24 * 1e-22 + 1e24 * 0.25e-22) / (2 * (2 * np.pi * 1e6) ** 2)
    assert vco_noise.at_offset(white) == pytest.approx(expected, rel=1e-9)


def test_flicker_upconversion_takes_the_varying_sensitivity_with_its_sign():
    # a pair device: its noise leaves outp and enters cs, and it is on for half the cycle
    sensitivity = series(outp=[(0, 0.2e12), (1, -2e12)], cs=[(0, 1e12), (3, 4e12)])
    transfer = (-1.0, 0.0, 1.0)

    def density(frequency):
        return 1e-20 * 1e6 / frequency

    def modulation(phase):
        return max(0.0, math.cos(phase))

    phases = 2 * np.pi * np.arange(vco_noise.PHASES) / vco_noise.PHASES
    outp = vco_noise.fourier_eval(sensitivity["outp"], phases)
    cs = vco_noise.fourier_eval(sensitivity["cs"], phases)
    alpha = np.maximum(0.0, np.cos(phases))
    effective = np.mean(alpha * (-outp + cs))
    expected = effective ** 2 * 1e-20 / (2 * (2 * np.pi * 1e6) ** 2)

    runs, multiples = frozen_runs(sensitivity, transfer, density, modulation)
    _, slow = vco_noise.combine(runs, multiples, SWEEP)["xsource"]
    assert vco_noise.at_offset(slow) == pytest.approx(expected, rel=1e-6)
    # the dc term alone, or the varying part with its sign swapped, is far off
    dc_only = (np.mean(alpha) * (1e12 - 0.2e12)) ** 2 * 1e-20 / (2 * (2 * np.pi * 1e6) ** 2)
    swapped = (2 * np.mean(alpha) * 0.8e12 - effective) ** 2 * 1e-20 / (2 * (2 * np.pi * 1e6) ** 2)
    assert expected > 4 * dc_only and expected > 2 * swapped
    # and slow noise falls as 1/f^3 in L
    assert slow[0] / slow[20] == pytest.approx(1e6, rel=1e-6)


def test_coherent_amplitude_known_answer():
    # dc part 1 at every phase, varying part +2 and -0.5: whole magnitudes 3 and 0.5
    dc, varying, whole = np.ones(2), np.array([2.0, 0.5]), np.array([3.0, 0.5])
    assert vco_noise.coherent_amplitude(dc, varying, whole) == pytest.approx(0.5 * (3.0 + 0.5))
    # a source with no dc part has no sign to go by, and counts for nothing
    assert vco_noise.coherent_amplitude(np.zeros(2), varying, varying) == pytest.approx(0.0)
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.coherent_amplitude(dc, varying[:1], whole)


def test_combine_refuses_missing_sources_and_outputs():
    runs, multiples = frozen_runs(series(cs=[(0, 1e12), (1, 1e12)]), (0.0, 0.0, 1.0), lambda f: 1e-22 + 0 * f)
    assert set(vco_noise.combine(runs, multiples, SWEEP)) == {"xsource"}
    broken = [dict(run) for run in runs]
    broken[5]["harmonic2"] = {"xother": broken[5]["harmonic2"]["xsource"]}
    with pytest.raises(vco_noise.NoiseError, match="missing"):
        vco_noise.combine(broken, multiples, SWEEP)
    dropped = [dict(run) for run in runs]
    del dropped[3]["whole"]
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.combine(dropped, multiples, SWEEP)
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.combine(runs, {name: multiple for name, multiple in multiples.items() if name != "dc"}, SWEEP)
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.combine(runs, multiples, SWEEP[:-1])
    with pytest.raises(vco_noise.NoiseError):
        vco_noise.combine([], multiples, SWEEP)
    with pytest.raises(vco_noise.NoiseError, match="isf"):
        vco_noise.combine(runs, {name: multiple for name, multiple in multiples.items() if name != "isf"}, SWEEP)


# cyclostationary sources

# width of a source on around phi = pi, where cos(phi) + cos(2 phi) cancels, for 7.2 dB between
# the bands added in power and the whole sensitivity
WIDTH = 3.16


def cancelling_source():
    """The ISF's f0 and 2f0 terms on cs, and a white source on cs only where they cancel, scaled for -117.4 dBc/Hz."""
    sensitivity = series(cs=[(1, 1e12), (3, 1e12)])

    def modulation(phase):
        return math.exp(0.5 * WIDTH * (math.cos(phase - math.pi) - 1))

    grid = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    power = np.exp(WIDTH * (np.cos(grid - np.pi) - 1))
    bands = np.mean(((1e12 * np.cos(grid)) ** 2 + (1e12 * np.cos(2 * grid)) ** 2) * power)
    whole = np.mean((1e12 * (np.cos(grid) + np.cos(2 * grid))) ** 2 * power)
    scale = 2 * (2 * np.pi * 1e6) ** 2
    density = 10 ** (-11.74) * scale / bands
    return sensitivity, modulation, density, 10 * math.log10(whole * density / scale)


def test_cancelling_source_known_answer():
    sensitivity, modulation, density, true_dbc = cancelling_source()
    assert true_dbc == pytest.approx(-124.6, abs=0.05)
    runs, multiples = frozen_runs(sensitivity, (0.0, 0.0, 1.0), lambda f: density + 0 * f, modulation)
    for marked, expected in ((True, true_dbc), (False, -117.4)):
        white, slow = vco_noise.combine(runs, multiples, SWEEP, cyclostationary=lambda source: marked)["xsource"]
        assert vco_noise.dbc(vco_noise.at_offset(white + slow)) == pytest.approx(expected, abs=0.1), marked
    # by name, the pair is read by its whole sensitivity and a tail device band by band
    for name, expected in (("xvco.xpairp", true_dbc), ("xvco.xtail", -117.4)):
        renamed = [{output: {name: values["xsource"]} for output, values in run.items()} for run in runs]
        white, slow = vco_noise.combine(renamed, multiples, SWEEP)[name]
        assert vco_noise.dbc(vco_noise.at_offset(white + slow)) == pytest.approx(expected, abs=0.1), name


def test_a_cyclostationary_white_floor_is_counted_once():
    # white noise with a 1 MHz flicker corner on the pair, whose sensitivity has a dc term
    sensitivity = series(outp=[(0, 0.2e12), (1, -2e12)], cs=[(0, 1e12), (3, 4e12)])
    transfer = (-1.0, 0.0, 1.0)
    white_density, corner = 1e-22, 1e6

    def modulation(phase):
        return 0.5 + 0.5 * math.cos(phase)

    phases = 2 * np.pi * np.arange(vco_noise.PHASES) / vco_noise.PHASES
    whole = -vco_noise.fourier_eval(sensitivity["outp"], phases) + vco_noise.fourier_eval(sensitivity["cs"], phases)
    alpha = 0.5 + 0.5 * np.cos(phases)
    scale = 2 * (2 * np.pi * 1e6) ** 2
    expected_white = np.mean((whole * alpha) ** 2) * white_density / scale
    # flicker at 1 MHz less the little that is left of it at the top of the sweep
    expected_slow = np.mean(whole * alpha) ** 2 * white_density * corner * (1 / 1e6 - 1 / SWEEP[-1]) / scale

    runs, multiples = frozen_runs(sensitivity, transfer, lambda f: white_density * (1 + corner / f), modulation)
    white, slow = vco_noise.combine(runs, multiples, SWEEP, cyclostationary=lambda source: True)["xsource"]
    assert vco_noise.at_offset(white) == pytest.approx(expected_white, rel=1e-9)
    assert vco_noise.at_offset(slow) == pytest.approx(expected_slow, rel=1e-6)
    # read as stationary, the floor's baseband share stays in the slow part
    _, stationary = vco_noise.combine(runs, multiples, SWEEP, cyclostationary=lambda source: False)["xsource"]
    assert vco_noise.at_offset(stationary) > 1.9 * expected_slow


def test_above_floor_known_answer():
    density = np.array([[5.0, 3.0, 2.0], [1.0, 2.0, 1.5]])
    assert vco_noise.above_floor(density) == pytest.approx(np.array([[3.0, 1.0, 0.0], [0.0, 0.5, 0.0]]))


# the varactors' loss noise

VARACTOR_CORE = """* a core with one varactor, a plain capacitor standing in for the kit's
.subckt sky130_fd_pr__cap_var_lvt c0 c1 b w=1 l=1
cg c0 c1 100f
.ends
.subckt vco_core vdd vss outp outn cs tf vctrl vb_tail preset b0 b1 b2 b3
xvarp1 outp vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 m=13
.ends vco_core
"""


def test_varactor_loss_gives_four_kt_g(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(VARACTOR_CORE)
    conductance = 1e-3
    lossy = vco_noise.with_varactor_loss(source, tmp_path / "run", {"xvarp1": conductance})
    text = lossy.read_text()
    assert "rloss_varp1 loss_varp1 vss 1.000000e+03\nvloss_varp1 loss_varp1 vss 0\nfloss_varp1 outp vctrl vloss_varp1 1" in text
    # the held tank node takes the whole injected current
    deck = f"""* varactor loss
.include {lossy}
xvco 0 0 outp 0 0 0 vctrl 0 0 0 0 0 0 vco_core
vhold outp 0 0
vcontrol vctrl 0 dc 0 ac 1
hout out 0 vhold 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v(out) vcontrol lin 2 4e9 4.004e9 1
setplot noise1
wrdata loss.dat all
quit
.endc
.end
"""
    vco_noise.spice.run(deck, tmp_path, "loss")
    _, contributions = vco_noise.read_contributions(tmp_path / "loss.dat")
    assert set(contributions) == {"xvco.rloss_varp1"}
    assert vco_noise.group_of("xvco.rloss_varp1") == "varactors"
    boltzmann, kelvin = 1.380649e-23, 300.15
    assert contributions["xvco.rloss_varp1"][0] == pytest.approx(4 * boltzmann * kelvin * conductance, rel=1e-3)


def test_varactor_loss_refuses_garbled_conductances(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(VARACTOR_CORE.replace(".ends vco_core", "xvarrp1 outp vss vss sky130_fd_pr__res_high_po_0p35 l=21.5\n"
                                                                ".ends vco_core"))
    for bad in ({"xvarp1": 0.0}, {"xvarp1": float("nan")}, {"xvarp1": -1e-4}, {"xvarp9": 1e-4}, {"xvarrp1": 1e-4}):
        with pytest.raises(vco_noise.NoiseError):
            vco_noise.with_varactor_loss(source, tmp_path / "run", bad)


def test_only_the_frozen_decks_carry_the_varactor_loss(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("cwire99 cs vss 5.2f\n", "cwire99 cs vss 5.2f\n"
                                       "xvarp1 outp vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 m=13\n"))
    voltages = {"outp": 1.9, "outn": 1.5, "cs": 0.6, "tf": 0.55}
    weights = vco_noise.frozen_weights(series(cs=[(3, 1e12)]), 0.0)
    losses = {"xvarp1": 2e-4}
    for variant in vco_noise.VARIANTS:
        folder = tmp_path / variant
        frozen = vco_noise.frozen_deck(header(tmp_path), netlist, 3, 0.8, 1.8, "frozen", voltages, weights, 4e9,
                                       variant, folder, losses)
        stem = "cells" if variant == "filter" else f"netlist_{variant}"
        assert f".include {folder / (stem + '_varactor_loss.spice')}\n" in frozen
        assert "rloss_varp1" in (folder / f"{stem}_varactor_loss.spice").read_text()
        kicked = vco_noise.kick_deck(header(tmp_path), netlist, 3, 0.8, 1.8, "kick", {"outp": [20e-9]}, 1, 30e-9,
                                     variant, folder)
        static = vco_noise.static_deck(header(tmp_path), netlist, 3, 0.8, 1.8, "static", "cs", 1e-4, variant, folder)
        for text in (kicked, static):
            assert "varactor_loss" not in text


# the bias network's term

def flat(value):
    return np.full_like(vco_noise.PROFILE, value)


def test_the_network_adds_as_a_group_of_its_own():
    parts = {"xvco.xpairp": (flat(1e-12), flat(1e-14)), "xtank.rhalfp": (flat(2e-12), flat(0.0))}
    groups, white, slow, total = vco_noise.totals(parts, {"total": flat(4e-12)})
    assert set(groups) == {"pair", "tank coil", "network"}
    assert white == pytest.approx(flat(3e-12)) and slow == pytest.approx(flat(1e-14))
    assert total == pytest.approx(flat(7.01e-12))
    for garbled in ({}, {"total": np.ones(3)}):
        with pytest.raises(vco_noise.NoiseError):
            vco_noise.totals(parts, garbled)


def fake_estimate(white, slow, network, pair=0.5):
    groups = {"pair": flat(pair * white), "tank coil": flat((1 - pair) * white + slow), "tail bias": flat(1e-24),
              "varactors": flat(1e-24), "bank": flat(1e-24), "loads": flat(1e-24), "network": network["total"]}
    return {"pn_1mhz_dbc": 10 * math.log10(white + slow + network["total"][0]),
            "pn_1mhz_no_network_dbc": 10 * math.log10(white + slow), "frequency": vco_noise.PROFILE.copy(),
            "groups": groups, "total": sum(groups.values()), "white": flat(white), "slow": flat(slow),
            "network": network, "carrier_hz": 4e9, "sensitivity_rad_per_pc": {"outp": 0.36, "cs": 0.26},
            "series": {"outp": [0.0], "cs": [2 * math.pi * 1e9 * 0.3]}, "cpu_s": 10.0}


def test_both_decks_get_the_one_network_term(tmp_path, monkeypatch):
    network = {"total": flat(3e-12), "sensitivities": {"varp1": -4.9e6, "varb1": -9.8e6}, "varactor_sum": -186e6,
               "control": 185e6, "control_from": "kvco", "sum_error": -1 / 185, "supply_static": -142.7e6, "supply_network_low": -127.5e6,
               "supply_network_unity": 9.9e6, "sources": {"xvco.xvarrp3": flat(1e-12)}, "cpu_s": 200.0,
               "taps": {"varb1": (-9.8e6, -9.8e6)}}
    given = {}

    def fake_phase_noise(header, netlist, band, vctrl, vdd, folder, variant="filter", tag="vco", network=None):
        given[variant] = network
        return fake_estimate(1e-12, 1e-24, network) if variant == "filter" else fake_estimate(1e-12, 1e-12, network)

    asked = {}

    def fake_network(*args, **others):
        asked.update(others)
        return network

    monkeypatch.setattr(vco_noise.bias_nodes, "network", fake_network)
    monkeypatch.setattr(vco_noise, "phase_noise", fake_phase_noise)
    monkeypatch.setattr(vco_noise.tank, "tank_loss", lambda *args: {"figures": {"tank_q": 8.1}, "cpu_s": 1.0})
    figures = vco_noise.vco_figures("header", "netlist", 6, 0.89, 1.8, tmp_path, "typ", kvco=185e6)
    assert asked == {"full": True, "kvco": 185e6}
    assert given["filter"] is network and given["no_filter"] is network
    assert figures["varactor_sum_mhz_per_v"] == pytest.approx(-186.0) and "vctrl_static_mhz_per_v" not in figures
    assert figures["pn_1mhz_dbc"] == pytest.approx(10 * math.log10(4e-12))
    assert figures["pn_1mhz_no_network_dbc"] == pytest.approx(-120.0)
    assert figures["pn_1mhz_network_dbc"] == pytest.approx(10 * math.log10(3e-12))
    assert figures["network_share_pct"] == pytest.approx(75.0)
    assert figures["pair_share_pct"] == pytest.approx(12.5)
    assert figures["tank_share_pct"] == pytest.approx(12.5)
    # 5e-12 against 4e-12 with the network, 2e-12 against 1e-12 without it
    assert figures["tail_filter_gain_db"] == pytest.approx(10 * math.log10(5 / 4))
    assert figures["tail_filter_gain_no_network_db"] == pytest.approx(10 * math.log10(2))
    assert figures["sensitivity_varp1_mhz_per_v"] == pytest.approx(-4.9)
    assert figures["supply_pushing_static_mhz_per_v"] == pytest.approx(-142.7)
    assert figures["supply_pushing_network_unity_mhz_per_v"] == pytest.approx(9.9)
    assert figures["tank_q"] == 8.1 and figures["cpu_s"] == pytest.approx(221.0)
    assert (tmp_path / "network_sources.csv").read_text().startswith("source,pn_1mhz_dbc\nxvco.xvarrp3,-120.00\n")
