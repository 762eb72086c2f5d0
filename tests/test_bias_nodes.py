import math
import re
from pathlib import Path

import numpy as np
import pytest

from kuslo import bias_nodes, spice

BOLTZMANN, KELVIN = 1.380649e-23, 300.15
CELL = Path(__file__).resolve().parent.parent / "cells" / "vco_core.spice"

# three taps and six varactors, one bank switch and the tail, in the project's device style
NETLIST = """* cells
.subckt vco_core vdd vss outp outn cs tf vctrl vb_tail preset b0 b1 b2 b3
xtail tf tailg vss vss sky130_fd_pr__nfet_01v8 w=520 l=1 nf=260 $ tail
xtailr vb_tail tailg vss sky130_fd_pr__res_high_po_0p35 l=195
xtailc0 vss tailg vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6
xbankp0 outp bankp0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xbankn0 outn bankn0 sky130_fd_pr__cap_mim_m3_1 w=4.47 l=4.47
xswitch0 bankp0 switchg0 bankn0 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4
xswitchr0 b0 switchg0 vss sky130_fd_pr__res_high_po_0p35 l=10
xswitchc0 switchg0 vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xbiasp0 bankp0 bitn0 vss sky130_fd_pr__res_high_po_0p35 l=49
xbiasn0 bankn0 bitn0 vss sky130_fd_pr__res_high_po_0p35 l=49
xladder2 vdd tap2 vss sky130_fd_pr__res_high_po_0p35 l=10
xladder1 tap2 tap1 vss sky130_fd_pr__res_high_po_0p35 l=10
xladder0 tap1 tap0 vss sky130_fd_pr__res_high_po_0p35 l=10
xladderb tap0 vss vss sky130_fd_pr__res_high_po_0p35 l=10
cwire1 tap1 vss 3.2f
"""
for side, tank in (("p", "outp"), ("n", "outn")):
    for tap in range(3):
        NETLIST += (f"xcouple{side}{tap} {tank} var{side}{tap} sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n"
                    f"xvar{side}{tap} var{side}{tap} vctrl vss sky130_fd_pr__cap_var_lvt w=2 l=0.5 m=13\n"
                    f"xvarr{side}{tap} var{side}{tap} tap{tap} vss sky130_fd_pr__res_high_po_0p35 l=21.5\n")
NETLIST += ".ends vco_core\n"


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def by_kind(nodes):
    kinds = {}
    for node in nodes:
        kinds.setdefault(node.kind, []).append(node)
    return kinds


# the node list follows the cell

def test_nodes_of_a_three_tap_cell(cells):
    kinds = by_kind(bias_nodes.bias_nodes(cells))
    assert [node.label for node in kinds["varactor"]] == ["varp0", "varp1", "varp2", "varn0", "varn1", "varn2"]
    assert [node.terminals for node in kinds["varactor"]][:1] == [(("xvarrp0", 0),)]
    assert {node.label: node.terminals for node in kinds["tap"]} == {
        f"tap{k}": ((f"xvarrp{k}", 1), (f"xvarrn{k}", 1)) for k in range(3)}
    assert all(node.loads_moved for node in kinds["tap"])
    assert [(node.label, node.terminals) for node in kinds["bank gate"]] == [("switchg0", (("xswitchr0", 1),))]
    channel = kinds["bank channel"][0]
    assert channel.nets == ("bankp0", "bankn0") and channel.terminals == (("xbiasp0", 0), ("xbiasn0", 0))
    assert [(node.label, node.terminals) for node in kinds["tail gate"]] == [("tailg", (("xtailr", 1),))]
    assert {node.kind for node in bias_nodes.bias_nodes(cells) if node.weighted} == {"varactor", "bank gate",
                                                                                     "bank channel"}


def test_nodes_of_the_project_core():
    kinds = by_kind(bias_nodes.bias_nodes(CELL))
    assert {kind: len(nodes) for kind, nodes in kinds.items()} == {
        "varactor": 8, "tap": 4, "bank gate": 4, "bank channel": 4, "tail gate": 1}
    # the preset switch feeds the tail gate too
    assert kinds["tail gate"][0].terminals == (("xtailr", 1), ("xtailsw", 2))


def test_cells_that_cannot_be_stepped_fail(cells, tmp_path):
    broken = tmp_path / "broken.spice"
    for old, new in (("xvarrp1 varp1 tap1", "xvarrp1 varx tap1"),            # a varactor node with no feed
                     ("xvarp0 varp0 vctrl vss sky130_fd_pr__cap_var_lvt", "xvarp0 vctrl varp0 vss sky130_fd_pr__cap"),
                     ("xtail tf tailg", "xtail cs tailg"),                 # no tail on tf
                     ("xswitchr0 b0 switchg0", "xswitchr0 b0 b1")):        # a gate on nothing but its port
        text = NETLIST.replace(old, new)
        if "sky130_fd_pr__cap_var_lvt" in old:
            text = re.sub(r"xvar\w+ var\w+ vctrl vss sky130_fd_pr__cap_var_lvt.*\n", "", text)
        broken.write_text(text)
        with pytest.raises(bias_nodes.BiasError):
            bias_nodes.bias_nodes(broken)


# stepped netlists

def test_stepped_netlists_move_the_feed_or_the_loads(cells, tmp_path):
    nodes = {node.label: node for node in bias_nodes.bias_nodes(cells)}
    text = bias_nodes.stepped_netlist(cells, tmp_path, nodes["varp1"], 0.01).read_text()
    assert "xvarrp1 varp1_feed tap1 vss sky130_fd_pr__res_high_po_0p35 l=21.5" in text
    assert "vstep_0_varp1 varp1 varp1_feed dc 0.01\n.ends vco_core" in text
    assert "xvarp1 varp1 vctrl" in text and "xcouplep1 outp varp1" in text
    text = bias_nodes.stepped_netlist(cells, tmp_path, nodes["tap1"], 0.01).read_text()
    assert "xvarrp1 varp1 tap1_load vss" in text and "xvarrn1 varn1 tap1_load vss" in text
    assert "xladder1 tap2 tap1 vss" in text and "cwire1 tap1 vss" in text
    assert "vstep_0_tap1 tap1_load tap1 dc 0.01" in text
    text = bias_nodes.stepped_netlist(cells, tmp_path, nodes["bankp0_bankn0"], -0.02).read_text()
    assert "vstep_0_bankp0 bankp0 bankp0_feed dc -0.02" in text and "vstep_1_bankn0 bankn0 bankn0_feed dc -0.02" in text
    assert "xswitch0 bankp0 switchg0 bankn0 vss" in text
    text = bias_nodes.stepped_netlist(cells, tmp_path, nodes["tailg"], 0.01).read_text()
    assert "xtailr vb_tail tailg_feed vss sky130_fd_pr__res_high_po_0p35 l=195" in text
    assert "xtail tf tailg vss vss" in text and "$ tail" in text


def test_a_stepped_node_sits_exactly_the_step_above_its_feed(tmp_path):
    # a resistive divider with a floating node on its tap, run through ngspice's operating point
    cells = tmp_path / "divider.spice"
    cells.write_text(".subckt vco_core top\nrtop top tap 10k\nrbottom tap 0 10k\nrfeed node tap 20k\ncnode node 0 1p\n"
                     ".ends vco_core\n")
    readings = {}
    for label, node in (("node", bias_nodes.BiasNode("node", "varactor", ("node",), (("rfeed", 0),))),
                        ("tap", bias_nodes.BiasNode("tap", "tap", ("tap",), (("rfeed", 1),), loads_moved=True))):
        stepped = bias_nodes.stepped_netlist(cells, tmp_path, node, 0.01)
        deck = (f"* stepped divider\n.include {stepped}\nvtop top 0 1\nxvco top vco_core\n"
                + spice.control_block(["op", "print v(xvco.node) v(xvco.tap)"]) + ".end\n")
        log, _ = spice.run(deck, tmp_path, f"op_{label}")
        text = log.read_text()
        readings[label] = {name: float(re.search(rf"v\(xvco\.{name}\) = (\S+)", text).group(1))
                           for name in ("node", "tap")}
    assert readings["node"] == pytest.approx({"node": 0.51, "tap": 0.5}, abs=1e-6)
    assert readings["tap"] == pytest.approx({"node": 0.51, "tap": 0.5}, abs=1e-6)


# sensitivities and their sum

def test_sensitivity_known_answer():
    # 0.485 MHz down for 10 mV up is -48.5 MHz/V
    assert bias_nodes.sensitivity(4.0, 4.0 - 0.485e-3, 0.01) == pytest.approx(-48.5e6, rel=1e-6)
    assert bias_nodes.sensitivity(4.0, 4.0 + 0.485e-3, -0.01) == pytest.approx(-48.5e6, rel=1e-6)


@pytest.mark.parametrize("base, stepped, step", [(float("nan"), 4.0, 0.01), (4.0, float("inf"), 0.01), (4.0, 4.0, 0.0),
                                                 (0.0, 4.0, 0.01), (4.0, None, 0.01)])
def test_sensitivity_refuses_garbled_runs(base, stepped, step):
    with pytest.raises(bias_nodes.BiasError):
        bias_nodes.sensitivity(base, stepped, step)


def test_the_varactor_nodes_must_cancel_vctrl(cells):
    nodes = bias_nodes.bias_nodes(cells)
    sensitivities = {node.label: -30e6 for node in nodes if node.kind == "varactor"}
    total = bias_nodes.varactor_sum(nodes, sensitivities)
    assert total == pytest.approx(-180e6)
    assert bias_nodes.check_sum(total, 183e6) == pytest.approx(3 / 183)
    for control in (-180e6, 90e6, 360e6, 0.0, float("nan")):
        with pytest.raises(bias_nodes.BiasError):
            bias_nodes.check_sum(total, control)
    del sensitivities["varn2"]
    with pytest.raises(bias_nodes.BiasError, match="varn2"):
        bias_nodes.varactor_sum(nodes, sensitivities)


def test_output_weights_split_a_channel_and_leave_out_taps_and_the_tail(cells):
    nodes = bias_nodes.bias_nodes(cells)
    sensitivities = {node.label: 1e6 * (index + 1) for index, node in enumerate(nodes)}
    weights = bias_nodes.output_weights(nodes, sensitivities)
    assert set(weights) == {"varp0", "varp1", "varp2", "varn0", "varn1", "varn2", "switchg0", "bankp0", "bankn0"}
    channel = sensitivities["bankp0_bankn0"]
    assert weights["bankp0"] == weights["bankn0"] == pytest.approx(channel / 2)
    without_gate = {label: value for label, value in sensitivities.items() if label != "switchg0"}
    for garbled in ({**sensitivities, "varp1": float("nan")}, without_gate):
        with pytest.raises(bias_nodes.BiasError):
            bias_nodes.output_weights(nodes, garbled)


# the weighted output's noise

def network_run(tmp_path, name, weights, core):
    cells = tmp_path / f"{name}.spice"
    cells.write_text(f".subckt vco_core a\n{core}.ends vco_core\n")
    control = spice.control_block(bias_nodes.noise_commands(name, "vin"))
    deck = (f"* weighted output, known answer\n.include {cells}\nxvco in vco_core\nvin in 0 dc 0 ac 1\n"
            + bias_nodes.weighted_source(weights) + control + ".end\n")
    spice.run(deck, tmp_path, name)
    return bias_nodes.read_noise(tmp_path / f"{name}.dat")


def test_one_resistor_on_a_node_reads_k_squared_four_kt_r(tmp_path):
    sensitivity, ohms = -48.5e6, 20e3
    frequency, density, contributions = network_run(tmp_path, "single", {"node": sensitivity},
                                                    f"rfeed node 0 {ohms:g}\n")
    expected = sensitivity ** 2 * 4 * BOLTZMANN * KELVIN * ohms
    assert density == pytest.approx(np.full_like(frequency, expected), rel=1e-3)
    assert set(contributions) == {"xvco.rfeed"}
    ssb = bias_nodes.ssb(frequency, density)
    at = np.argmin(np.abs(frequency - 1e6))
    assert ssb[at] == pytest.approx(expected / (2 * frequency[at] ** 2), rel=1e-3)
    assert 10 * math.log10(ssb[at]) == pytest.approx(-124.1, abs=0.05)


def test_two_nodes_on_one_resistor_add_coherently(tmp_path):
    core = "rfeed node 0 20k\nvlink node other 0\n"
    single = network_run(tmp_path, "alone", {"node": 50e6}, core)[1]
    together = network_run(tmp_path, "together", {"node": 25e6, "other": 25e6}, core)[1]
    opposed = network_run(tmp_path, "opposed", {"node": 25e6, "other": -25e6}, core)[1]
    assert together == pytest.approx(single, rel=1e-3)
    assert np.all(opposed < 1e-9 * single)
    # two resistors on the same two nodes add in power instead
    apart = network_run(tmp_path, "apart", {"node": 25e6, "other": 25e6}, "rfeed node 0 20k\nrother other 0 20k\n")[1]
    assert apart == pytest.approx(0.5 * single, rel=1e-3)


def test_the_weighted_output_refuses_garbled_gains_and_unknown_nets(cells, tmp_path):
    for weights in ({}, {"varp0": float("nan")}, {"varp0": float("inf")}):
        with pytest.raises(bias_nodes.BiasError):
            bias_nodes.weighted_source(weights)
    with pytest.raises(bias_nodes.BiasError, match="varp9"):
        bias_nodes.noise_deck(tmp_path / "header.spice", cells, 6, 0.89, 1.8, "noise", {"varp0": 1e6, "varp9": 1e6})


def test_garbled_noise_and_gain_files_fail(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text("frequency onoise_spectrum onoise_r.xvco.rfeed\n1e3 1e-3 1e-3\n1e4 nan nan\n")
    with pytest.raises(ValueError):
        bias_nodes.read_noise(path)
    path = tmp_path / "gain.dat"
    path.write_text("frequency gain_re\n1e3 1e6\n1e4 1e6\n")
    with pytest.raises(ValueError):
        bias_nodes.read_gain(path)
    path.write_text("frequency gain_re gain_im\n1e3 -1.2e8 0\n2.5e6 nan 1e7\n")
    with pytest.raises(ValueError):
        bias_nodes.read_gain(path)


def test_ssb_and_profile_refuse_what_they_cannot_use():
    frequency = np.logspace(3, 8, 51)
    assert bias_nodes.ssb(frequency, np.full(51, 2.0))[20] == pytest.approx(1.0 / frequency[20] ** 2)
    for density in (np.full(50, 1.0), np.r_[np.full(50, 1.0), -1.0], np.r_[np.full(50, 1.0), np.nan]):
        with pytest.raises(bias_nodes.BiasError):
            bias_nodes.ssb(frequency, density)
    with pytest.raises(bias_nodes.BiasError):
        bias_nodes.on_profile(frequency[10:], np.ones(41))


# tolerance levels

def fake_runs(levels):
    return {label: {"retries": level, "frequency_ghz": 4.0 + 1e-3 * level} for label, level in levels.items()}


def test_each_run_gets_a_baseline_at_its_own_level():
    level = bias_nodes.LEVEL
    repeats = []

    def rerun(label, at):
        repeats.append((label, at))
        return {"retries": at, "frequency_ghz": 4.0 + 1e-3 * at}

    others, baselines = bias_nodes.matched(fake_runs({"baseline": level, "varp1": level, "varp2": level + 1}), rerun)
    assert repeats == [("baseline", level + 1)]
    assert sorted(baselines) == [level, level + 1]
    assert all(bias_nodes.against_baseline((run, baselines)) == 0.0 for run in others.values())


def test_runs_at_a_level_where_the_baseline_rang_move_up():
    level = bias_nodes.LEVEL
    repeats = []

    def rerun(label, at):
        repeats.append((label, at))
        return {"retries": at, "frequency_ghz": 4.0 + 1e-3 * at}

    others, baselines = bias_nodes.matched(fake_runs({"baseline": level + 1, "varp1": level, "varp2": level + 1}), rerun)
    assert repeats == [("varp1", level + 1)]
    assert list(baselines) == [level + 1] and {run["retries"] for run in others.values()} == {level + 1}


def test_a_tap_is_compared_with_the_varactor_nodes_it_feeds(cells):
    nodes = bias_nodes.bias_nodes(cells)
    sensitivities = {node.label: -1e6 * (index + 1) for index, node in enumerate(nodes)}
    sums = bias_nodes.tap_sums(nodes, sensitivities)
    assert sums["tap1"] == (sensitivities["tap1"], sensitivities["varp1"] + sensitivities["varn1"])
    del sensitivities["varn2"]
    with pytest.raises(bias_nodes.BiasError):
        bias_nodes.tap_sums(nodes, sensitivities)


def test_the_tail_gate_is_read_against_a_baseline_of_its_own_length(cells, tmp_path, monkeypatch):
    # each stepped node moves the frequency by its own known slope, and the longer runs read 7 kHz apart
    slopes = {"varp0": -48.5e6, "tap0": -97e6, "switchg0": 0.3e6, "tailg": -11e6}
    calls = []

    def fake_simulate(header, netlist, band, vctrl, vdd, folder, name=None, settle=None, level=0, supply_step=0.0):
        calls.append((name, settle, level))
        label = name[len("bias_"):]
        shift = bias_nodes.STEP * slopes.get(label, 0.0) + 183e6 * (vctrl - 0.89) + 120e6 * supply_step
        offset = 7e3 if settle == bias_nodes.LONG_SETTLE else 0.0
        return {"frequency_ghz": 4.0 + 1e-9 * (shift + offset), "retries": level, "cpu_s": 1.0}

    monkeypatch.setattr(bias_nodes.vco, "simulate", fake_simulate)
    nodes = [node for node in bias_nodes.bias_nodes(cells) if node.label in slopes]
    read, cpu = bias_nodes.static_runs("header", cells, 6, 0.89, 1.8, tmp_path, nodes, supply=True)
    for label, slope in slopes.items():
        assert bias_nodes.against_baseline(read[label]) == pytest.approx(slope, rel=1e-6)
    assert bias_nodes.against_baseline(read["vctrl"]) == pytest.approx(183e6, rel=1e-6)
    assert bias_nodes.against_baseline(read["vdd_high"], bias_nodes.SUPPLY_STEP) == pytest.approx(120e6, rel=1e-6)
    settles = {name: settle for name, settle, _ in calls}
    assert settles["bias_tailg"] == settles["bias_baseline_long"] == bias_nodes.LONG_SETTLE
    assert settles["bias_varp0"] == settles["bias_baseline"] == bias_nodes.SETTLE
    assert cpu == len(calls) == len(slopes) + 5
    calls.clear()
    read, _ = bias_nodes.static_runs("header", cells, 6, 0.89, 1.8, tmp_path, nodes[:1], control=False)
    assert [name for name, _, _ in calls] == ["bias_baseline", f"bias_{nodes[0].label}"] and set(read) == {nodes[0].label}


@pytest.mark.parametrize("first", ["kuslo.vco_noise", "kuslo.bias_nodes", "kuslo.noise"])
def test_the_noise_modules_import_in_any_order(first):
    import subprocess
    import sys

    root = Path(__file__).resolve().parent.parent
    subprocess.run([sys.executable, "-c", f"import {first}"], cwd=root, check=True)
