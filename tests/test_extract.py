import importlib.util
import os
import pathlib
import subprocess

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


def merged_devices(text):
    return [extract.Device.parse(words) for words in extract.cards(text) if words[0].lower().startswith("x")]


def gate_cap_netlist(magic_text=None):
    ports, schematic = extract.schematic_devices(CASES / "gate_cap.spice", "gate_cap")
    magic_text = magic_text or (CASES / "gate_cap_magic.spice").read_text()
    drawn, capacitors = extract.magic_netlist(magic_text, ports)
    text, *_ = extract.netlist("gate_cap", ports, schematic, drawn, capacitors, "gate_cap.gds")
    return text, drawn


def test_every_nets_junction_area_is_kept():
    magic = (CASES / "pair_magic.spice").read_text()
    text, *_ = build(magic)
    ports, _ = extract.schematic_devices(CASES / "pair.spice", "pair")
    drawn, _ = extract.magic_netlist(magic, ports)
    assert extract.junction_totals(merged_devices(text)) == pytest.approx(extract.junction_totals(drawn))


def test_the_pair_halves_share_the_drawn_junctions_evenly():
    devices = {d.name: d for d in merged_devices(build((CASES / "pair_magic.spice").read_text())[0])}
    for key in ("ad", "as", "pd", "ps"):
        assert devices["xpairp"].get(key) == pytest.approx(devices["xpairn"].get(key))


def test_a_capacitor_keeps_both_junctions_on_its_one_net():
    text, drawn = gate_cap_netlist()
    totals = extract.junction_totals(merged_devices(text))
    assert totals["vss"] == pytest.approx(3.8)
    assert totals == pytest.approx(extract.junction_totals(drawn))


def test_parallel_devices_share_their_junctions_by_width():
    devices = {d.name: d for d in merged_devices(gate_cap_netlist()[0])}
    assert devices["xcap0"].get("ad") == pytest.approx(devices["xcap1"].get("ad")) == pytest.approx(0.95)
    assert devices["xswitch"].get("ad") == pytest.approx(0.33)
    assert devices["xswitch"].get("as") == pytest.approx(0.62)


def test_a_merge_that_moves_junction_area_between_nets_fails(monkeypatch):
    def swapped(drain, pieces):
        sums = junctions(drain, pieces)
        sums["ad"], sums["as"] = sums["as"], sums["ad"]
        return sums

    junctions = extract.junctions
    monkeypatch.setattr(extract, "junctions", swapped)
    with pytest.raises(extract.ExtractionError, match="moved junction area"):
        gate_cap_netlist()


# wiring capacitance printed for a block's nets
WIRES = """\
* wiring of a known answer
cwire0 up up_b 2f
cwire1 up vss 1.5f
cwire2 up_b vdd 0.25f
cwire3 dn vss 4e-15
"""


def test_each_nets_wiring_sums_its_capacitors():
    assert extract.wiring_of(WIRES, ("up", "up_b", "dn")) == pytest.approx({"up": 3.5, "up_b": 2.25, "dn": 4.0})


def test_a_net_with_no_wiring_fails():
    with pytest.raises(extract.ExtractionError, match="no wiring capacitance on sw_up_v"):
        extract.wiring_of(WIRES, ("up", "sw_up_v"))


def test_an_unreadable_wiring_card_fails():
    with pytest.raises(extract.ExtractionError, match="unreadable"):
        extract.wiring_of(WIRES + "cwire4 up dn lots\n", ("up",))


def test_the_extracted_pump_prints_its_inputs_and_drives():
    netlist = ROOT / "build" / "layout" / "charge_pump.spice"
    assert netlist.is_file(), f"{netlist} is missing; make extract writes it"
    wiring = extract.wiring_of(netlist.read_text(), extract.REPORTED["charge_pump"])
    assert set(wiring) == {"up", "up_b", "dn", "dn_b", "sw_up_v", "sw_up_d", "sw_dn_v", "sw_dn_d"}
    assert all(0.5 < value < 20.0 for value in wiring.values()), wiring


# the drawn core, against Magic's own flat extraction
GDS = ROOT / "build" / "layout" / "vco_core.gds"
RCFILE = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
FLAT = """\
gds read {gds}
load vco_core
flatten vco_core_reference
load vco_core_reference
select top cell
extract path {folder}
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice -p {folder} -o reference.spice
quit -noprompt
"""


@pytest.fixture(scope="module")
def drawn_core(tmp_path_factory):
    assert GDS.is_file(), f"{GDS} is missing; make layout draws it"
    folder = tmp_path_factory.mktemp("core")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE)],
                            input=FLAT.format(gds=GDS, folder=folder), text=True, capture_output=True, cwd=folder)
    reference = folder / "reference.spice"
    assert result.returncode == 0 and reference.is_file(), result.stdout[-2000:] + result.stderr[-2000:]

    ports, schematic = extract.schematic_devices(ROOT / "cells" / "vco_core.spice", "vco_core")
    text = extract.run_magic(GDS, "vco_core", folder)
    drawn, capacitors = extract.magic_netlist(text, ports)
    drawn, capacitors = extract.join_series(drawn, capacitors, extract.known_nets(ports, schematic))
    merged, *_ = extract.netlist("vco_core", ports, schematic, drawn, capacitors, str(GDS))
    flat, _ = extract.magic_netlist(reference.read_text(), ports)
    return merged_devices(merged), flat


def test_each_nets_junction_area_matches_a_flat_extraction(drawn_core):
    merged, flat = drawn_core
    have, want = extract.junction_totals(merged), extract.junction_totals(flat)
    assert set(have) == set(want)
    for net in want:
        assert have[net] == pytest.approx(want[net], rel=1e-5, abs=1e-6), net


def test_the_pair_halves_carry_equal_junctions(drawn_core):
    devices = {d.name: d for d in drawn_core[0]}
    for key in ("ad", "as", "pd", "ps"):
        assert devices["xpairp"].get(key) == pytest.approx(devices["xpairn"].get(key), rel=1e-6), key
