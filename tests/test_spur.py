import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from kuslo import spur, wave

PERIOD = spur.REFERENCE_PERIOD


def grid(cycles=12, seed=7):
    """An uneven time grid, as ngspice writes it, with fine steps around each pump pulse."""
    rng = np.random.default_rng(seed)
    coarse = np.cumsum(rng.uniform(1e-12, 4e-12, size=int(cycles * PERIOD / 2.5e-12)))
    fine = np.concatenate([k * PERIOD + np.arange(0, 400e-12, 2e-12) for k in range(cycles)])
    t = np.unique(np.concatenate(([0.0], coarse, fine, [cycles * PERIOD])))
    return t[t <= cycles * PERIOD]


def control(t, tone=200e-6, phase=0.4, slope=0.0, ripple=27e-3):
    """vctrl at 0.9 V with a reference tone, its second harmonic, an 8 GHz ripple and a drift in volts a cycle."""
    omega = 2 * math.pi / PERIOD
    return (0.9 + tone * np.cos(omega * t + phase) + 3 * tone * np.sin(2 * omega * t)
            + ripple * np.sin(64 * omega * t) + slope * t / PERIOD)


# sideband
def test_spur_of_known_tone():
    # 200 MHz/V and 1 mV peak: beta = 1.6e-3, sideband beta/2
    assert spur.spur_dbc(200e6, 1e-3) == pytest.approx(20 * math.log10(8e-4), abs=1e-9)
    assert spur.spur_dbc(200e6, 1e-3) == pytest.approx(-61.938, abs=1e-3)


def test_spur_moves_6_db_for_twice_the_tone():
    assert spur.spur_dbc(200e6, 2e-3) - spur.spur_dbc(200e6, 1e-3) == pytest.approx(6.0206, abs=1e-4)


def test_spur_of_a_typical_tone():
    # 0.18 mV at 190 MHz/V, where a 10 log would give -38.6 dBc
    assert spur.spur_dbc(190e6, 0.18e-3) == pytest.approx(-77.3, abs=0.1)


@pytest.mark.parametrize("kvco, amplitude", [(0.0, 1e-3), (200e6, 0.0), (-200e6, 1e-3)])
def test_spur_rejects_a_zero_or_negative_input(kvco, amplitude):
    with pytest.raises(ValueError):
        spur.spur_dbc(kvco, amplitude)


# tone of vctrl
def test_tone_is_the_amplitude_not_the_peak_to_peak():
    t = grid()
    assert spur.tone(t, control(t), PERIOD, PERIOD, 8) == pytest.approx(200e-6, rel=0.01)


def test_tone_ignores_harmonics_and_the_varactor_ripple():
    t = grid()
    alone = control(t, tone=0.0)
    assert spur.tone(t, alone, PERIOD, PERIOD, 8) < 1e-6


def test_drift_does_not_leak_into_the_tone():
    t = grid()
    table = control(t, slope=500e-6)
    assert spur.drift(t, table, PERIOD, PERIOD, 8) == pytest.approx(500e-6, rel=1e-3)
    assert spur.tone(t, table, PERIOD, PERIOD, 8) == pytest.approx(200e-6, rel=0.01)


def test_falling_drift_is_negative():
    t = grid()
    assert spur.drift(t, control(t, slope=-20e-6), PERIOD, PERIOD, 8) == pytest.approx(-20e-6, rel=0.01)


def test_ripple_alone_has_no_drift():
    t = grid()
    assert abs(spur.drift(t, control(t), 0.3 * PERIOD, PERIOD, 8)) < 0.2e-6


# net charge of the pump
def test_constant_current_charge_is_current_times_period():
    t = grid()
    assert spur.cycle_charges(t, np.full_like(t, 1e-6), PERIOD, PERIOD, 4) == pytest.approx([8e-15] * 4, rel=1e-9)


@pytest.mark.parametrize("first, second", [(-1011e-18, 7e-18), (7e-18, -1011e-18)])
def test_charge_of_each_cycle_in_either_order(first, second):
    t = grid()
    current = np.where(t < 4 * PERIOD, pulses(t, first), pulses(t, second))
    charges = spur.cycle_charges(t, current, spur.FIRST_EDGE + 0.5 * PERIOD, PERIOD, 6)
    # the edges of the grid's first cycles sit at FIRST_EDGE + k * PERIOD
    assert charges[:2] == pytest.approx([first] * 2, abs=0.1e-18)
    assert charges[-2:] == pytest.approx([second] * 2, abs=0.1e-18)


def test_charge_window_past_the_run_fails():
    t = grid(cycles=4)
    with pytest.raises(wave.WaveformError, match="outside the run"):
        spur.cycle_charges(t, np.zeros_like(t), PERIOD, PERIOD, 4)


def test_charge_of_mismatched_arrays_fails():
    t = grid()
    with pytest.raises(wave.WaveformError):
        spur.cycle_charges(t, np.zeros(t.size - 1), PERIOD, PERIOD, 2)


@pytest.mark.parametrize("early, late", [(100e-6, 300e-6), (300e-6, 100e-6)])
def test_settled_tone_keeps_the_larger_window_in_either_order(early, late):
    t = grid()
    middle = 5 * PERIOD
    table = np.where(t < middle, control(t, tone=early), control(t, tone=late))
    worst, first, second = spur.settled_tone(t, table, PERIOD, PERIOD, 4)
    assert first == pytest.approx(early, rel=0.01)
    assert second == pytest.approx(late, rel=0.01)
    assert worst == pytest.approx(300e-6, rel=0.01)


# missing or garbled waveforms
def test_window_past_the_run_fails():
    t = grid(cycles=6)
    with pytest.raises(wave.WaveformError, match="outside the run"):
        spur.tone(t, control(t), PERIOD, PERIOD, 8)


def test_mismatched_arrays_fail():
    t = grid()
    with pytest.raises(wave.WaveformError):
        spur.tone(t, control(t)[:-3], PERIOD, PERIOD, 4)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "lock.dat"
    path.write_text(" time v(ref) v(fb) v(vctrl) v(vc1)\n 0 0 0 0.9 0.9\n 1e-12 0 0 nan 0.9\n 2e-12 0 0 0.9 0.9\n")
    with pytest.raises(wave.WaveformError):
        wave.read_table(path, expect=spur.PROBES)


def test_missing_vctrl_fails(tmp_path):
    path = tmp_path / "lock.dat"
    path.write_text(" time v(ref) v(fb) v(vc1)\n 0 0 0 0.9\n 1e-12 0 0 0.9\n 2e-12 0 0 0.9\n")
    with pytest.raises(wave.WaveformError, match="no vector v\\(vctrl\\)"):
        wave.read_table(path, expect=spur.PROBES)


def test_missing_pump_current_fails(tmp_path):
    path = tmp_path / "search.dat"
    path.write_text(" time v(ref) v(fb) v(vctrl) v(vc1) i(vibias_meter)\n 0 0 0 0.9 0.9 1e-5\n 1e-12 0 0 0.9 0.9 1e-5\n")
    with pytest.raises(wave.WaveformError, match="no vector i\\(vpump_meter\\)"):
        wave.read_table(path, expect=spur.PROBES)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(wave.WaveformError, match="no waveform"):
        wave.read_table(tmp_path / "lock.dat", expect=spur.PROBES)


def test_flat_control_gives_no_tone():
    t = grid()
    assert spur.tone(t, np.full_like(t, 0.9), PERIOD, PERIOD, 4) < 1e-12


# offset search and deck
def test_secant_finds_the_root_of_a_line():
    def drift(offset):
        return 12.7e-6 * (offset - 14.3e-12) / 1e-12

    points = [(0.0, drift(0.0)), (10e-12, drift(10e-12))]
    assert spur.secant(points) == pytest.approx(14.3e-12, abs=1e-16)


def test_secant_uses_the_two_nearest_points():
    points = [(-50e-12, 5.0), (10e-12, -2e-6), (12e-12, 2e-6)]
    assert spur.secant(points) == pytest.approx(11e-12, abs=1e-16)


def test_pump_gain_sign_follows_the_drift():
    assert spur.pump_gain([(0.0, -2e-6), (10e-12, 3e-6)]) == pytest.approx(0.5e6)
    assert spur.pump_gain([(10e-12, 3e-6), (0.0, -2e-6)]) == pytest.approx(0.5e6)
    assert spur.pump_gain([(0.0, 3e-6), (10e-12, -2e-6)]) == pytest.approx(-0.5e6)


def test_pump_gain_of_a_dead_pump_is_zero():
    assert spur.pump_gain([(0.0, 1e-9), (10e-12, 1e-9)]) == 0.0


def test_secant_on_a_flat_error_fails():
    with pytest.raises(wave.WaveformError):
        spur.secant([(0.0, 1e-6), (10e-12, 1e-6)])


def test_late_feedback_is_a_positive_offset():
    text = spur.deck("header.spice", "cells.spice", 7, 0.87, 1.8, 10e-12, 4, "lock.dat")
    reference = next(line for line in text.splitlines() if line.startswith("vref "))
    feedback = next(line for line in text.splitlines() if line.startswith("vfb "))
    assert float(feedback.split()[5]) - float(reference.split()[5]) == pytest.approx(10e-12, abs=1e-18)
    assert "vband0 band0_source 0 1.8\nrband0 band0_source band0 1000" in text
    assert "vband3 band3_source 0 0\nrband3 band3_source band3 1000" in text
    assert "ribias ibias_source 0 1e+09\nvibias_meter ibias_source ibias 0" in text
    assert "preset pump_out charge_pump\nvpump_meter pump_out vctrl 0\n" in text


def test_run_ends_where_its_last_window_closes():
    pump = bench()
    text = spur.deck("header.spice", "cells.spice", 7, 0.87, 1.8, 30e-12, 8, "lock.dat")
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    assert stop == pytest.approx(pump.cycle_start(8), abs=1e-15)
    assert stop == pytest.approx(spur.FIRST_EDGE + 7.5 * PERIOD, abs=1e-15)


# bench logic around fake runs
def bench():
    spec = importlib.util.spec_from_file_location("pump", Path(__file__).parent.parent / "benches" / "pump.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fake_vco(frequencies, gain_ghz_per_v=0.0, log=None):
    def run(header, netlist, band, vctrl, vdd, folder, name):
        if log is not None:
            log.append((band, vctrl))
        frequency = frequencies[band] + gain_ghz_per_v * (vctrl - vdd / 2)
        return {"band": band, "vctrl": vctrl, "frequency_ghz": frequency, "cpu_s": 1.0}
    return run


@pytest.mark.parametrize("eight, nine, kept", [(4.02, 3.97, 8), (4.03, 3.98, 9), (4.03125, 3.96875, 9)])
def test_band_search_keeps_the_nearer_band_and_the_slower_on_a_tie(monkeypatch, eight, nine, kept):
    pump = bench()
    frequencies = {band: 4.42 - 0.05 * band for band in range(16)}
    frequencies[8], frequencies[9] = eight, nine
    monkeypatch.setattr(pump, "run_vco", fake_vco(frequencies))
    band, runs = pump.search_band("header", "netlist", 1.8, "folder")
    assert band == kept
    assert len(runs) <= 3


def calibration(frequencies):
    """The band kept by successive approximation at vmid and the nearer-neighbour step, as the logic runs it."""
    code = 0
    for bit in (8, 4, 2, 1):
        if frequencies[code | bit] > 4.0:
            code |= bit
    candidates = {code, min(code + 1, 15)}
    return min(candidates, key=lambda band: (abs(frequencies[band] - 4.0), -band))


@pytest.mark.parametrize("seed", range(40))
def test_band_search_keeps_the_band_that_calibration_keeps(monkeypatch, seed):
    pump = bench()
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.030, 0.055, size=15)
    fastest = rng.uniform(3.9, 4.7)
    frequencies = dict(enumerate(fastest - np.concatenate(([0.0], np.cumsum(steps)))))
    monkeypatch.setattr(pump, "run_vco", fake_vco(frequencies))
    band, runs = pump.search_band("header", "netlist", 1.8, "folder")
    assert band == calibration(frequencies)
    assert all(run["band"] == code for code, run in runs.items())


@pytest.mark.parametrize("shift, kept", [(-0.5, 0), (0.5, 15)])
def test_band_search_at_either_end_of_the_bank(monkeypatch, shift, kept):
    pump = bench()
    frequencies = {band: 4.3 - 0.04 * band + shift for band in range(16)}
    monkeypatch.setattr(pump, "run_vco", fake_vco(frequencies))
    assert pump.search_band("header", "netlist", 1.8, "folder")[0] == kept == calibration(frequencies)


def test_band_search_takes_three_runs_when_the_step_is_typical(monkeypatch):
    pump = bench()
    frequencies = {band: 4.26 - 0.042 * band for band in range(16)}
    monkeypatch.setattr(pump, "run_vco", fake_vco(frequencies))
    band, runs = pump.search_band("header", "netlist", 1.8, "folder")
    assert band == 6
    assert sorted(runs) == [6, 7, 8]


@pytest.mark.parametrize("offset_ghz, runs_made", [(-0.0095, 1), (0.0095, 1), (0.0, 2), (0.04, 2)])
def test_kvco_and_lock_of_a_linear_curve(monkeypatch, offset_ghz, runs_made):
    # 185 MHz/V; the band reads 4 GHz + offset at vmid, so it locks offset / 0.185 below vmid
    pump = bench()
    log = []
    monkeypatch.setattr(pump, "run_vco", fake_vco({6: 4.0 + offset_ghz}, 0.185, log))
    first = {"band": 6, "vctrl": 0.9, "frequency_ghz": 4.0 + offset_ghz, "cpu_s": 1.0}
    kvco, lock, new = pump.gain_at_lock("header", "netlist", 6, first, 1.8, "folder")
    assert kvco == pytest.approx(185e6, rel=1e-9)
    assert lock == pytest.approx(0.9 - offset_ghz / 0.185, abs=1e-9)
    assert len(new) == len(log) == runs_made
    assert all(0.4 <= vctrl <= 1.4 for _, vctrl in log)


def test_kvco_of_a_falling_curve_is_negative(monkeypatch):
    pump = bench()
    monkeypatch.setattr(pump, "run_vco", fake_vco({6: 4.0095}, -0.185))
    first = {"band": 6, "vctrl": 0.9, "frequency_ghz": 4.0095, "cpu_s": 1.0}
    kvco, lock, _ = pump.gain_at_lock("header", "netlist", 6, first, 1.8, "folder")
    assert kvco == pytest.approx(-185e6, rel=1e-9)
    assert lock == pytest.approx(0.9 + 0.0095 / 0.185, abs=1e-9)


def test_flat_curve_fails(monkeypatch):
    pump = bench()
    monkeypatch.setattr(pump, "run_vco", fake_vco({6: 4.0095}))
    first = {"band": 6, "vctrl": 0.9, "frequency_ghz": 4.0095, "cpu_s": 1.0}
    with pytest.raises(wave.WaveformError, match="does not tune"):
        pump.gain_at_lock("header", "netlist", 6, first, 1.8, "folder")


FILTER_FARADS = 26.8e-12


def pulses(t, charge, width=200e-12):
    """A sin-squared current pulse of the given charge after each reference edge."""
    phase = np.mod(t - spur.FIRST_EDGE, PERIOD)
    shape = np.where(phase < width, np.sin(math.pi * phase / width) ** 2, 0.0)
    return 2 * charge / width * shape


def fake_pump(zero_offset, gain, tone=150e-6, leak=0.0, log=None):
    """The pump delivers gain coulombs a cycle for each second of offset from zero_offset, C1 drifts with it
    (plus leak volts a cycle), and vctrl carries a tone."""
    def run(header, netlist, band, vctrl, vdd, offset, cycles, folder, name):
        if log is not None:
            log.append((offset, cycles))
        t = grid(cycles=cycles + 1) + spur.FIRST_EDGE - PERIOD
        t = np.append(t[(t >= 0) & (t < spur.run_stop(cycles))], spur.run_stop(cycles))
        charge = gain * (offset - zero_offset)
        slope = charge / FILTER_FARADS + leak
        vc1 = vctrl + slope * (t - t[0]) / PERIOD
        table = {"time": t, "v(vc1)": vc1, "v(vctrl)": vc1 + tone * np.cos(2 * math.pi * t / PERIOD),
                 "i(vibias_meter)": np.full_like(t, 9.999e-6), "i(vpump_meter)": pulses(t, charge)}
        return table, 1.0
    return run


@pytest.mark.parametrize("zero, gain", [(33.76e-12, 460e-6), (59.8e-12, 900e-6), (18.7e-12, 280e-6)])
def test_offset_search_and_hold_find_the_zero_charge_offset(monkeypatch, zero, gain):
    pump = bench()
    log = []
    monkeypatch.setattr(pump, "run_pump", fake_pump(zero, gain, log=log))
    offset, found, points, _ = pump.search_offset("header", "netlist", 8, 0.9, 1.8, "folder", 1)
    assert offset == pytest.approx(zero, abs=0.01e-12)
    assert found == pytest.approx(gain, rel=1e-3)
    assert all(cycles == pump.SEARCH_CYCLES for _, cycles in log)
    offset, residual, charge, (amplitude, _, _), ibias, _ = pump.hold_lock("header", "netlist", 8, 0.9, 1.8, "folder",
                                                                          offset, found)
    assert abs(residual) < pump.MAX_RESIDUAL_DRIFT
    assert abs(charge) < 1e-18
    assert amplitude == pytest.approx(150e-6, rel=0.01)
    assert ibias == pytest.approx(9.999e-6, rel=1e-9)
    assert len(log) == len(points) + 1


def test_search_stops_once_a_step_is_small(monkeypatch):
    # a gain 3% below the typical one puts the second run 0.07 ps from the zero, so the secant is final
    pump = bench()
    monkeypatch.setattr(pump, "run_pump", fake_pump(32.19e-12, 448e-6))
    offset, _, points, _ = pump.search_offset("header", "netlist", 6, 0.848, 1.8, "folder", 1)
    assert len(points) == 2
    assert offset == pytest.approx(32.19e-12, abs=1e-16)


@pytest.mark.parametrize("zero", [18.7e-12, 59.8e-12])
def test_search_that_does_not_settle_fails(monkeypatch, zero):
    pump = bench()
    monkeypatch.setattr(pump, "SEARCH_STEPS", 2)
    monkeypatch.setattr(pump, "run_pump", fake_pump(zero, 900e-6))
    with pytest.raises(wave.WaveformError, match="still moved"):
        pump.search_offset("header", "netlist", 6, 0.848, 1.8, "folder", 1)


def test_hold_steps_by_the_charge_of_the_drift(monkeypatch):
    # started 0.2 ps late, C1 drifts 3.4 uV a cycle, so the first hold fails; the step takes
    # C1's drift over the bench's 24.5 pF, against the fake's 26.8, and the second holds
    pump = bench()
    log = []
    monkeypatch.setattr(pump, "run_pump", fake_pump(33.76e-12, 460e-6, log=log))
    offset, residual, *_ = pump.hold_lock("header", "netlist", 8, 0.9, 1.8, "folder", 33.96e-12, 460e-6)
    assert [round(trial * 1e12, 3) for trial, _ in log] == [33.96, 33.777]
    assert abs(residual) < pump.MAX_RESIDUAL_DRIFT


def test_a_pull_besides_the_pump_is_made_up_by_the_pump(monkeypatch):
    # 2 uV a cycle leaves C1 with the pump's charge at zero, as the varactors' slow pull does
    pump = bench()
    log = []
    monkeypatch.setattr(pump, "run_pump", fake_pump(33.76e-12, 460e-6, leak=-2e-6, log=log))
    offset, residual, charge, *_ = pump.hold_lock("header", "netlist", 8, 0.9, 1.8, "folder", 33.76e-12, 460e-6)
    assert len(log) == 2
    assert abs(residual) < pump.MAX_RESIDUAL_DRIFT
    assert charge == pytest.approx(2e-6 * FILTER_FARADS, rel=0.1)


def test_drift_the_pump_does_not_move_fails(monkeypatch):
    pump = bench()
    monkeypatch.setattr(pump, "run_pump", fake_pump(33.76e-12, 0.0, leak=2e-6))
    with pytest.raises(wave.WaveformError, match="still drifts"):
        pump.hold_lock("header", "netlist", 8, 0.9, 1.8, "folder", 33.76e-12, 460e-6)


@pytest.mark.parametrize("gain, polarity", [(0.0, 1), (460e-6, -1), (-460e-6, 1)])
def test_dead_or_reversed_pump_fails(monkeypatch, gain, polarity):
    pump = bench()
    monkeypatch.setattr(pump, "run_pump", fake_pump(33.76e-12, gain))
    with pytest.raises(wave.WaveformError, match="dead or pulls against the loop"):
        pump.search_offset("header", "netlist", 8, 0.9, 1.8, "folder", polarity)
