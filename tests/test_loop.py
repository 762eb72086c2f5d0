import importlib.util
from pathlib import Path

import numpy as np
import pytest

from kuslo import loop, wave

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
