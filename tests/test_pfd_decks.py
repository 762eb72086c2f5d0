"""Known answers for the pfd and pump_gain decks, run on behavioural stand-ins for the PFD and pump."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)

# An ideal PFD for the decks' own stimulus (reference edges at 2 ns and 10 ns, fb later by
# fb_shift): each output rises with its input and both fall reset_delay after the later one. The
# late flags follow the phase error against late_window directly.
STAND_INS = """
.subckt pfd vdd vss ref fb up up_b dn dn_b up_late dn_late
vup up 0 pulse(0 {vdd} {2n - 10p} 20p 20p {max(fb_shift, 0) + reset_delay - 20p} 8n)
bup_b up_b 0 v = {vdd} - v(up)
vdn dn 0 pulse(0 {vdd} {2n + fb_shift - 10p} 20p 20p {max(-fb_shift, 0) + reset_delay - 20p} 8n)
bdn_b dn_b 0 v = {vdd} - v(dn)
vref_late ref_late 0 pulse(0 {vdd} 2.6n 20p 20p 3.9n 8n)
bup_late up_late 0 v = {fb_shift > late_window ? vdd : 0}
bdn_late dn_late 0 v = {-fb_shift > late_window ? vdd : 0}
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 top bottom w=1 l=1
c1 top bottom {2f*w*l}
.ends

.subckt bias vdd vss pll_en ibias vb_tail vbn
rin ibias 0 1k
rvbn vbn 0 1k
rtail vb_tail 0 1k
.ends

* Each switch follows its input through a 1 kohm and switch_delay/1 kohm RC, and its current
* grows from nothing at threshold times vdd to the full current at vdd, so a gate too slow to
* pass the threshold leaves a dead zone. swing scales the gates' excursion as the decks see it,
* not the current.
.subckt charge_pump vdd vss vbn up up_b dn dn_b preset vctrl
rup up up_gate 1k
cup up_gate 0 {switch_delay/1k}
rdn dn dn_gate 1k
cdn dn_gate 0 {switch_delay/1k}
bsw_up_v sw_up_v 0 v = {vdd} - {swing}*v(up_gate)
bsw_up_d sw_up_d 0 v = {swing}*v(up_gate)
bsw_dn_v sw_dn_v 0 v = {swing}*v(dn_gate)
bsw_dn_d sw_dn_d 0 v = {vdd} - {swing}*v(dn_gate)
bout 0 vctrl i = {i_up/(vdd*(1 - threshold))}*max(v(up_gate) - {vdd*threshold}, 0)
+ - {i_dn/(vdd*(1 - threshold))}*max(v(dn_gate) - {vdd*threshold}, 0)
.ends
"""


def run_deck(tmp_path, deck, i_up=300e-6, i_dn=400e-6, reset_delay=200e-12, switch_delay=5e-12, threshold=0.0,
             swing=1.0, late_window=300e-12):
    """Run a bench deck on the stand-ins and return its printed figures and whether it declared an error."""
    text = (ROOT / "benches" / deck).read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"(?m)^\.include .*$", "", body)
    parameters = (f".param vdd={VDD} i_up={i_up} i_dn={i_dn} reset_delay={reset_delay} switch_delay={switch_delay} "
                  f"threshold={threshold} swing={swing} late_window={late_window}\n")
    (tmp_path / "run.sp").write_text(f"{title}\n{parameters}{STAND_INS}{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (tmp_path / "run.log").write_text(log)
    assert done.returncode == 0, log[-2000:]
    assert "No. of Data Rows" in log, "the deck ran no analysis"
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    declared_error = re.search(r"(?m)^error:", log) is not None
    return figures, declared_error


# pump_gain deck
def test_ideal_pump_reads_unit_gain_and_its_currents(tmp_path):
    figures, error = run_deck(tmp_path, "pump_gain.sp")
    assert not error
    assert figures["icp_up_ua"] == pytest.approx(300, rel=0.02)
    assert figures["icp_dn_ua"] == pytest.approx(400, rel=0.02)
    assert figures["pump_gain_min"] == pytest.approx(1.0, abs=0.05)
    assert figures["pump_gain_max"] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("i_up, i_dn, zero_charge_ps", [(300e-6, 400e-6, 200 / 3), (400e-6, 300e-6, -200 / 3)])
def test_zero_charge_point_on_either_side(tmp_path, i_up, i_dn, zero_charge_ps):
    # With fb late by s, up runs for the 200 ps reset and s, down for the reset alone, so
    # 300 uA (200 ps + s) = 400 uA 200 ps at s = 66.7 ps, and the mirror case at -66.7 ps.
    figures, error = run_deck(tmp_path, "pump_gain.sp", i_up=i_up, i_dn=i_dn)
    assert not error
    assert figures["zero_charge_ps"] == pytest.approx(zero_charge_ps, abs=1)
    assert figures["pump_gain_min"] == pytest.approx(1.0, abs=0.05)


def test_doubled_up_current_keeps_unit_gain(tmp_path):
    figures, error = run_deck(tmp_path, "pump_gain.sp", i_up=600e-6)
    assert not error
    assert figures["icp_up_ua"] == pytest.approx(600, rel=0.02)
    assert figures["pump_gain_min"] == pytest.approx(1.0, abs=0.05)


def test_dead_zone_reads_near_zero(tmp_path):
    figures, _ = run_deck(tmp_path, "pump_gain.sp", switch_delay=400e-12, threshold=0.5)
    assert figures["pump_gain_min"] < 0.1


def test_pump_with_its_sides_swapped_does_not_pass(tmp_path):
    figures, error = run_deck(tmp_path, "pump_gain.sp", i_up=-300e-6, i_dn=-400e-6)
    assert error and "pump_gain_min" not in figures


def test_pump_without_current_prints_no_gain(tmp_path):
    figures, error = run_deck(tmp_path, "pump_gain.sp", i_up=0, i_dn=0)
    assert error and "pump_gain_min" not in figures


# pfd deck
# Past 90% of the swing, the 20 ps ramps and the 5 ps RC take about 19 ps off the 50% width.
def test_pfd_deck_reads_overlap_gain_and_windows(tmp_path):
    figures, error = run_deck(tmp_path, "pfd.sp")
    assert not error
    assert figures["reset_pulse_ps"] == pytest.approx(200 - 19, abs=3)
    assert figures["pump_gain_min"] == pytest.approx(1.0, abs=0.05)
    assert figures["zero_charge_ps"] == pytest.approx(200 / 3, abs=1)
    assert figures["late_window_up_ps"] == pytest.approx(300, abs=2)
    assert figures["late_window_dn_ps"] == pytest.approx(300, abs=2)


def test_pfd_deck_longer_reset_reads_longer(tmp_path):
    figures, _ = run_deck(tmp_path, "pfd.sp", reset_delay=400e-12)
    assert figures["reset_pulse_ps"] == pytest.approx(400 - 19, abs=3)


def test_runt_at_the_switches_leaves_the_pulse_unprinted(tmp_path):
    figures, error = run_deck(tmp_path, "pfd.sp", swing=0.8)
    assert "reset_pulse_ps" not in figures
    assert not error
    assert figures["pump_gain_min"] == pytest.approx(1.0, abs=0.05)


def test_pfd_deck_dead_zone_reads_near_zero(tmp_path):
    figures, _ = run_deck(tmp_path, "pfd.sp", switch_delay=400e-12, threshold=0.5)
    assert figures["pump_gain_min"] < 0.1
