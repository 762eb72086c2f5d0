import math

import numpy as np
import pytest

from kuslo import blocks, wave

VDD = 1.8


def pulse(t, on, off, rise=20e-12):
    return VDD * np.clip((t - on) / rise + 0.5, 0, 1) * np.clip((off - t) / rise + 0.5, 0, 1)


# printed figures
def test_printed_reads_each_name_once():
    log = "icp_up = 3.3e-04\nnoise\nfilter_r = 9400\n"
    assert blocks.printed(log, ["icp_up", "filter_r"]) == {"icp_up": 3.3e-4, "filter_r": 9400.0}


@pytest.mark.parametrize("log", ["icp_up = 3.3e-04\n", "icp_up = 1\nicp_up = 2\nfilter_r = 1\n", "icp_up = nan\nfilter_r = 1\n"])
def test_printed_missing_twice_or_garbled_fails(log):
    with pytest.raises(wave.WaveformError):
        blocks.printed(log, ["icp_up", "filter_r"])


# PFD timing
def pfd_table(up_delay=100e-12, dn_delay=120e-12, pulse_width=270e-12):
    t = np.arange(0, 17.5e-9, 2e-12)
    ref = pulse(t, 10e-9, 14e-9)
    up_on, dn_on = 10e-9 + up_delay, 10e-9 + dn_delay
    off = max(up_on, dn_on) + pulse_width
    return {"time": t, "v(ref)": ref, "v(fb)": ref.copy(), "v(up)": pulse(t, up_on, off), "v(dn)": pulse(t, dn_on, off)}


def test_reset_pulse_and_delay_known_answer():
    timing = blocks.pulse_timing(pfd_table(), VDD)
    assert timing["reset_pulse"] == pytest.approx(270e-12, abs=2e-12)
    assert timing["pfd_delay"] == pytest.approx(110e-12, abs=2e-12)


@pytest.mark.parametrize("first, second", [(100e-12, 140e-12), (140e-12, 100e-12)])
def test_reset_pulse_counts_from_the_later_output(first, second):
    timing = blocks.pulse_timing(pfd_table(up_delay=first, dn_delay=second, pulse_width=200e-12), VDD)
    assert timing["reset_pulse"] == pytest.approx(200e-12, abs=2e-12)


def test_missing_pump_pulse_fails():
    table = pfd_table()
    table["v(dn)"] = np.zeros_like(table["time"])
    with pytest.raises(wave.WaveformError):
        blocks.pulse_timing(table, VDD)


# preset time constant
@pytest.mark.parametrize("start, final", [(0.4, 0.9), (1.4, 0.9)])
def test_time_constant_of_a_step_either_way(start, final):
    t = np.linspace(0, 640e-9, 6401)
    v = final + (start - final) * np.exp(-t / 60e-9)
    assert blocks.time_constant(t, v) == pytest.approx(60e-9, rel=0.01)


def test_time_constant_of_no_step_fails():
    t = np.linspace(0, 640e-9, 100)
    with pytest.raises(wave.WaveformError):
        blocks.time_constant(t, np.full_like(t, 0.9))


# divider
def divider_table(frequency, output_period, first_edge=0.8e-9):
    t = np.arange(0, blocks.divider_stop(frequency), 2e-12)
    drive = 0.2 * np.sin(2 * math.pi * frequency * t)
    edges = first_edge + output_period * np.arange(20)
    return {"time": t, "v(tankp)": VDD + drive, "v(tankn)": VDD - drive,
            "v(div_clk)": sum(pulse(t, edge, edge + output_period / 2) for edge in edges)}


def test_divider_at_one_thirty_second_passes_with_its_delay():
    result = blocks.divides(divider_table(5e9, 32 / 5e9), 5e9, VDD)
    assert result["correct"]
    assert result["delay"] == pytest.approx(0.8e-9 - 0.5 / 5e9, abs=3e-12)


@pytest.mark.parametrize("ratio", [16, 30, 34, 64])
def test_divider_at_another_ratio_fails(ratio):
    assert not blocks.divides(divider_table(5e9, ratio / 5e9), 5e9, VDD)["correct"]


def test_dead_divider_fails():
    table = divider_table(5e9, 32 / 5e9)
    table["v(div_clk)"] = np.zeros_like(table["time"])
    assert not blocks.divides(table, 5e9, VDD)["correct"]


@pytest.mark.parametrize("limit", [5.3e9, 7.77e9, 3.1e9])
def test_highest_division_finds_the_limit(limit):
    runs = []

    def run(frequencies):
        runs.append(len(frequencies))
        return [f <= limit for f in frequencies]

    found, unbounded = blocks.highest_division(run, 4.5e9, span=0.25, steps_up=8)
    assert not unbounded
    assert found <= limit
    assert found == pytest.approx(limit, abs=0.25 * 4.5e9 / 64 + 1)


def test_highest_division_reports_the_top_of_the_search():
    found, unbounded = blocks.highest_division(lambda frequencies: [True] * len(frequencies), 4.5e9, span=0.25, steps_up=8)
    assert unbounded and found == pytest.approx(3 * 4.5e9)


def test_divider_that_never_divides_fails():
    with pytest.raises(wave.WaveformError):
        blocks.highest_division(lambda frequencies: [False] * len(frequencies), 4.5e9)


# tuning lag
def stepped_vco(before=4.0e9, after=3.95e9, share=0.2, tau=40e-9, step=12e-9, stop=72e-9):
    t = np.arange(0, stop, 1e-12)
    lagging = np.where(t < step, before, after + share * (before - after) * np.exp(-(t - step) / tau))
    lagging = np.where((t >= step) & (share == 0), after, lagging)
    phase = np.cumsum(lagging) * 1e-12
    return t, np.sin(2 * math.pi * phase)


@pytest.mark.parametrize("before, after", [(4.0e9, 3.95e9), (3.95e9, 4.0e9)])
def test_tuning_lag_known_answer_either_way(before, after):
    t, differential = stepped_vco(before, after)
    share, tau = blocks.tuning_lag(t, differential, 12e-9, before, after)
    assert share == pytest.approx(0.2, abs=0.01)
    assert tau == pytest.approx(40e-9, rel=0.05)


def test_no_lag_gives_zero():
    t, differential = stepped_vco(share=0.0)
    assert blocks.tuning_lag(t, differential, 12e-9, 4.0e9, 3.95e9) == (0.0, 0.0)


def test_dead_vco_after_step_fails():
    t, differential = stepped_vco()
    differential[t > 20e-9] = 0.0
    with pytest.raises(wave.WaveformError):
        blocks.tuning_lag(t, differential, 12e-9, 4.0e9, 3.95e9)


def test_divider_runs_stop_on_a_whole_step():
    for frequency in (4.40326e9, 4.0e9, 6e9, 13.697e9):
        step, stop = blocks.divider_step(frequency), blocks.divider_stop(frequency)
        assert stop / step == pytest.approx(round(stop / step), abs=1e-6)
        assert stop >= 1e-9 + (blocks.DIVIDER_EDGES + 1) * blocks.DIVIDE / frequency
    assert blocks.divider_step(4.40326e9) == 5e-12
    assert blocks.divider_stop(4.40326e9) == pytest.approx(51.875e-9)
