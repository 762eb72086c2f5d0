import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "extract"
spec = importlib.util.spec_from_file_location("extract", ROOT / "layout" / "extract.py")
extract = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extract)


def build(magic_text):
    ports, schematic = extract.schematic_devices(CASES / "pair.spice", "pair")
    drawn, capacitors = extract.magic_netlist(magic_text, ports)
    return extract.netlist("pair", ports, schematic, drawn, capacitors, "pair.gds")


def cards(text):
    return {words[0]: words for words in extract.cards(text)}


def test_fingers_merge_back_into_the_schematic_devices():
    text, wiring, dropped, dropped_ff = build((CASES / "pair_magic.spice").read_text())
    devices = cards(text)
    assert devices["xpairp"][:6] == ["xpairp", "outp", "outn", "tf", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "w=6" in devices["xpairp"] and "nf=2" in devices["xpairp"]
    assert "m=3" in devices["xvar"]
    assert {"xfilterc0", "xfilterc1", "xbias"} <= set(devices)
    assert wiring == pytest.approx(8.75)
    assert dropped == 1 and dropped_ff == pytest.approx(0.2)


def test_junctions_follow_the_drain_net():
    text, *_ = build((CASES / "pair_magic.spice").read_text())
    words = dict(w.split("=") for w in cards(text)["xpairp"] if "=" in w)
    assert float(words["ad"]) == pytest.approx(0.9)
    assert float(words["as"]) == pytest.approx(1.74)


def test_substrate_is_the_ground_port():
    text, *_ = build((CASES / "pair_magic.spice").read_text())
    assert "vsubs" not in text.lower()


def test_a_missing_finger_fails():
    magic = (CASES / "pair_magic.spice").read_text().replace(
        "X3 tf outp outn VSUBS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.6 as=0.45 ps=3.3 w=3 l=0.15\n", "")
    with pytest.raises(extract.ExtractionError, match="xpairn"):
        build(magic)


def test_a_varactor_finger_short_fails():
    magic = (CASES / "pair_magic.spice").read_text().replace(
        "X8 outp vdd VSUBS sky130_fd_pr__cap_var_lvt w=2 l=0.5\n", "")
    with pytest.raises(extract.ExtractionError, match="xvar"):
        build(magic)


def test_a_device_on_the_wrong_net_fails():
    magic = (CASES / "pair_magic.spice").read_text().replace("X9 outp vdd", "X9 outn vdd")
    with pytest.raises(extract.ExtractionError, match="no schematic device"):
        build(magic)


def test_an_unlabelled_device_net_is_found():
    magic = (CASES / "pair_magic.spice").read_text().replace("X9 outp vdd", "X9 a_10_20# vdd")
    ports, schematic = extract.schematic_devices(CASES / "pair.spice", "pair")
    drawn, _ = extract.magic_netlist(magic, ports)
    known = extract.known_nets(ports, schematic)
    assert extract.unlabelled(drawn, known) == ["a_10_20#"]


def test_resistor_segments_join_in_series():
    magic = (CASES / "pair_magic.spice").read_text().replace(
        "X9 outp vdd VSUBS sky130_fd_pr__res_high_po_0p35 l=10\n",
        "X9 outp m1_5_5# VSUBS sky130_fd_pr__res_high_po_0p35 l=4\n"
        "X10 m1_5_5# vdd VSUBS sky130_fd_pr__res_high_po_0p35 l=6\nC9 m1_5_5# VSUBS 1f\n")
    ports, schematic = extract.schematic_devices(CASES / "pair.spice", "pair")
    drawn, capacitors = extract.magic_netlist(magic, ports)
    known = extract.known_nets(ports, schematic)
    drawn, capacitors = extract.join_series(drawn, capacitors, known)
    text, wiring, *_ = extract.netlist("pair", ports, schematic, drawn, capacitors, "pair.gds")
    assert "l=10" in cards(text)["xbias"]
    assert wiring == pytest.approx(9.75)
