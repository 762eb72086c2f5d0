import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from kuslo import loop, model, wave

VDD = 1.8
STEP = 5e-12


def square(t, edges, width=4e-9, rise=50e-12):
    """A clock with rising edges (mid-swing) at the given times."""
    v = np.zeros_like(t)
    for edge in edges:
        v = np.maximum(v, np.clip((t - edge) / rise + 0.5, 0, 1) * np.clip((edge + width - t) / rise + 0.5, 0, 1))
    return VDD * v


def run(errors, current=-10e-3, flag=None):
    cycles = len(errors)
    t = np.arange(0, (cycles + 1) * loop.REFERENCE_PERIOD, STEP)
    reference = 2e-9 + loop.REFERENCE_PERIOD * np.arange(cycles)
    table = {
        "time": t,
        "v(ref_in)": square(t, reference),
        "v(div_clk)": square(t, reference + np.asarray(errors)),
        "v(xpll.vctrl)": np.full_like(t, 0.95),
        "v(xpll.vc1)": np.full_like(t, 0.95),
        "i(vsupply)": np.full_like(t, current),
        "i(vibias_meter)": np.full_like(t, 9.999e-6),
    }
    for name in ("up_late", "dn_late", "vctrl_high", "vctrl_low"):
        table[f"v({name})"] = np.zeros_like(t)
    if flag:
        inside = (t > reference[-5]) & (t < reference[-5] + 1e-9)
        table[f"v({flag})"][inside] = VDD
    return table


def test_lock_error_is_largest_magnitude_of_last_cycles():
    errors = [-1e-9, -500e-12, -200e-12] + [10e-12] * 30 + [-30e-12] + [5e-12] * 6
    figures = loop.lock_figures(run(errors), VDD)
    assert figures["lock_error"] == pytest.approx(30e-12, abs=0.5e-12)
    assert figures["errors"][0] == pytest.approx(-1e-9, abs=0.5e-12)
    assert figures["errors"][1] == pytest.approx(-500e-12, abs=0.5e-12)


@pytest.mark.parametrize("late, early", [(40e-12, -20e-12), (-40e-12, 20e-12)])
def test_lock_error_in_either_order_and_sign(late, early):
    errors = [0.0] * 10 + [late] * 20 + [early] * 12
    assert loop.lock_figures(run(errors), VDD)["lock_error"] == pytest.approx(40e-12, abs=0.5e-12)


def test_early_errors_before_window_do_not_count():
    errors = [2e-9] + [3e-12] * 40
    assert loop.lock_figures(run(errors), VDD)["lock_error"] == pytest.approx(3e-12, abs=0.5e-12)


def test_power_from_supply_current():
    figures = loop.lock_figures(run([0.0] * 40, current=-11e-3), VDD)
    assert figures["power"] == pytest.approx(VDD * 11e-3, rel=1e-6)


def test_flag_high_in_lock_is_seen():
    figures = loop.lock_figures(run([0.0] * 40, flag="dn_late"), VDD)
    assert figures["flags"] == {"up_late": False, "dn_late": True, "vctrl_high": False, "vctrl_low": False}


def test_missing_divider_edge_fails():
    table = run([0.0] * 40)
    t = table["time"]
    missing = (t > 2e-9 + 36 * loop.REFERENCE_PERIOD - 1e-9) & (t < 2e-9 + 36 * loop.REFERENCE_PERIOD + 5e-9)
    table["v(div_clk)"][missing] = 0.0
    with pytest.raises(wave.WaveformError, match="feedback edges"):
        loop.lock_figures(table, VDD)


def test_dead_divider_fails():
    table = run([0.0] * 40)
    table["v(div_clk)"] = np.zeros_like(table["time"])
    with pytest.raises(wave.WaveformError, match="did not run"):
        loop.lock_figures(table, VDD)


def test_short_run_fails():
    with pytest.raises(wave.WaveformError, match="cycles"):
        loop.lock_figures(run([0.0] * 20), VDD)


def levels(lines):
    values = {}
    for line in lines:
        for item in line.split()[1:]:
            name, value = item.split("=")
            values[name] = value
    return values


def test_start_state_sets_every_latch():
    values = levels(loop.start_state(0))
    for node in ("xpll.div2_p", "xpll.xdiv1.mp", "xpll.div4_p", "xpll.xdiv2.mp", "xpll.div4",
                 "xpll.xtspc1.q", "xpll.xtspc2.q", "xpll.xtspc3.q", "v(div_clk)"):
        assert any(node in name for name in values), node


def test_start_state_bits_reach_their_stages():
    zero, last = levels(loop.start_state(0)), levels(loop.start_state(31))
    assert zero["v(div_clk)"] == "0" and last["v(div_clk)"] == "{vdd}"
    assert zero["v(xpll.div2_p)"] == "{vdd}" and last["v(xpll.div2_p)"] == "{vdd-0.6}"
    assert zero["v(xpll.div4_p)"] == "{vdd-0.6}" and last["v(xpll.div4_p)"] == "{vdd}"
    only_first_tspc = levels(loop.start_state(4))
    assert only_first_tspc["v(xpll.div8)"] == "{vdd}" and only_first_tspc["v(xpll.div16)"] == "0"


def test_kept_band_nearest_and_slower_on_tie():
    spec = importlib.util.spec_from_file_location("pll", Path(__file__).parent.parent / "benches" / "pll.py")
    pll = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(pll)
    scan = {7: {"frequency_ghz": 4.02}, 8: {"frequency_ghz": 3.985}, 9: {"frequency_ghz": 3.94}}
    assert pll.kept_band(scan) == 8
    tie = {7: {"frequency_ghz": 4.01}, 8: {"frequency_ghz": 3.99}}
    assert pll.kept_band(tie) == 8
    assert pll.kept_band(dict(reversed(list(tie.items())))) == 8


# model comparison
def step_response(cycles=150, scale=1.0, c1_scale=None, offset=12e-12, c1_final=0.878):
    """A synthetic damped response to a -1 ns step, with a settling offset on both."""
    k = np.arange(cycles)
    shape = np.exp(-k / 18) * np.cos(k / 9)
    c1_scale = scale if c1_scale is None else c1_scale
    return {
        "errors": offset + scale * (-1e-9 - offset) * shape,
        "vc1": c1_final - c1_scale * 0.1 * np.exp(-k / 25) * np.sin(k / 7),
    }


def test_model_matching_itself_scores_zero():
    comparison = loop.model_error(step_response(), step_response())
    assert comparison == {"pfd": 0.0, "c1": 0.0, "worst": 0.0}


def test_settling_offset_alone_is_not_error():
    shifted = step_response(offset=0.0, c1_final=0.870)
    assert loop.model_error(step_response(), shifted)["worst"] < 2.0


def test_model_scaled_by_055_fails():
    comparison = loop.model_error(step_response(), step_response(scale=0.55))
    assert comparison["pfd"] == pytest.approx(45, abs=1)
    assert comparison["c1"] == pytest.approx(45, abs=1)
    assert comparison["worst"] > 20


def test_silent_model_fails():
    transistor = step_response()
    silent = {"errors": np.zeros(150), "vc1": np.full(150, 0.87)}
    assert loop.model_error(transistor, silent)["worst"] == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("pfd_scale, c1_scale, worse", [(1.0, 0.7, "c1"), (0.9, 1.0, "pfd")])
def test_worse_of_unequal_errors_in_either_order(pfd_scale, c1_scale, worse):
    model_response = step_response(scale=pfd_scale, c1_scale=c1_scale)
    comparison = loop.model_error(step_response(), model_response)
    other = "pfd" if worse == "c1" else "c1"
    assert comparison["worst"] == comparison[worse]
    assert comparison[worse] > comparison[other]
    assert comparison[worse] == pytest.approx(100 * (1 - min(pfd_scale, c1_scale)), abs=1)


@pytest.mark.parametrize("damage", ["missing", "short", "nan", "flat"])
def test_missing_or_garbled_response_fails(damage):
    transistor, model_response = step_response(), step_response()
    if damage == "missing":
        del model_response["vc1"]
    elif damage == "short":
        model_response["errors"] = model_response["errors"][:100]
    elif damage == "nan":
        transistor["vc1"][40] = np.nan
    else:
        transistor["errors"] = np.full(150, 3e-12)
    with pytest.raises(wave.WaveformError):
        loop.model_error(transistor, model_response)


def test_sampled_response_reads_c1_at_reference_edges():
    table = run([-1e-9] + [0.0] * 39)
    table["v(xpll.vc1)"] = 0.9 - 1e4 * table["time"]
    reference, errors = loop.phase_errors(table, VDD)
    sampled = loop.sampled_response(table, reference, errors)
    assert sampled["vc1"][3] == pytest.approx(0.9 - 1e4 * reference[3], abs=1e-9)
    assert sampled["start"][1] == pytest.approx(0.9 - 1e4 * (reference[0] - 1e-9), abs=1e-6)


def test_garbled_loop_waveform_fails(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("time v(ref_in)\n0 0\n1e-12 0.1\n2e-12 garbage\n")
    with pytest.raises(wave.WaveformError):
        wave.read_table(path, expect=loop.PROBES)


# model bench helpers
def bench():
    spec = importlib.util.spec_from_file_location("pll", Path(__file__).parent.parent / "benches" / "pll.py")
    pll = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(pll)
    return pll


@pytest.mark.parametrize("bandwidths, worse", [([2.4, 2.9], 0), ([2.9, 2.4], 1), ([3.0, 3.8], 1), ([3.8, 3.0], 0)])
def test_worse_offset_in_either_order(bandwidths, worse):
    assert bench().worse_offset(bandwidths) == worse


@pytest.mark.parametrize("low, high", [(4.03, 4.05), (4.05, 4.03)])
def test_band_step_is_the_larger_neighbour_step(low, high):
    scan = {6: {"frequency_ghz": 4.0 + (high - 4.0)}, 7: {"frequency_ghz": 4.0}, 8: {"frequency_ghz": 4.0 - (low - 4.0)}}
    assert bench().band_step_ghz(scan, 7) == pytest.approx(max(low, high) - 4.0)


def test_offset_voltages_sit_either_side_of_vmid():
    curve = [(0.4, 3.90), (0.9, 4.00), (1.4, 4.20)]
    below, above = bench().offset_voltages(curve, 0.9, 0.02)
    assert below == pytest.approx(0.8)
    assert above == pytest.approx(0.95)


def test_offset_outside_the_band_fails():
    with pytest.raises(wave.WaveformError):
        bench().offset_voltages([(0.4, 3.99), (0.9, 4.00), (1.4, 4.01)], 0.9, 0.02)


def test_filtered_deck_puts_the_filter_behind_the_source():
    text = "vcontrol vctrl 0 0.906700\nxvco vdd 0 outp outn cs tf vctrl vb_tail 0 b0 b1 b2 b3 vco_core\n"
    filtered = bench().filtered_deck(text, 0.9067)
    assert "vcontrol control_source 0 0.906700\n" in filtered
    assert "xloop_filter vctrl control_source 0 loop_filter\n" in filtered
    with pytest.raises(Exception, match="control source"):
        bench().filtered_deck(text, 0.9)


@pytest.mark.parametrize("levels", [(0, 1), (1, 0)])
def test_gain_pairs_share_one_tolerance_level_in_either_order(levels):
    pll = bench()
    reruns = []

    def fake_run(header, netlist, band, vctrl, vdd, folder, name=None, level=0, **_):
        reruns.append((name, level))
        return {"band": band, "vctrl": vctrl, "frequency_ghz": 4.0 + 0.2 * (vctrl - 0.9) + 0.004 * level, "level": level}

    pll.run_vco = fake_run
    jobs = [(7, 0.875, "kvco0_below"), (7, 0.925, "kvco0_above")]
    runs = [fake_run(None, None, 7, v, 1.8, None, level=level) for (_, v, _), level in zip(jobs, levels)]
    reruns.clear()
    assert pll.matched_slopes(runs, jobs, None, None, 1.8, None) == pytest.approx([200e6])
    assert reruns == [(jobs[levels.index(0)][2], 1)]


# calibration offset and lock search
def test_one_count_is_15625_khz():
    assert bench().COUNT_GHZ == pytest.approx(15.625e-3)


@pytest.mark.parametrize("step, offset", [(0.034, 0.0248125), (0.0386, 0.0271125)])
def test_band_offset_is_half_of_step_and_one_count(step, offset):
    assert bench().band_offset_ghz(step) == pytest.approx(offset, abs=1e-9)


@pytest.mark.parametrize("step", [0.0, -0.02, float("nan"), float("inf")])
def test_garbled_band_step_fails(step):
    with pytest.raises(wave.WaveformError):
        bench().band_offset_ghz(step)


def fake_vco(runs, shift=-0.009, slope=0.18, lift=0.0):
    """A VCO whose filtered runs read shift GHz off its unfiltered ones, with a linear gain in GHz/V."""

    def run(header, netlist, band, vctrl, vdd, folder, name=None, filtered=False, level=0, **_):
        runs.append((name, vctrl, filtered))
        mean = vctrl + (lift if filtered else 0.0)
        frequency = 4.0 + slope * (mean - 0.9) + (shift if filtered else 0.0)
        return {"band": band, "source": vctrl, "vctrl": mean, "frequency_ghz": frequency, "level": level}

    return run


@pytest.mark.parametrize("shift", [-0.009, 0.004])
def test_lock_search_finds_the_filtered_lock_point(shift):
    pll = bench()
    runs = []
    pll.run_vco = fake_vco(runs, shift=shift, lift=0.0003)
    first = pll.run_vco(None, None, 6, 0.9, 1.8, None)
    runs.clear()
    vctrl, frequency, lock_runs = pll.lock_voltage(None, None, 6, 1.8, None, first)
    assert vctrl == pytest.approx(0.9 - shift / 0.18, abs=1e-6)
    assert abs(frequency - 4.0) < pll.TOLERANCE_GHZ
    assert all(filtered for _, _, filtered in runs) and len(lock_runs) == len(runs)
    assert [name for name, _, _ in runs[:2]] == ["lock_b06_0", "lock_b06_1"]
    assert runs[1][1] - runs[0][1] == pytest.approx(0.05)


def test_lock_search_uses_the_unfiltered_curve_for_its_estimate():
    pll = bench()
    runs = []
    pll.run_vco = fake_vco(runs, shift=-0.009)
    first = pll.run_vco(None, None, 6, 0.9, 1.8, None)
    curve = [(0.4, 4.0 - 0.09), (1.4, 4.0 + 0.09)]
    runs.clear()
    pll.lock_voltage(None, None, 6, 1.8, None, first, known=curve)
    assert runs[0][1] == pytest.approx(0.92)


def test_lock_search_out_of_range_fails():
    pll = bench()
    pll.run_vco = fake_vco([], shift=-0.5)
    first = pll.run_vco(None, None, 6, 0.9, 1.8, None)
    with pytest.raises(wave.WaveformError, match="at best"):
        pll.lock_voltage(None, None, 6, 1.8, None, first)


def test_tuning_points_hold_the_lock_point_and_the_lag_target():
    pll = bench()
    runs = []
    pll.run_vco = fake_vco(runs)
    gain_jobs, futures = pll.loop_tuning(None, None, 6, 0.952, 0.652, 1.8, None)
    [future.result() for future in futures]
    voltages = sorted(v for _, v, filtered in runs if filtered)
    assert len(voltages) == len(pll.CURVE_OFFSETS) + 3 and 0.952 in voltages
    assert [job[1] for job in gain_jobs] == pytest.approx([0.927, 0.977])
    pair = sorted((v, name) for name, v, filtered in runs if name.startswith("kvco0_"))
    assert [name for _, name in pair] == ["kvco0_below", "kvco0_above"]
    assert [v for v, _ in pair] == pytest.approx([0.927, 0.977])
    assert voltages[0] == pytest.approx(0.502) and voltages[-1] == pytest.approx(1.402)
    assert ("lag_static", 0.652, False) in runs


# run pool
def test_pool_runs_the_first_priority_first():
    pll = bench()
    pool = pll.RunPool(1)
    started = []
    gate = __import__("threading").Event()
    blocker = pool.submit(pll.LATER, gate.wait, 5)
    later = pool.submit(pll.LATER, started.append, "later")
    first = pool.submit(pll.FIRST, started.append, "first")
    gate.set()
    blocker.result(), later.result(), first.result()
    assert started == ["first", "later"]


def test_pool_never_runs_more_than_its_workers():
    import threading
    import time

    pll = bench()
    pool = pll.RunPool(2)
    lock = threading.Lock()
    state = {"now": 0, "most": 0}

    def job():
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(0.01)
        with lock:
            state["now"] -= 1

    for future in [pool.submit(pll.LATER, job) for _ in range(8)]:
        future.result()
    assert state["most"] == 2


def test_pool_passes_a_failure_on():
    pll = bench()
    with pytest.raises(wave.WaveformError, match="dead"):
        pll.RunPool(1).submit(pll.FIRST, lambda: (_ for _ in ()).throw(wave.WaveformError("dead"))).result()


def test_pool_without_workers_fails():
    with pytest.raises(ValueError):
        bench().RunPool(0)


def test_closed_pool_cancels_what_has_not_started():
    import threading

    pll = bench()
    pool = pll.RunPool(1)
    gate = threading.Event()
    running = pool.submit(pll.FIRST, gate.wait, 5)
    waiting = pool.submit(pll.LATER, lambda: "ran")
    closer = threading.Thread(target=pool.close)
    while not running.running():
        pass
    closer.start()
    while not waiting.cancelled():
        pass
    gate.set()
    closer.join(5)
    assert not closer.is_alive()
    assert running.result() is True and waiting.cancelled()


def test_slope_jobs_number_from_first_and_stay_in_range():
    jobs = bench().slope_jobs(6, [0.8, 1.39], 1.8, "kvco", filtered=True, first=1)
    assert [name for _, _, name, _ in jobs] == ["kvco1_below", "kvco1_above", "kvco2_below", "kvco2_above"]
    assert jobs[0][1] == pytest.approx(0.775) and jobs[1][1] == pytest.approx(0.825)
    assert jobs[3][1] == pytest.approx(1.4) and jobs[2][1] == pytest.approx(1.35)


# both models against a stored transistor response
CASE = Path(__file__).parent / "cases" / "loop_response_typ.json"


def replay(**changes):
    """compare_models() on the stored loop bench run, with Kvco or both pump currents scaled."""
    case = json.loads(CASE.read_text())
    fields = dict(case["parameters"], n=int(case["parameters"]["n"]))
    fields["kvco"] *= changes.get("kvco", 1.0)
    for side in ("icp_up", "icp_dn"):
        fields[side] *= changes.get("icp", 1.0)
    transistor = {"errors": np.array(case["errors"]), "vc1": np.array(case["vc1"]), "start": tuple(case["start"])}
    tuning = model.TuningCurve(case["tuning_vctrl"], case["tuning_hz"])
    return loop.compare_models(transistor, model.LoopParameters(**fields), tuning, case["lock_vctrl"], case["span"],
                               case["reset_pulse"], case["propagation"])


def test_stored_response_agrees_with_both_models():
    comparison = replay()
    assert comparison["worst"] <= 20
    assert comparison["worst"] == max(comparison["time"]["worst"], comparison["linear"]["worst"])


@pytest.mark.parametrize("changes", [dict(kvco=2.0), dict(kvco=0.5), dict(icp=2.0), dict(icp=0.5)])
def test_a_wrong_gain_or_pump_current_fails_the_comparison(changes):
    comparison = replay(**changes)
    assert comparison["time"]["worst"] > 20 and comparison["linear"]["worst"] > 20


def test_the_time_model_follows_the_gain_it_is_given():
    case = json.loads(CASE.read_text())
    tuning = model.TuningCurve(case["tuning_vctrl"], case["tuning_hz"])
    doubled = tuning.scaled(case["lock_vctrl"], 2 * case["parameters"]["kvco"], case["span"])
    span = case["span"]
    slope = (doubled(case["lock_vctrl"] + span / 2) - doubled(case["lock_vctrl"] - span / 2)) / span
    assert slope == pytest.approx(2 * case["parameters"]["kvco"])


# the loop deck's levels
@pytest.mark.parametrize("failures, level", [(0, 0), (1, 1), (2, 2)])
def test_deck_moves_on_a_level_for_each_overflow(monkeypatch, failures, level):
    calls = []

    def fake_run(text, folder, name):
        calls.append(name)
        if len(calls) <= failures:
            raise loop.spice.SimulationError("ngspice reported 'Error: 1211.98 out of range for cosh' on loop.sp")
        return None, 10.0

    monkeypatch.setattr(loop.spice, "run", fake_run)
    assert loop.run_deck(lambda level: f"deck {level}", None, "loop") == (10.0, level)
    assert calls[-1] == ("loop" if level == 0 else f"loop_level{level}")


def test_deck_overflow_at_every_level_fails(monkeypatch):
    def fake_run(text, folder, name):
        raise loop.spice.SimulationError("ngspice reported 'Error: 900.1 out of range for cosh' on loop.sp")

    monkeypatch.setattr(loop.spice, "run", fake_run)
    with pytest.raises(loop.spice.SimulationError):
        loop.run_deck(lambda level: "deck", None, "loop")


def test_deck_stops_on_anything_but_the_overflow(monkeypatch):
    calls = []

    def fake_run(text, folder, name):
        calls.append(name)
        raise loop.spice.SimulationError("ngspice reported 'Error: timestep too small' on loop.sp")

    monkeypatch.setattr(loop.spice, "run", fake_run)
    with pytest.raises(loop.spice.SimulationError, match="timestep"):
        loop.run_deck(lambda level: "deck", None, "loop")
    assert calls == ["loop"]


def test_deck_states_its_level_method_and_step():
    text = loop.deck("header.spice", "cells.spice", Path("."), 6, 0.9, 1.8, 1e-9, 2e-8, [], "out.dat", level=1)
    assert ".options method=trap klu trtol=1" in text and "tran 5.000e-12" in text
    assert "method=gear" in loop.deck("h", "c", Path("."), 6, 0.9, 1.8, 1e-9, 2e-8, [], "o", level=2)
    last = loop.deck("h", "c", Path("."), 6, 0.9, 1.8, 1e-9, 2e-8, [], "o", level=3)
    assert ".options method=trap klu xmu=0.4" in last and "tran 5.000e-12" in last


def test_one_period_late_takes_each_sample_from_the_next_period():
    response = {"time": np.arange(4) * 8e-9, "errors": np.array([1.0, 2.0, 3.0, 4.0]), "vc1": np.array([5.0, 6.0, 7.0, 8.0])}
    late = loop.one_period_late(response)
    assert late["errors"].tolist() == [2.0, 3.0, 4.0] and late["vc1"].tolist() == [6.0, 7.0, 8.0]
    assert late["time"].tolist() == pytest.approx([0.0, 8e-9, 16e-9])
