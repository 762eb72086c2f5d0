import math

import numpy as np
import pytest

from kuslo import spice, vco, wave


def tank(frequency=4.0e9, amplitude=0.4, tail=3.5e-3, supply=6.0e-3, stop=16e-9, points_per_cycle=50):
    t = np.arange(int(stop * frequency * points_per_cycle) + 1) / (frequency * points_per_cycle)
    swing = amplitude * np.sin(2 * np.pi * frequency * t)
    return {
        "time": t,
        "v(outp)": 1.8 + swing,
        "v(outn)": 1.8 - swing,
        "v(cs)": 0.8 - 0.1 * np.cos(4 * np.pi * frequency * t),
        "i(vtail)": tail * (1 + 0.2 * np.sin(4 * np.pi * frequency * t)),
        "i(vcore)": -supply * np.ones_like(t),
        "i(vibias_meter)": np.full_like(t, 9.999e-6),
    }


def test_measure_known_tank():
    result = vco.measure(tank(), 1.8)
    assert result["frequency_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert result["amplitude_v"] == pytest.approx(0.8, rel=5e-3)
    assert result["tail_ma"] == pytest.approx(3.5, rel=1e-2)
    assert result["core_power_mw"] == pytest.approx(1.8 * 6.0, rel=1e-3)
    assert result["ibias_ua"] == pytest.approx(9.999, rel=1e-6)


def test_measure_swapped_sides_keep_frequency_and_amplitude():
    table = tank()
    table["v(outp)"], table["v(outn)"] = table["v(outn)"], table["v(outp)"]
    result = vco.measure(table, 1.8)
    assert result["frequency_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert result["amplitude_v"] == pytest.approx(0.8, rel=5e-3)


def test_measure_dead_tank_fails():
    table = tank(amplitude=1e-6)
    with pytest.raises(wave.WaveformError, match="not oscillating"):
        vco.measure(table, 1.8)


def decaying(table, halving):
    """The tank's swing falling by half every halving seconds, as a ring below its start-up gain does."""
    t = table["time"]
    swing = (table["v(outp)"] - 1.8) * 2.0 ** (-t / halving)
    return {**table, "v(outp)": 1.8 + swing, "v(outn)": 1.8 - swing}


def test_measure_dying_ring_above_the_swing_floor_fails():
    # 0.73 V at the start, halving every 5 ns: still 0.13 V when the window opens at 12 ns
    table = decaying(tank(amplitude=0.73 / 2), 5e-9)
    with pytest.raises(wave.WaveformError, match="dying"):
        vco.measure(table, 1.8)


def test_measure_slow_droop_passes():
    # 2% over the window, as a common source still settling gives
    result = vco.measure(decaying(tank(), 150e-9), 1.8)
    assert result["amplitude_v"] > 0.7


def test_measure_flat_tank_fails():
    table = tank()
    table["v(outp)"] = np.full_like(table["time"], 1.8)
    table["v(outn)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(wave.WaveformError):
        vco.measure(table, 1.8)


def test_control_at_interpolates_both_slopes():
    assert vco.control_at([(0.4, 3.9), (1.4, 4.1)], 4.0) == pytest.approx(0.9)
    assert vco.control_at([(0.4, 4.1), (1.4, 3.9)], 4.05) == pytest.approx(0.65)
    assert vco.control_at([(0.4, 3.9), (1.4, 3.95)], 4.0) is None


def test_overlap_sign_and_order():
    ranges = {0: (4.00, 4.20), 1: (3.85, 4.05), 2: (3.70, 3.84)}
    overlaps = vco.band_overlaps(ranges)
    assert overlaps[0] == pytest.approx(50.0)
    assert overlaps[1] == pytest.approx(-10.0)


@pytest.mark.parametrize("curves, band", [
    ({7: [(0.9, 4.02), (0.4, 3.95), (1.4, 4.08)], 8: [(0.9, 3.99), (0.4, 3.92), (1.4, 4.05)]}, 8),
    ({7: [(0.9, 4.005), (0.4, 3.95), (1.4, 4.08)], 8: [(0.9, 3.98), (0.4, 3.92), (1.4, 4.05)]}, 7),
])
def test_lock_band_nearest_at_vmid_in_either_order(curves, band):
    assert vco.lock_band(curves, 4.0, 0.9) == band


def test_lock_band_none_when_unreachable():
    assert vco.lock_band({0: [(0.4, 3.90), (1.4, 3.99)]}, 4.0, 0.9) is None


def test_control_points_nine_even_from_margin():
    points = vco.control_points(1.71)
    assert len(points) == 9
    assert points[0] == pytest.approx(0.4)
    assert points[-1] == pytest.approx(1.31)
    assert points[4] == pytest.approx(1.71 / 2)
    assert np.allclose(np.diff(points), (1.31 - 0.4) / 8)


def curve(offset, slope=0.19):
    return [(v, offset + slope * (v - 0.9)) for v in vco.control_points(1.8)]


def test_band_step_averages_both_neighbours_in_either_order():
    curves = {3: curve(4.06), 4: curve(4.00), 5: curve(3.96)}
    assert vco.band_step(curves, 4, 0.9) == pytest.approx(0.05)
    reordered = {5: curve(3.96), 4: curve(4.00), 3: curve(4.06)}
    assert vco.band_step(reordered, 4, 0.9) == pytest.approx(0.05)


def test_band_step_at_the_end_uses_one_neighbour():
    curves = {0: curve(4.30), 1: curve(4.24)}
    assert vco.band_step(curves, 0, 0.9) == pytest.approx(0.06)
    with pytest.raises(ValueError):
        vco.band_step({0: curve(4.3)}, 0, 0.9)


def test_offset_controls_half_a_step_each_side():
    curves = {4: curve(4.00, slope=0.2)}
    lower, higher = vco.offset_controls(curves, 4, 0.9, 0.04)
    assert lower == pytest.approx(0.8)
    assert higher == pytest.approx(1.0)


def test_offset_controls_outside_the_band_fail():
    curves = {4: curve(4.00, slope=0.02)}
    with pytest.raises(wave.WaveformError):
        vco.offset_controls(curves, 4, 0.9, 0.04)


def header(folder):
    path = folder / "header.spice"
    path.write_text("* models\n")
    return str(path)


def netlist(folder):
    path = folder / "cells.spice"
    path.write_text(".subckt vco_core a\n.ends\n.subckt bias a\n.ends\n")
    return str(path)


def write_tank(path):
    table = tank()
    names = ["time"] + list(vco.VECTORS)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


def ringing(tmp_path, decks, failures, error):
    """A stand-in for spice.run whose first runs stop on error, and which then writes a tank."""
    def fake_run(deck_text, folder, name):
        decks.append(deck_text)
        if len(decks) <= failures:
            raise spice.SimulationError(f"ngspice reported 'Error: {error}' on x.sp")
        write_tank(tmp_path / f"{name}.dat")
        return tmp_path / f"{name}.log", 1.5
    return fake_run


def test_simulate_repeats_a_ringing_run_with_tighter_control(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(vco.spice, "run", ringing(tmp_path, decks, 1, "-962.545 out of range for cosh"))
    result = vco.simulate(header(tmp_path), netlist(tmp_path), 3, 0.9, 1.8, tmp_path, name="point")
    assert result["retries"] == 1
    assert result["frequency_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert ".options method=trap\n" in decks[0]
    assert ".options method=trap trtol=1\n" in decks[1]


def test_the_last_retries_halve_the_step_and_end_with_gear(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(vco.spice, "run", ringing(tmp_path, decks, len(vco.LEVELS) - 1, "1179.57 out of range for cosh"))
    result = vco.simulate(header(tmp_path), netlist(tmp_path), 0, 1.4, 1.8, tmp_path, name="point")
    assert result["retries"] == vco.GEAR_LEVEL == len(decks) - 1
    assert all("tran 5e-12 1.6e-08 0 5e-12" in deck for deck in decks[:vco.HALF_STEP_LEVEL])
    assert all("tran 2.5e-12 1.6e-08 0 2.5e-12" in deck for deck in decks[vco.HALF_STEP_LEVEL:])
    assert ".options method=trap trtol=0.5 reltol=1e-4\n" in decks[vco.HALF_STEP_LEVEL]
    assert ".options method=gear trtol=0.5 reltol=1e-4\n" in decks[vco.GEAR_LEVEL]


def test_an_overflowing_product_is_repeated_too(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(vco.spice, "run", ringing(tmp_path, decks, 1, "-2.64213e+307, -8 out of range for *"))
    assert vco.simulate(header(tmp_path), netlist(tmp_path), 0, 1.275, 1.8, tmp_path, name="point")["retries"] == 1


def test_simulate_stops_after_the_last_retry(tmp_path, monkeypatch):
    def fake_run(deck_text, folder, name):
        raise spice.SimulationError("ngspice reported 'Error: 728.4 out of range for cosh' on x.sp")

    monkeypatch.setattr(vco.spice, "run", fake_run)
    with pytest.raises(spice.SimulationError, match="cosh"):
        vco.simulate(header(tmp_path), netlist(tmp_path), 3, 0.9, 1.8, tmp_path, name="point")


def test_simulate_does_not_repeat_other_errors(tmp_path, monkeypatch):
    calls = []

    def fake_run(deck_text, folder, name):
        calls.append(name)
        raise spice.SimulationError("ngspice reported 'Timestep too small' on x.sp")

    monkeypatch.setattr(vco.spice, "run", fake_run)
    with pytest.raises(spice.SimulationError, match="Timestep"):
        vco.simulate(header(tmp_path), netlist(tmp_path), 3, 0.9, 1.8, tmp_path, name="point")
    assert calls == ["point"]


def test_cells_brought_in_by_the_header_count(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / "models.spice").write_text(".subckt cml_div2 a b\n.ends\n")
    (tmp_path / "bias.spice").write_text(".subckt bias vdd vss\n.ends bias\n")
    header = tmp_path / "header.spice"
    header.write_text(f'.include "{tmp_path / "kit" / "models.spice"}"\n.include "{tmp_path / "bias.spice"}"\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_core vdd vss\n.ends\n")
    assert vco.has_cells(("bias",), header, netlist)
    assert not vco.has_cells(("cml_div2",), header, netlist)


# pair stress

def test_stress_of_a_known_swing():
    result = vco.measure(tank(amplitude=0.6), 1.8)
    # cs follows the higher gate, so it peaks at 0.9 V with the drains at 2.4 V
    assert result["vgd_max_v"] == pytest.approx(1.2, rel=2e-3)
    assert result["vgs_max_v"] == pytest.approx(2.4 - 0.9, rel=2e-3)
    assert result["vds_max_v"] == pytest.approx(result["vgs_max_v"])


def test_stress_reads_either_device():
    t = np.linspace(0, 1e-9, 401)
    low = np.full_like(t, 1.0)
    one = vco.pair_stress(np.where(t > 0.5e-9, 2.3, 1.8), low + 0.8, low * 0.7)
    other = vco.pair_stress(low + 0.8, np.where(t > 0.5e-9, 2.3, 1.8), low * 0.7)
    assert one == other
    assert one["vgs_max_v"] == pytest.approx(1.6)
    assert one["vgd_max_v"] == pytest.approx(0.5)


def test_stress_refuses_ragged_nodes():
    with pytest.raises(wave.WaveformError):
        vco.pair_stress(np.ones(5), np.ones(5), np.ones(4))
    with pytest.raises(wave.WaveformError):
        vco.pair_stress(np.ones(0), np.ones(0), np.ones(0))


# figure of merit

def test_figure_of_merit_known_answer():
    # -121.1 dBc/Hz at 1 MHz from 4 GHz for 8.6 mW
    assert vco.figure_of_merit(-121.1, 4e9, 8.6) == pytest.approx(121.1 + 72.0412 - 9.3450, abs=1e-3)
    assert vco.figure_of_merit(-121.1, 4e9, 17.2) == pytest.approx(vco.figure_of_merit(-121.1, 4e9, 8.6) - 3.0103,
                                                                   abs=1e-3)
    assert vco.figure_of_merit(-121.1, 8e9, 8.6) > vco.figure_of_merit(-121.1, 4e9, 8.6)


@pytest.mark.parametrize("args", [(-121.1, 4e9, 0.0), (-121.1, 0.0, 8.6), (float("nan"), 4e9, 8.6)])
def test_figure_of_merit_refuses_bad_inputs(args):
    with pytest.raises(ValueError):
        vco.figure_of_merit(*args)


def test_fom_ceiling_known_answer():
    # Q 8.12, 2.389 mS, 1.33 V into it from 9.61 mW (efficiency 0.22), gamma 1.7 at 27 C
    ceiling = vco.fom_ceiling(8.12, 2.389e-3, 1.33, 9.61, 27.0)
    efficiency = 1.33 ** 2 / 2 * 2.389e-3 / 9.61e-3
    assert efficiency == pytest.approx(0.2199, abs=1e-4)
    noise_floor = 10 * math.log10(2 * 2.7 * 1.380649e-23 * 300.15 / 1e-3)
    expected = 10 * math.log10(efficiency) + 20 * math.log10(16.24) - noise_floor
    assert ceiling == pytest.approx(expected, abs=1e-9)
    assert ceiling == pytest.approx(184.14, abs=0.01)
    # twice the Q is 6 dB, twice the swing at the same loss 6 dB, and 110 C costs 1.06 dB against 27 C
    assert vco.fom_ceiling(16.24, 2.389e-3, 1.33, 9.61, 27.0) == pytest.approx(ceiling + 6.0206, abs=1e-3)
    assert vco.fom_ceiling(8.12, 2.389e-3, 2.66, 9.61, 27.0) == pytest.approx(ceiling + 6.0206, abs=1e-3)
    assert vco.fom_ceiling(8.12, 2.389e-3, 1.33, 9.61, 110.0) == pytest.approx(
        ceiling - 10 * math.log10(383.15 / 300.15), abs=1e-6)


@pytest.mark.parametrize("args", [(0.0, 2.4e-3, 1.3, 9.6, 27.0), (8.1, -2.4e-3, 1.3, 9.6, 27.0),
                                  (8.1, 2.4e-3, float("nan"), 9.6, 27.0), (8.1, 2.4e-3, 1.3, 9.6, -300.0)])
def test_fom_ceiling_refuses_bad_inputs(args):
    with pytest.raises(ValueError):
        vco.fom_ceiling(*args)


def test_temperature_from_the_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".option seed=1\n.temp 110\n.param vdd=1.71\n")
    assert vco.temperature(path) == 110.0
    for text in (".param vdd=1.8\n", ".temp 27\n.temp 110\n"):
        path.write_text(text)
        with pytest.raises(wave.WaveformError):
            vco.temperature(path)


# common-source impedance

def parallel_tank(frequency, inductance=5.0e-9, capacitance=70e-15, resistance=30.0):
    omega = 2 * np.pi * frequency
    admittance = 1 / (1j * omega * inductance + resistance) + 1j * omega * capacitance
    impedance = 1 / admittance
    return {"frequency": frequency, "zre": impedance.real, "zim": impedance.imag}


def test_resonance_of_a_known_tank():
    frequency = np.linspace(2e9, 16e9, 141)
    _, admittance = vco.mean_admittance([parallel_tank(frequency)])
    # the coil's series resistance pulls the zero of the susceptance down by about 1/(2 Q^2)
    expected = np.sqrt(1 / (5.0e-9 * 70e-15) - (30.0 / 5.0e-9) ** 2) / (2 * np.pi)
    assert vco.resonance(frequency, admittance) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(8.45e9, rel=1e-3)


def test_mean_admittance_averages_capacitance_not_impedance():
    frequency = np.linspace(2e9, 16e9, 141)
    small = parallel_tank(frequency, inductance=1.0, capacitance=40e-15, resistance=0.0)
    large = parallel_tank(frequency, inductance=1.0, capacitance=80e-15, resistance=0.0)
    _, admittance = vco.mean_admittance([small, large])
    at = np.argmin(np.abs(frequency - 8e9))
    assert np.imag(admittance[at]) / (2 * np.pi * frequency[at]) == pytest.approx(60e-15, rel=1e-6)


def test_no_resonance_fails():
    frequency = np.linspace(2e9, 16e9, 141)
    _, admittance = vco.mean_admittance([parallel_tank(frequency, inductance=1e-6, capacitance=1e-12)])
    with pytest.raises(wave.WaveformError, match="no parallel resonance"):
        vco.resonance(frequency, admittance)


def test_phases_on_different_grids_fail():
    with pytest.raises(wave.WaveformError):
        vco.mean_admittance([parallel_tank(np.linspace(2e9, 16e9, 141)), parallel_tank(np.linspace(2e9, 16e9, 71))])


def test_cycle_voltages_follow_the_phase():
    table = tank()
    table["v(tf)"] = np.full_like(table["time"], 0.8)
    cycle = vco.cycle_voltages(table, 12e-9, phases=4)
    assert [point["outp"] - 1.8 for point in cycle] == pytest.approx([0.0, 0.4, 0.0, -0.4], abs=2e-3)
    assert all(point["tf"] == pytest.approx(0.8) for point in cycle)


def test_cs_deck_without_coil_drops_it(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt vco_core vdd vss outp outn cs tf vctrl vb_tail preset b0 b1 b2 b3\n.ends\n"
                       ".subckt bias vdd vss pll_en ibias vb_tail vbn\n.ends\n")
    voltages = {"outp": 2.0, "outn": 1.6, "cs": 0.7, "tf": 0.8}
    with_coil = vco.cs_deck(str(header), str(netlist), 6, 0.9, 1.8, "phase", voltages)
    without = vco.cs_deck(str(header), str(netlist), 6, 0.9, 1.8, "phase", voltages, coil=False)
    assert "filter_coil" in with_coil and "filter_coil" not in without
    assert "vholdp outp 0 2.000000" in without and "iprobe 0 cs dc 0 ac 1" in without
    assert ".ic " not in with_coil


# band bits and their driver

def test_deck_drives_the_bits_through_the_chosen_resistance(tmp_path):
    through = vco.deck(header(tmp_path), netlist(tmp_path), 5, 0.9, 1.8)
    assert "vbit0 b0_source 0 1.8\nrbit0 b0_source b0 1000\n" in through
    assert "vbit1 b1_source 0 0\nrbit1 b1_source b1 1000\n" in through
    ideal = vco.deck(header(tmp_path), netlist(tmp_path), 5, 0.9, 1.8, bit_ohms=0)
    assert "vbit0 b0 0 1.8\nvbit1 b1 0 0\nvbit2 b2 0 1.8\nvbit3 b3 0 0\n" in ideal
    assert "vpreset preset_source 0 0\nrpreset preset_source preset 1000\n" in ideal
    assert "ribias ibias_source 0 1e+09\nvibias_meter ibias_source ibias 0\n" in ideal


def test_deck_moves_the_whole_supply_together(tmp_path):
    text = vco.deck(header(tmp_path), netlist(tmp_path), 5, 0.9, 1.8, supply_step=-0.03)
    assert "vcore vdd_core 0 {vdd-0.03}\nvload vdd_load 0 {vdd-0.03}\n" in text
    assert "vbit0 b0_source 0 1.77\n" in text and "vbit1 b1_source 0 0\n" in text
    assert "venable pll_en_source 0 {vdd-0.03}\n" in text and "vcontrol vctrl 0 0.900000\n" in text
    assert ".ic v(outp)=1.82 v(outn)=1.72" in text
    text = vco.deck(header(tmp_path), netlist(tmp_path), 5, 0.9, 1.8, supply_ac=True)
    assert "vcore vdd_core 0 {vdd} ac 1\nvload vdd_load 0 {vdd} ac 1\n" in text
    assert "vbit0 b0_source 0 1.8 ac 1\n" in text and "vbit1 b1_source 0 0\n" in text
    assert "venable pll_en_source 0 {vdd} ac 1\n" in text and "vpreset preset_source 0 0\n" in text
    assert "vcore vdd_core 0 {vdd}\n" in vco.deck(header(tmp_path), netlist(tmp_path), 5, 0.9, 1.8)


def test_simulate_passes_the_bit_drive_and_starts_at_the_asked_level(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(vco.spice, "run", ringing(tmp_path, decks, 0, ""))
    result = vco.simulate(header(tmp_path), netlist(tmp_path), 1, 0.9, 1.8, tmp_path, name="point", bit_ohms=3e3,
                          level=vco.HALF_STEP_LEVEL)
    assert result["retries"] == vco.HALF_STEP_LEVEL and result["bit_ohms"] == 3e3
    assert len(decks) == 1
    assert "rbit0 b0_source b0 3000\n" in decks[0]
    assert "tran 2.5e-12 1.6e-08 0 2.5e-12" in decks[0]


def vco_bench():
    import importlib.util
    from pathlib import Path

    spec = importlib.util.spec_from_file_location("vco_bench", Path(__file__).parent.parent / "benches" / "vco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bit_drive_shift_repeats_the_easier_run_at_the_harder_level(monkeypatch):
    bench = vco_bench()
    repeated = []

    def fake_simulate(header, netlist, band, vctrl, vdd, folder, name=None, bit_ohms=None, level=0, **others):
        repeated.append((name, bit_ohms, level))
        return {"band": band, "vctrl": vctrl, "bit_ohms": bit_ohms, "retries": level, "frequency_ghz": 4.0021}

    monkeypatch.setattr(bench.vco, "simulate", fake_simulate)
    runs = {"0ohm": {"band": 6, "vctrl": 0.9, "bit_ohms": 0.0, "retries": 0, "frequency_ghz": 4.0042},
            "3kohm": {"band": 6, "vctrl": 0.9, "bit_ohms": 3e3, "retries": 2, "frequency_ghz": 3.9995}}
    shift, compared = bench.bit_drive_shift(runs, "header", "netlist", 1.8, "folder")
    assert repeated == [("drive_0ohm", 0.0, 2)]
    assert shift == pytest.approx(1e3 * (3.9995 - 4.0021))
    assert [run["retries"] for run in compared] == [2, 2]


# tuning subset

def synthetic_bank(step=0.045, slope=0.19, top=4.30):
    """A bank whose bands are straight lines step GHz apart, with stress peaking at either control end."""
    def run_points(points):
        results = []
        for band, v in points:
            results.append({
                "band": band, "vctrl": v, "retries": 0,
                "frequency_ghz": top - step * band + slope * (v - 0.9),
                "vgs_max_v": 1.5 + 0.01 * band * (1.4 - v) + 0.02 * (15 - band) * (v - 0.4),
                "vds_max_v": 1.5 + 0.01 * band * (1.4 - v) + 0.02 * (15 - band) * (v - 0.4),
                "vgd_max_v": 1.2 + 0.03 * band * (1.4 - v),
            })
        return results
    return run_points


def run_sweep(run_points, full):
    asked = []

    def recorded(points):
        asked.extend(points)
        return run_points(points)

    bench = vco_bench()
    results = bench.tuning_sweep(recorded, vco.control_points(1.8), 0.9, full)
    return bench, results, {(band, round(v, 3)) for band, v in asked}


def expected_points(centred, whole):
    controls = [round(v, 3) for v in vco.control_points(1.8)]
    points = {(band, v) for band in range(16) for v in (controls[0], controls[-1])}
    points |= {(band, 0.9) for band in centred}
    points |= {(band, v) for band in whole for v in controls}
    return points


@pytest.mark.parametrize("bank, centred, whole", [
    (synthetic_bank(), [5, 6, 7, 8], [7]),
    (synthetic_bank(slope=-0.19), [5, 6, 7, 8], [7]),
    (synthetic_bank(step=0.10), [2, 3, 4], [3]),
    (synthetic_bank(top=4.0), [0, 1, 2], [0]),
])
def test_subset_runs_the_ends_the_reaching_centres_and_the_kept_band(bank, centred, whole):
    _, results, asked = run_sweep(bank, full=False)
    assert asked == expected_points(centred, whole)
    assert len(results) == len(asked)


def test_full_sweep_runs_every_point_once():
    _, results, asked = run_sweep(synthetic_bank(), full=True)
    assert len(results) == len(asked) == 16 * 9


@pytest.mark.parametrize("bank", [synthetic_bank(), synthetic_bank(slope=-0.19), synthetic_bank(step=0.10),
                                  synthetic_bank(top=4.0)])
def test_subset_figures_equal_the_full_sweep(bank):
    figures = {}
    for full in (True, False):
        bench, results, _ = run_sweep(bank, full)
        curves = bench.curves_of(results)
        band, step, lower, higher = bench.lock_plan(curves, 0.9)
        figures[full] = {**bench.tuning_figures(curves), **bench.sweep_maxima(results), "band": band, "step": step,
                         "lower": lower, "higher": higher, "guess": vco.control_at(curves[band], vco.TARGET_GHZ)}
        assert bench.bounded_bands(results) == []
    assert figures[False] == pytest.approx(figures[True], rel=1e-12)


def test_subset_figures_known_answer():
    bench, results, _ = run_sweep(synthetic_bank(), full=False)
    curves = bench.curves_of(results)
    figures = bench.tuning_figures(curves)
    assert figures["range_low_ghz"] == pytest.approx(4.30 - 15 * 0.045 - 0.095)
    assert figures["range_high_ghz"] == pytest.approx(4.30 + 0.095)
    assert figures["band_overlap_mhz"] == pytest.approx(1e3 * (0.19 - 0.045))
    # vgs peaks in band 0 at the top of the range and vgd in band 15 at the bottom
    maxima = bench.sweep_maxima(results)
    assert maxima["vgs_sweep_max_v"] == pytest.approx(1.8)
    assert maxima["vgd_sweep_max_v"] == pytest.approx(1.65)
    band, step, lower, higher = bench.lock_plan(curves, 0.9)
    assert band == 7 and step == pytest.approx(0.045)
    assert vco.control_at(curves[band], 4.0) == pytest.approx(0.9 + 0.015 / 0.19)
    assert (lower, higher) == pytest.approx((0.9 - 0.0225 / 0.19, 0.9 + 0.0225 / 0.19))


def test_subset_without_a_reaching_band_stops_and_the_plan_fails():
    bench, results, asked = run_sweep(synthetic_bank(top=5.0), full=False)
    assert len(asked) == 32
    with pytest.raises(wave.WaveformError, match="no band reaches"):
        bench.lock_plan(bench.curves_of(results), 0.9)


def test_a_batch_that_comes_back_short_fails():
    bank = synthetic_bank()
    with pytest.raises(wave.WaveformError, match="got back others"):
        vco_bench().tuning_sweep(lambda points: bank(points[1:]), vco.control_points(1.8), 0.9)


def test_bounded_bands_flag_an_interior_extreme_or_stress_peak():
    bench = vco_bench()
    _, results, _ = run_sweep(synthetic_bank(), full=False)
    middle = next(r for r in results if r["band"] == 7 and abs(r["vctrl"] - 0.9) < 1e-9)
    middle["vgs_max_v"] = 2.5
    assert bench.bounded_bands(results) == [7]
    middle["vgs_max_v"] = 1.0
    middle["frequency_ghz"] = 5.0
    assert bench.bounded_bands(results) == [7]


def test_around_reads_the_point_or_its_neighbours():
    bench = vco_bench()
    controls = vco.control_points(1.8)
    assert bench.around(controls, 0.9) == pytest.approx([0.9])
    assert bench.around(controls, 0.95) == pytest.approx([0.9, 1.025])
    with pytest.raises(ValueError):
        bench.around(controls, 1.5)


@pytest.mark.parametrize("value, mode", [(None, "subset"), ("subset", "subset"), ("full", "full")])
def test_sweep_mode_from_the_environment(monkeypatch, value, mode):
    if value is None:
        monkeypatch.delenv("KUSLO_VCO_SWEEP", raising=False)
    else:
        monkeypatch.setenv("KUSLO_VCO_SWEEP", value)
    assert vco_bench().sweep_mode() == mode


@pytest.mark.parametrize("value", ["Full", "1", ""])
def test_a_garbled_sweep_mode_fails(monkeypatch, value):
    monkeypatch.setenv("KUSLO_VCO_SWEEP", value)
    with pytest.raises(ValueError, match="KUSLO_VCO_SWEEP"):
        vco_bench().sweep_mode()


def load_script(*parts):
    import importlib.util
    from pathlib import Path

    path = Path(__file__).parent.parent.joinpath(*parts)
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_tuning(path, results):
    lines = ["band,vctrl_v,frequency_ghz"] + [f"{r['band']},{r['vctrl']:.4f},{r['frequency_ghz']:.6f}" for r in results]
    path.write_text("\n".join(lines) + "\n")


def test_bank_tables_and_plot_take_the_full_sweep_alone(tmp_path):
    tables = load_script("tests", "cases", "make_bank_tables.py")
    plot = load_script("benches", "plot_tuning.py")
    for full in (True, False):
        _, results, _ = run_sweep(synthetic_bank(), full)
        path = tmp_path / f"tuning_{full}.csv"
        write_tuning(path, results)
        rows = tables.read_tuning(path)
        if full:
            tables.require_full_sweep(rows, path)
            assert {len(points) for points in plot.read_curves(path).values()} == {9}
        else:
            with pytest.raises(ValueError, match=r"bands \[0, 1, 2, 3, 4, 5, 6, 8, .*not the full sweep"):
                tables.require_full_sweep(rows, path)
            with pytest.raises(ValueError, match="not the full sweep"):
                plot.read_curves(path)


def test_bounded_bands_read_the_gate_drain_stress_too():
    bench = vco_bench()
    _, results, _ = run_sweep(synthetic_bank(top=4.0), full=False)
    assert bench.bounded_bands(results) == []
    next(r for r in results if r["band"] == 0 and abs(r["vctrl"] - 0.525) < 1e-9)["vgd_max_v"] = 1.3
    assert bench.bounded_bands(results) == [0]


def test_pairs_are_compared_at_one_level_even_when_a_repeat_rings_again(monkeypatch):
    bench = vco_bench()
    repeated = []
    # the below run passes only from level 3 on, whatever level it is started at
    def fake_simulate(header, netlist, band, vctrl, vdd, folder, name=None, bit_ohms=None, level=0, **others):
        repeated.append((name, level))
        reached = max(level, 3) if vctrl < 0.9 else level
        return {"band": band, "vctrl": vctrl, "bit_ohms": bit_ohms, "retries": reached,
                "frequency_ghz": 4.0 + 0.185 * (vctrl - 0.9) + 0.001 * reached}

    monkeypatch.setattr(bench.vco, "simulate", fake_simulate)
    below = {"band": 6, "vctrl": 0.85, "bit_ohms": 1e3, "retries": 0, "frequency_ghz": 3.99075}
    above = {"band": 6, "vctrl": 0.95, "bit_ohms": 1e3, "retries": 2, "frequency_ghz": 4.01125}
    kvco, pair = bench.matched_slope([below, above], "header", "netlist", 1.8, "folder", "lock")
    assert repeated == [("kvco_lock_below", 2), ("kvco_lock_above", 3)]
    assert [run["retries"] for run in pair] == [3, 3]
    assert kvco == pytest.approx(185.0)
    # read across the two levels it would have been 205 MHz/V
    assert bench.slope((below, above)) == pytest.approx(205.0)
