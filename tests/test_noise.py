import math

import numpy as np
import pytest

from kuslo import model, noise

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


# PFD edges

def test_slewing_edge_known_answer():
    # 2e-24 A^2/Hz for 0.9 V / 1e10 V/s = 90 ps, on 10 fF
    assert noise.slewing_edge(2e-24, 10e-15, 1e10, 1.8) == pytest.approx(math.sqrt(0.5 * 2e-24 * 90e-12) / 1e-4)
    with pytest.raises(noise.NoiseError):
        noise.slewing_edge(2e-24, 0.0, 1e10, 1.8)


# loop paths

def loop():
    return model.LoopParameters(icp_up=300e-6, icp_dn=300e-6, r=9.4e3, c1=24e-12, c2=1.6e-12, kvco=190e6)


def white(density=1e-24):
    frequency = np.logspace(3, 11, 81)
    return frequency, np.full(frequency.size, density)


def test_loop_sources_follow_their_transfer_functions():
    p = loop()
    flat = np.ones_like(noise.PROFILE)
    sources = noise.loop_sources(p, 1e-12 * flat, white(), 1e-16 * flat, {"ref": 1e-13, "fb": 0.0}, 0.4e-9)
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
        noise.loop_sources(loop(), flat, white(), flat, {"ref": 0.0}, 9e-9)


# pump gating

def flicker_and_white(frequency, floor=1e-24, corner=1e6):
    return floor * (1 + corner / frequency)


@pytest.mark.parametrize("pulse", [160e-12, 400e-12])
def test_gated_white_noise_keeps_the_duty(pulse):
    frequency, density = white()
    gated = noise.gated_density(frequency, density, pulse, 125e6, noise.PROFILE)
    assert gated == pytest.approx(np.full(noise.PROFILE.size, 1e-24 * pulse * 125e6), rel=1e-6)


@pytest.mark.parametrize("pulse", [160e-12, 400e-12])
def test_gated_flicker_keeps_the_duty_squared(pulse):
    frequency = np.logspace(3, 11, 81)
    duty = pulse * 125e6
    offsets = np.array([10e3, 100e3])
    gated = noise.gated_density(frequency, flicker_and_white(frequency), pulse, 125e6, offsets)
    # flicker through the gate's mean, the white floor through all of it; the aliased flicker is under 0.1%
    expected = duty ** 2 * 1e-24 * 1e6 / offsets + duty * 1e-24
    assert gated == pytest.approx(expected, rel=2e-3)
    # at 10 kHz and d = 0.05 that is 0.30e-24, where gating all of it by d reads 5.05e-24
    if pulse == 400e-12:
        assert gated[0] == pytest.approx(0.30e-24, rel=2e-3)


def test_gating_reads_the_aliased_density_at_its_own_frequency():
    # a density with a 1 GHz pole against the sum over harmonics taken from the formula itself
    def lorentzian(f):
        return 1e-24 / (1 + (f / 1e9) ** 2)

    frequency = np.logspace(3, 11, 161)
    gated = noise.gated_density(frequency, lorentzian(frequency), 400e-12, 125e6, np.array([1e6]))
    k = np.arange(-100_000, 100_001)
    expected = np.sum(0.05 ** 2 * np.sinc(0.05 * k) ** 2 * lorentzian(np.abs(1e6 - 125e6 * k)))
    assert gated[0] == pytest.approx(expected, rel=0.01)
    assert 0.05 ** 2 * 1e-24 < gated[0] < 0.8 * 0.05 * 1e-24


@pytest.mark.parametrize("frequency, density, pulse", [
    (np.logspace(3, 9, 61), np.full(61, 1e-24), 400e-12),            # sweep ends below 10/pulse
    (np.logspace(3, 11, 81), np.r_[np.full(80, 1e-24), np.nan], 400e-12),
    (np.logspace(3, 11, 81), np.r_[np.full(80, 1e-24), -1e-24], 400e-12),
    (np.logspace(11, 3, 81), np.full(81, 1e-24), 400e-12),           # falling frequencies
    (np.logspace(3, 11, 81), np.full(80, 1e-24), 400e-12),           # one density short
    (np.array([]), np.array([]), 400e-12),
    (np.logspace(3, 11, 81), np.full(81, 1e-24), 0.0),
    (np.logspace(3, 11, 81), np.full(81, 1e-24), 9e-9),              # duty above one
    (np.logspace(3, 11, 81), np.full(81, 1e-24), math.nan),
])
def test_gating_refuses_bad_spectra_and_pulses(frequency, density, pulse):
    with pytest.raises(noise.NoiseError):
        noise.gated_density(frequency, density, pulse, 125e6, noise.PROFILE)


def test_gating_refuses_an_offset_on_a_reference_harmonic():
    frequency, density = white()
    with pytest.raises(noise.NoiseError):
        noise.gated_density(frequency, density, 400e-12, 125e6, np.array([125e6 + 100.0]))


def test_loop_sources_gate_flicker_by_the_duty_squared():
    p = loop()
    flat = np.ones_like(noise.PROFILE)
    frequency = np.logspace(3, 11, 81)
    sources = noise.loop_sources(p, 1e-30 * flat, (frequency, flicker_and_white(frequency)), 1e-30 * flat,
                                 {"ref": 0.0}, 0.4e-9)
    inside = 0.5 * 32 ** 2 * (2 * np.pi / 300e-6) ** 2 * (0.05 ** 2 * 1e-24 * 1e3 + 0.05 * 1e-24)
    assert sources["pump_bias"][0] == pytest.approx(inside, rel=0.02)


# figure of merit

def test_jitter_fom_known_answer():
    # 300 fs at 20 mW: 10 log10(9e-26 * 20) = -237.45 dB
    assert noise.jitter_fom_db(300e-15, 20e-3) == pytest.approx(-237.447, abs=1e-3)
    # twice the jitter is 6 dB, twice the power 3 dB
    assert noise.jitter_fom_db(600e-15, 20e-3) - noise.jitter_fom_db(300e-15, 20e-3) == pytest.approx(6.0206, abs=1e-3)
    assert noise.jitter_fom_db(300e-15, 40e-3) - noise.jitter_fom_db(300e-15, 20e-3) == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("sigma, power", [(0.0, 20e-3), (300e-15, 0.0), (math.nan, 20e-3), (300e-15, -1.0)])
def test_jitter_fom_refuses_bad_inputs(sigma, power):
    with pytest.raises(noise.NoiseError):
        noise.jitter_fom_db(sigma, power)


def test_supply_deck_holds_vctrl_and_adds_the_half_rate_path_only_when_asked():
    text = noise.supply_deck("header.spice", "cells.spice", 5, 0.85, 1.71)
    assert "vhold vctrl 0 0.850000\n" in text
    assert "half_rate_div2" not in text
    # band 5 is bits 0 and 2
    assert "vband0 band0_source 0 1.71\n" in text and "vband1 band1_source 0 0\n" in text
    assert "half_rate_div2" in noise.supply_deck("header.spice", "cells.spice", 5, 0.85, 1.71, half_rate=True)


# pump deck

def test_pump_deck_feeds_ibias_from_the_shared_source_with_its_ac_input():
    text = noise.pump_deck("header.spice", "cells.spice", 0.9, 1.8, "pump_noise")
    assert "iibias vdd ibias_source dc 1e-05 ac 1\n" in text
    assert "ribias ibias_source 0 1e+09\nvibias_meter ibias_source ibias 0\n" in text
    assert f"noise v(sense) iibias {noise.PUMP_SWEEP} 1" in text
    assert "1meg" not in text


def test_only_the_pump_sweep_reaches_the_pulse_bandwidth():
    # 10/150 ps, the shortest pulse the PFD may give
    assert float(noise.PUMP_SWEEP.split()[-1]) * 150e-12 >= noise.PULSE_BANDWIDTHS
    assert noise.LOOP_SWEEP in noise.filter_deck("header.spice", "cells.spice", 0.9, "filter_noise")
