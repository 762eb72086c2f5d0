import numpy as np
import pytest

from kuslo import vco, wave


def tank(frequency=4.0e9, amplitude=0.4, tail=3.5e-3, supply=6.0e-3, stop=16e-9, points_per_cycle=50):
    t = np.arange(int(stop * frequency * points_per_cycle) + 1) / (frequency * points_per_cycle)
    swing = amplitude * np.sin(2 * np.pi * frequency * t)
    return {
        "time": t,
        "v(outp)": 1.8 + swing,
        "v(outn)": 1.8 - swing,
        "i(vtail)": tail * (1 + 0.2 * np.sin(4 * np.pi * frequency * t)),
        "i(vcore)": -supply * np.ones_like(t),
    }


def test_measure_known_tank():
    result = vco.measure(tank(), 1.8)
    assert result["frequency_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert result["amplitude_v"] == pytest.approx(0.8, rel=5e-3)
    assert result["tail_ma"] == pytest.approx(3.5, rel=1e-2)
    assert result["core_power_mw"] == pytest.approx(1.8 * 6.0, rel=1e-3)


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
