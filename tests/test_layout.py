"""The drawn core: Magic's full rules, standing in while the kit's licon.16 rule flags every varactor finger, the pair's guard rings, and the count of drawn pieces."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "vco_core.gds"
RCFILE = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
VARACTOR = re.compile(r"^x\S+\s.*sky130_fd_pr__cap_var_lvt\s.*\bm=(\d+)", re.IGNORECASE | re.MULTILINE)
LICON16 = "All taps must be contacted (licon.16)"

REPORT = """
drc style drc(full)
drc check
drc catchup
foreach {why boxes} [drc listall why] { puts "DRC: [llength $boxes] $why" }
puts "DRC report done"
quit -noprompt
"""


def magic_drc(script, folder):
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE)], input=script + REPORT,
                            text=True, capture_output=True, cwd=folder)
    assert result.returncode == 0, result.stderr[-2000:]
    assert "DRC report done" in result.stdout, result.stdout[-2000:] + result.stderr[-2000:]
    counts = {}
    for line in result.stdout.splitlines():
        match = re.match(r"DRC: (\d+) (.*)$", line)
        if match:
            counts[match.group(2).strip()] = int(match.group(1))
    return counts


def test_the_drawn_core_breaks_only_licon16_once_a_varactor_finger(tmp_path):
    assert GDS.is_file(), f"{GDS} is missing; make layout builds it"
    fingers = sum(int(m) for m in VARACTOR.findall((ROOT / "cells" / "vco_core.spice").read_text()))
    assert fingers == 104
    counts = magic_drc(f"gds read {GDS}\nload vco_core\nflatten vco_core_flat\nload vco_core_flat\nselect top cell\n",
                       tmp_path)
    assert counts == {LICON16: fingers}


def test_the_kits_own_varactor_breaks_licon16_once_a_finger(tmp_path):
    script = """
cellname rename (UNNAMED) varactor_alone
load varactor_alone
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_var_lvt v1 {*}[dict merge [sky130::sky130_fd_pr__cap_var_lvt_defaults] {w 2 l 0.5 nf 13}]
select top cell
"""
    counts = magic_drc(script, tmp_path)
    assert counts.get(LICON16) == 13


def test_each_pair_guard_ring_is_strapped_in_metal1():
    import klayout.db as db

    assert GDS.is_file(), f"{GDS} is missing; make layout builds it"
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    region = lambda layer, kind: db.Region(top.begin_shapes_rec(layout.layer(layer, kind))).merged()
    tap, mcon, metal1 = region(65, 44), db.Region(top.begin_shapes_rec(layout.layer(67, 44))), region(68, 20)
    # the twelve-finger pair's rings span 3.425 to 10.495 um either side of the axis
    for middle in (-6.96, 6.96):
        frame = db.Region(db.DBox(middle - 3.6, 275.8, middle + 3.6, 284.2).to_itype(layout.dbu))
        ring = tap & frame
        assert ring.area() * layout.dbu ** 2 > 4.0
        assert (ring - metal1).is_empty(), f"the ring of the pair device at x = {middle} is not covered in metal1"
        assert mcon.inside(frame).interacting(ring).count() >= 60


def test_the_drawn_core_holds_the_schematics_pieces():
    import klayout.db as db

    assert GDS.is_file(), f"{GDS} is missing; make layout builds it"
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    region = lambda layer, kind: db.Region(top.begin_shapes_rec(layout.layer(layer, kind))).merged()
    gates = (region(66, 20) & region(65, 20)).count()
    mims, strips = region(89, 44).count(), region(66, 13).count()

    schematic = (ROOT / "cells" / "vco_core.spice").read_text()
    fingers = sum(int(n) for n in re.findall(r"^x\S+\s.*sky130_fd_pr__[np]fet_01v8\s.*\bnf=(\d+)", schematic,
                                             re.IGNORECASE | re.MULTILINE))
    capacitors = len(re.findall(r"^x\S+\s.*sky130_fd_pr__cap_mim_m3_1\s", schematic, re.IGNORECASE | re.MULTILINE))
    assert (fingers, capacitors) == (377, 48)
    # the bank bias and tail gate resistors are drawn in five strips each, the tap filters in twenty
    assert (gates, mims, strips) == (377, 48, 142)
