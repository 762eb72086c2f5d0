import math

import numpy as np
import pytest

from kuslo import model, noise, wave

CARRIER = 4e9


def slope(frequency, at_1mhz_dbc=-100.0, per_decade_db=-20.0):
    return 10 ** (at_1mhz_dbc / 10) * (frequency / 1e6) ** (per_decade_db / 10)


# band integration

def test_jitter_of_20db_slope_matches_closed_form():
    frequency = np.logspace(3, 8, 11)
    # L = 1e-10 (1 MHz / f)^2 integrates to 1e2 (1/f1 - 1/f2)
    area = 1e2 * (1 / 10e3 - 1 / 62.5e6)
    expected = math.sqrt(2 * area) / (2 * math.pi * CARRIER)
    assert noise.jitter_seconds(frequency, slope(frequency), CARRIER) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(5.627e-12, rel=1e-3)


def test_jitter_of_10db_slope_matches_closed_form():
    frequency = np.logspace(3, 8, 6)
    area = 1e-4 * math.log(62.5e6 / 10e3)
    expected = math.sqrt(2 * area) / (2 * math.pi * CARRIER)
    result = noise.jitter_seconds(frequency, slope(frequency, per_decade_db=-10), CARRIER)
    assert result == pytest.approx(expected, rel=1e-9)


def test_band_edges_and_sideband_are_held():
    frequency = np.logspace(3, 8, 51)
    ssb = slope(frequency)
    full = noise.integrate_band(frequency, ssb)
    upper = noise.integrate_band(frequency, ssb, (100e3, 62.5e6))
    assert upper == pytest.approx(1e2 * (1 / 100e3 - 1 / 62.5e6), rel=1e-9)
    assert full == pytest.approx(1e2 * (1 / 10e3 - 1 / 62.5e6), rel=1e-9)
    # a double-sideband density read as single-sideband would show as sqrt(2) more jitter
    assert noise.jitter_seconds(frequency, 2 * ssb, CARRIER) == pytest.approx(
        math.sqrt(2) * noise.jitter_seconds(frequency, ssb, CARRIER), rel=1e-9)


def test_flat_spectrum_integrates_over_the_band_width():
    frequency = np.array([1e3, 1e8])
    assert noise.integrate_band(frequency, np.full(2, 1e-15)) == pytest.approx(1e-15 * (62.5e6 - 10e3), rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    (np.logspace(4.5, 8, 10), np.full(10, 1e-12)),         # starts above 10 kHz
    (np.logspace(3, 7, 10), np.full(10, 1e-12)),           # stops below 62.5 MHz
    (np.logspace(3, 8, 10), np.r_[np.full(9, 1e-12), np.nan]),
    (np.logspace(3, 8, 10), np.r_[np.full(9, 1e-12), 0.0]),
    (np.logspace(8, 3, 10), np.full(10, 1e-12)),           # falling frequencies
    (np.array([]), np.array([])),
])
def test_band_integration_refuses_bad_spectra(frequency, density):
    with pytest.raises(noise.NoiseError):
        noise.integrate_band(frequency, density)


# impulse sensitivity

def kicked_runs(steps, f0=4e9, spacing=12, points_per_cycle=200):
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
    found, phases = noise.phase_shifts(t, plus, minus, kicks, period, settle=6 * period)
    assert found == pytest.approx(steps, abs=2e-5)
    assert phases == pytest.approx(2 * np.pi * np.linspace(0.05, 0.95, 5), abs=1e-3)


def test_swapped_runs_give_the_opposite_sign():
    steps = np.array([1e-3, 2e-3, -3e-3])
    t, plus, minus, kicks, period = kicked_runs(steps)
    found, _ = noise.phase_shifts(t, minus, plus, kicks, period, settle=6 * period)
    assert found == pytest.approx(-steps, abs=2e-5)


def test_phase_shifts_refuse_garbled_runs():
    t, plus, minus, kicks, period = kicked_runs(np.array([1e-3, 2e-3]))
    broken = plus.copy()
    broken[1000] = np.nan
    with pytest.raises(wave.WaveformError):
        noise.phase_shifts(t, broken, minus, kicks, period, settle=6 * period)
    with pytest.raises(wave.WaveformError):
        noise.phase_shifts(t[:-3000], plus[:-3000], minus[:-3000], kicks, period, settle=6 * period)
    with pytest.raises(wave.WaveformError):
        noise.phase_shifts(t, plus, np.zeros_like(minus), kicks, period, settle=6 * period)
    with pytest.raises(wave.WaveformError):
        noise.phase_shifts(t, plus, minus, [], period, settle=6 * period)


def test_fourier_fit_recovers_a_known_series():
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False) + 0.1
    values = 0.2 + 3 * np.cos(phases) - 0.5 * np.sin(2 * phases)
    coefficients = noise.fourier_fit(phases, values)
    assert coefficients[:5] == pytest.approx([0.2, 3, 0, 0, -0.5], abs=1e-9)
    assert noise.fourier_eval(coefficients, [0.0, np.pi]) == pytest.approx([3.2, -2.8], abs=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(phases[:5], values[:5])
    # kicks that all land in one part of the cycle cannot give the series
    clustered = np.linspace(0, np.pi, 20)
    with pytest.raises(noise.NoiseError, match="gap"):
        noise.fourier_fit(clustered, np.cos(clustered))


# combining sensitivity and noise

def test_white_noise_matches_the_ltv_closed_form():
    # Gamma = cos(phi) on q_max, so Gamma_rms^2 = 1/2, with stationary white current noise
    q_max, density, offset = 0.6e-12, 4e-22, 1e6
    phases = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    weighted = (np.cos(phases) / q_max) ** 2 * density
    expected = 0.5 * density / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)
    assert noise.white_ssb(weighted, offset) == pytest.approx(expected, rel=1e-9)
    assert 10 * math.log10(expected) == pytest.approx(-111.5, abs=0.1)


def test_slow_noise_adds_coherently_over_the_cycle():
    # a source on for half the cycle gives a quarter of the power, not half
    amplitude = np.r_[np.ones(8), np.zeros(8)]
    full = noise.baseband_ssb(np.ones(16), 1e6)
    assert noise.baseband_ssb(amplitude, 1e6) == pytest.approx(0.25 * full, rel=1e-12)


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [1.0, -1.0]])
def test_combining_refuses_garbled_densities(values):
    with pytest.raises(noise.NoiseError):
        noise.white_ssb(np.array(values), 1e6)
    with pytest.raises(noise.NoiseError):
        noise.baseband_ssb(np.array(values), 1e6)


def test_slewing_edge_known_answer():
    # 2e-24 A^2/Hz for 0.9 V / 1e10 V/s = 90 ps, on 10 fF
    assert noise.slewing_edge(2e-24, 10e-15, 1e10, 1.8) == pytest.approx(math.sqrt(0.5 * 2e-24 * 90e-12) / 1e-4)
    with pytest.raises(noise.NoiseError):
        noise.slewing_edge(2e-24, 0.0, 1e10, 1.8)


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
    frequency, contributions = noise.read_contributions(path)
    assert frequency == pytest.approx([1e6, 2e6])
    assert set(contributions) == {"xa", "xb.rbody", "rc"}
    assert contributions["rc"] == pytest.approx([c * c] * 2)


def test_contributions_refuse_garbled_files(tmp_path):
    with pytest.raises(noise.NoiseError, match="add up"):
        row = (1e-11, 3e-12, 1e-12, 4e-12, 1e-12)
        noise.read_contributions(write_noise(tmp_path / "short.dat", [(1e6, *row), (2e6, *row)]))
    with pytest.raises(wave.WaveformError):
        noise.read_contributions(write_noise(tmp_path / "nan.dat", [(1e6, "nan", 1, 1, 1, 1), (2e6, 1, 1, 1, 1, 1)]))
    with pytest.raises(wave.WaveformError):
        noise.read_contributions(tmp_path / "missing.dat")
    with pytest.raises(noise.NoiseError, match="no per-source"):
        noise.read_contributions(write_noise(tmp_path / "bare.dat", [(1e6, 1e-11), (2e6, 1e-11)], names=()))


def test_group_names():
    assert noise.group_of("xvco.xpairp") == "pair"
    assert noise.group_of("xvco.xtail") == "tail"
    assert noise.group_of("xvco.xtailr.x0.rbody") == "tail bias"
    assert noise.group_of("xtank.rhalfn") == "tank coil"


# the variant without the tail filter

NETLIST = """* cells
.subckt vco_core vdd vss outp outn cs tf vctrl vb_tail b0 b1 b2 b3
xtail tf tailg vss vss sky130_fd_pr__nfet_01v8 w=350 l=0.5 nf=350
xfilterc0 tf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xfilterc1 tf vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends vco_core
.subckt other a b
xfilterc9 a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends other
"""


def test_unfiltered_netlist_drops_only_the_core_filter(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    text = noise.unfiltered_netlist(source, tmp_path / "run").read_text()
    assert "xfilterc0" not in text and "xfilterc1" not in text
    assert "xfilterc9" in text and "xtail tf" in text


def test_unfiltered_netlist_needs_a_filter(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST.replace("xfilterc", "xother"))
    with pytest.raises(noise.NoiseError):
        noise.unfiltered_netlist(source, tmp_path / "run")


# loop paths

def loop():
    return model.LoopParameters(icp_up=300e-6, icp_dn=300e-6, r=9.4e3, c1=24e-12, c2=1.6e-12, kvco=190e6)


def test_loop_sources_follow_their_transfer_functions():
    p = loop()
    flat = np.ones_like(noise.PROFILE)
    sources = noise.loop_sources(p, 1e-12 * flat, 1e-24 * flat, 1e-16 * flat, {"ref": 1e-13, "fb": 0.0}, 0.4e-9)
    f = noise.PROFILE
    # far outside the loop the VCO is left alone and the pump is suppressed
    assert sources["vco"][-1] == pytest.approx(1e-12, rel=0.02)
    assert sources["pump_bias"][-1] < 1e-3 * sources["pump_bias"][0]
    # deep inside the loop the pump shows at N^2 (2 pi/Icp)^2 S d / 2
    inside = 0.5 * 32 ** 2 * (2 * np.pi / 300e-6) ** 2 * 1e-24 * 0.05
    assert sources["pump_bias"][0] == pytest.approx(inside, rel=0.02)
    # a reference edge of 100 fs is (2 pi f_ref sigma)^2 / f_ref at the input, times N^2 in band
    reference = (2 * np.pi * 125e6 * 1e-13) ** 2 / 125e6 * 32 ** 2
    assert sources["pfd_divider_reference"][0] == pytest.approx(reference, rel=0.02)
    # the resistor reaches vctrl through C2, and the VCO turns volts into Kvco/f of phase
    s = 2j * np.pi * f[-1]
    at_vctrl = abs(1 / (s * 1.6e-12) / (9.4e3 + 1 / (s * 24e-12) + 1 / (s * 1.6e-12))) ** 2 * 1e-16
    assert sources["filter_resistor"][-1] == pytest.approx(0.5 * (190e6 / f[-1]) ** 2 * at_vctrl, rel=0.02)


def test_loop_sources_refuse_an_impossible_duty_cycle():
    flat = np.ones_like(noise.PROFILE)
    with pytest.raises(noise.NoiseError):
        noise.loop_sources(loop(), flat, flat, flat, {"ref": 0.0}, 9e-9)


def header(folder):
    path = folder / "header.spice"
    path.write_text("* models\n")
    return str(path)


# decks

def test_kicks_carry_their_charge_with_sign(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    kicks = {"outp": [20e-9, 23e-9], "cs": [26e-9]}
    text = noise.kick_deck(header(tmp_path), netlist, 3, 0.8, 1.8, "kick", kicks, -1, 30e-9, True, tmp_path)
    for node, times in kicks.items():
        line = next(line for line in text.splitlines() if line.startswith(f"ikick_{node} 0 {node} pwl("))
        values = [float(word) for word in line[line.index("(") + 1:line.index(")")].split()]
        t, i = np.array(values[0::2]), np.array(values[1::2])
        assert np.trapezoid(i, t) == pytest.approx(-noise.KICK_CHARGE[node] * len(times), rel=1e-6)
    assert "option numdgt=15\nwrdata kick.dat v(outp) v(outn) v(cs) v(tf)" in text


def test_frozen_deck_sums_weighted_currents_in_series(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    voltages = {"outp": 1.9, "outn": 1.5, "cs": 0.6, "tf": 0.55}
    weights = {"white": (0.5, -0.25, 0.125), "slow": (0.01, 0.01, -0.02)}
    text = noise.frozen_deck(header(tmp_path), netlist, 3, 0.8, 1.8, "frozen", voltages, weights, 4e9, True, tmp_path)
    assert "vholdc cs 0 0.600000" in text and "vholdt tfhold 0 0.550000" in text
    assert "hwhite0 white0 0 vholdp 5.000000e-01" in text
    assert "hwhite1 white1 white0 vholdn -2.500000e-01" in text
    assert "hwhite2 white white1 vholdc 1.250000e-01" in text
    assert "hslow2 slow slow1 vholdc -2.000000e-02" in text
    assert ".ic " not in text and "vcontrol vctrl 0 dc 0.800000 ac 1" in text
    bare = noise.frozen_deck(header(tmp_path), netlist, 3, 0.8, 1.8, "bare", voltages, weights, 4e9, False, tmp_path)
    assert "vtail cs tf 0" in bare and "filter_coil" not in bare.split(".include")[-1] and "vholdt" not in bare


@pytest.mark.parametrize("error", [0.0, 0.001, -0.001])
def test_kicks_cover_the_cycle_when_the_frequency_is_off(error):
    plan, stop = noise._kick_plan(4e9)
    actual = 4e9 * (1 + error)
    for times in plan.values():
        phases = 2 * np.pi * ((np.array(times) - 12e-9) * actual % 1)
        ordered = np.sort(phases)
        assert np.max(np.diff(np.append(ordered, ordered[0] + 2 * np.pi))) < np.pi / noise.HARMONICS
    assert max(max(times) for times in plan.values()) + (noise.SPACING - 1) / 4e9 < stop
    # the deck prints the stop time with six digits, and the run must reach it
    assert float(f"{stop:g}") == pytest.approx(stop, rel=1e-12)
