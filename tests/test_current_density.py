"""The drawn blocks' current paths against the kit's electromigration ratings at 110 C."""

import math
import os
import pathlib
import re
import shutil
import subprocess
from collections import defaultdict

import klayout.db as db
import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "vco_core.gds"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LEF = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

TAIL_MA = 5.0
HOT_C = 110.0

# The LEF rates average current at 90 C and gives no temperature law. We carry each rating to 110 C
# at the same lifetime with Black's equation, MTTF ~ J^-n exp(Ea/kT), so a rating scales by
# exp(Ea/(n k) (1/T110 - 1/T90)). Our choice is Black's own n = 2 and Ea = 0.9 eV for aluminium,
# which gives 0.472. With n = 1 the factor is 0.223, and the nine via4 cuts of the tf landing would
# rate 4.99 mA, just under the 5 mA tail.
ACTIVATION_EV = 0.9
EXPONENT = 2.0
BOLTZMANN_EV = 8.617333262e-5

METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
STACK = [("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4"),
         ("met4", "via4", "met5")]
LABELS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4", (72, 5): "met5"}
DIFF, POLY, CAPM, POLY_RESISTOR = (65, 20), (66, 20), (89, 44), (66, 13)

# floorplan of the drawn core, in um
PAIR_Y = 280.0
PAIRS = {-1: (-10.3, 275.9, -3.6, 284.1), 1: (3.6, 275.9, 10.3, 284.1)}
TAIL = (-40.0, 157.0, 40.0, 181.0)
TRUNK_TOP = 179.45

# (net, what, layer, window, direction of the current), each leg sized for the whole tail current
LEGS = [
    ("tf", "metal5 from the filter coil to the landing", "met5", (-2.42, 134.4, 2.42, 151.68), "y"),
    ("tf", "metal4 landing", "met4", (-2.3, 151.8, 2.3, 156.4), "x"),
    ("tf", "metal4 landing", "met4", (-2.3, 151.8, 2.3, 156.4), "y"),
    ("tf", "metal3 landing", "met3", (-2.2, 151.9, 2.2, 156.3), "x"),
    ("tf", "metal3 trunk", "met3", (-2.2, 151.9, 2.2, TRUNK_TOP), "y"),
    ("vss", "left metal3 spine", "met3", (-41.7, 157.75, -37.4, 185.5), "y"),
    ("vss", "right metal3 spine", "met3", (37.4, 157.75, 41.7, 185.5), "y"),
    ("vss", "metal3 strap over the tail", "met3", (-41.7, 179.85, 41.7, 185.5), "x"),
    ("vss", "metal3 line to the port", "met3", (1.6, 185.5, 5.6, 260.0), "y"),
    ("cs", "metal3 plate between the pair's sources", "met3", (-10.675, 280.15, 10.675, 282.95), "x"),
    ("outp", "metal3 plate from the drains to the bus", "met3", (-30.0, 277.05, -3.245, 279.85), "x"),
    ("outn", "metal3 plate from the drains to the bus", "met3", (3.245, 277.05, 30.0, 279.85), "x"),
    ("outp", "metal4 bus from the port to the landing", "met4", (-30.0, 240.0, -27.0, 277.05), "y"),
    ("outn", "metal4 bus from the port to the landing", "met4", (27.0, 240.0, 30.0, 277.05), "y"),
]

# (net, what, cut, window), each array carrying the whole tail current
ARRAYS = [
    ("tf", "via4 from the tf metal5 to the landing", "via4", (-2.5, 151.6, 2.5, 156.6)),
    ("tf", "via3 from the landing to the trunk", "via3", (-2.5, 151.6, 2.5, 156.6)),
    ("outp", "via3 from the drain plate to the bus", "via3", (-30.0, 277.05, -27.0, 279.85)),
    ("outn", "via3 from the drain plate to the bus", "via3", (27.0, 277.05, 30.0, 279.85)),
]

# (net, window, current, layers that carry it along a column, the column's cuts, the cut it leaves by)
TERMINALS = [
    ("tf", TAIL, TAIL_MA, ("met1",), ("mcon", "via"), "via"),
    ("vss", TAIL, TAIL_MA, ("met1",), ("mcon", "via"), "via"),
    ("outp", PAIRS[-1], TAIL_MA, ("met1", "met2"), ("mcon", "via", "via2"), "via2"),
    ("cs", PAIRS[-1], TAIL_MA, ("met1", "met2"), ("mcon", "via", "via2"), "via2"),
    ("outn", PAIRS[1], TAIL_MA, ("met1", "met2"), ("mcon", "via", "via2"), "via2"),
    ("cs", PAIRS[1], TAIL_MA, ("met1", "met2"), ("mcon", "via", "via2"), "via2"),
]


def resistances():
    """Sheet resistance of each metal and resistance of one cut, in ohms, from the LEF."""
    found = {}
    for name, body in re.findall(r"^LAYER (\S+)\s*$(.*?)^END \1\s*$", LEF.read_text(), re.MULTILINE | re.DOTALL):
        match = re.search(r"^\s*RESISTANCE (RPERSQ )?([\d.]+) ;", body, re.MULTILINE)
        if match:
            found[name] = float(match.group(2))
    missing = [name for name in list(CUTS) + list(METALS) if name not in found]
    assert not missing, f"no RESISTANCE for {', '.join(missing)} in {LEF}"
    return found


def derating():
    kelvin = lambda celsius: celsius + 273.15
    rated = ratings()["rated_c"]
    return math.exp(ACTIVATION_EV / (EXPONENT * BOLTZMANN_EV) * (1 / kelvin(HOT_C) - 1 / kelvin(rated)))


def ratings():
    assert LEF.is_file(), f"{LEF} is missing"
    found, temperatures = {}, set()
    for name, body in re.findall(r"^LAYER (\S+)\s*$(.*?)^END \1\s*$", LEF.read_text(), re.MULTILINE | re.DOTALL):
        match = re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+) ;\s*#\s*(mA per via|mA/um).*?Tj = (\d+)", body)
        if match:
            found[name] = float(match.group(1))
            temperatures.add(int(match.group(3)))
    missing = [name for name in list(CUTS) + [m for m in METALS if m != "li1"] if name not in found]
    assert not missing, f"no DCCURRENTDENSITY for {', '.join(missing)} in {LEF}"
    assert len(temperatures) == 1, f"ratings at several temperatures: {temperatures}"
    found["rated_c"] = temperatures.pop()
    return found


@pytest.fixture(scope="module")
def rating():
    factor = derating()
    return {name: value * factor for name, value in ratings().items() if name != "rated_c"}


class Drawn:
    """The flattened core with its nets traced from their port labels over the metal stack."""

    def __init__(self, path):
        self.path = path
        self.layout = db.Layout()
        self.layout.read(str(path))
        top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        region = lambda key: db.Region(top.begin_shapes_rec(self.layout.layer(*key)))
        self.metal = {name: region(key).merged() for name, key in METALS.items()}
        self.cut = {name: region(key) for name, key in CUTS.items()}
        self.diff, self.poly = region(DIFF).merged(), region(POLY).merged()
        self.licon = region(LICON).inside(self.diff)
        # a resistor's ends: the contacts on a poly piece that carries a poly resistor marker
        self.resistors = self.poly.interacting(region(POLY_RESISTOR))
        self.heads = region(LICON).inside(self.resistors)
        self.gates = [gate.bbox() for gate in (self.diff & self.poly).merged().each() if gate.is_box()]
        # a via3 over capm is the MIM's top contact and does not join metal3
        self.cut["via3"] = self.cut["via3"].not_interacting(region(CAPM))
        self.labels = defaultdict(list)
        for key, layer in LABELS.items():
            texts = top.begin_shapes_rec(self.layout.layer(*key))
            while not texts.at_end():
                shape = texts.shape()
                if shape.is_text():
                    self.labels[shape.text.string].append((layer, texts.trans() * db.Point(shape.text.x, shape.text.y)))
                texts.next()
        self.nets = {}

    def box(self, window):
        return db.Region(db.DBox(*window).to_itype(self.dbu))

    def net(self, name):
        if name not in self.nets:
            assert self.labels.get(name), f"no label {name} in {self.path}"
            pieces = {layer: db.Region() for layer in METALS}
            for layer, point in self.labels[name]:
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                pieces[layer] += self.metal[layer].interacting(probe)
            sizes = None
            while sizes != [p.count() for p in pieces.values()]:
                sizes = [p.count() for p in pieces.values()]
                for lower, cut, upper in STACK:
                    joined = self.cut[cut].interacting(pieces[lower]) + self.cut[cut].interacting(pieces[upper])
                    pieces[lower] = (pieces[lower] + self.metal[lower].interacting(joined)).merged()
                    pieces[upper] = (pieces[upper] + self.metal[upper].interacting(joined)).merged()
            cuts = {cut: self.cut[cut].interacting(pieces[lower]).interacting(pieces[upper])
                    for lower, cut, upper in STACK}
            self.nets[name] = (pieces, cuts)
        return self.nets[name]

    def profile(self, regions, window, along):
        """Total width of the regions inside the window, across a current that runs `along` x or y, as
        (start, end, width) spans of the window in um."""
        frame = db.DBox(*window).to_itype(self.dbu)
        pieces = [region & db.Region(frame) for region in regions]
        axis = 1 if along == "y" else 0
        low, high = (frame.bottom, frame.top) if axis else (frame.left, frame.right)
        stops = {low, high}
        for piece in pieces:
            for polygon in piece.each():
                points = list(polygon.each_point_hull())
                for hole in range(polygon.holes()):
                    points += list(polygon.each_point_hole(hole))
                stops |= {p.y if axis else p.x for p in points}
        stops = sorted(s for s in stops if low <= s <= high)
        spans = []
        for a, b in zip(stops, stops[1:]):
            middle = (a + b) // 2
            line = db.Box(frame.left, middle, frame.right, middle + 1) if axis else \
                db.Box(middle, frame.bottom, middle + 1, frame.top)
            spans.append((a * self.dbu, b * self.dbu, sum((p & db.Region(line)).area() for p in pieces) * self.dbu))
        return spans

    def cross_section(self, regions, window, along):
        return min(width for *_, width in self.profile(regions, window, along))

    def count(self, cuts, window):
        return cuts.inside(self.box(window)).count()

    def grid(self, cuts, window):
        inside = list(cuts.inside(self.box(window)).each())
        return len({p.bbox().center().x for p in inside}), len({p.bbox().center().y for p in inside})


@pytest.fixture(scope="module")
def drawn():
    assert GDS.is_file(), f"{GDS} is missing; make layout draws it"
    return Drawn(GDS)


def needed(current, per_cut):
    return math.ceil(current / per_cut - 1e-9)


def test_the_lef_ratings_and_their_derating():
    values = ratings()
    assert values["rated_c"] == 90
    assert values["via4"] == pytest.approx(2.49)
    assert derating() == pytest.approx(0.4721, abs=1e-4)
    assert values["via4"] * derating() < TAIL_MA / 4
    assert 9 * values["via4"] * derating() ** 2 == pytest.approx(4.99, abs=0.01)


@pytest.mark.parametrize("net, what, layer, window, along", LEGS, ids=[f"{leg[0]}: {leg[1]} {leg[4]}" for leg in LEGS])
def test_each_wire_carries_the_tail_current(drawn, rating, net, what, layer, window, along):
    pieces, _ = drawn.net(net)
    width = drawn.cross_section([pieces[layer]], window, along)
    assert width * rating[layer] >= TAIL_MA, f"{net} {what}: {width:.3f} um of {layer} carries {width * rating[layer]:.2f} mA"


@pytest.mark.parametrize("net, what, cut, window", ARRAYS, ids=[f"{a[0]}: {a[1]}" for a in ARRAYS])
def test_each_layer_change_has_an_array_for_the_tail_current(drawn, rating, net, what, cut, window):
    _, cuts = drawn.net(net)
    count = drawn.count(cuts[cut], window)
    columns, rows = drawn.grid(cuts[cut], window)
    assert count >= needed(TAIL_MA, rating[cut]), f"{net} {what}: {count} cuts carry {count * rating[cut]:.2f} mA"
    assert columns >= 3 and rows >= 3, f"{net} {what}: {columns} x {rows} cuts"


def test_the_tf_landing_is_at_least_4_um(drawn):
    pieces, cuts = drawn.net("tf")
    for lower, cut, upper in (("met3", "via3", "met4"), ("met4", "via4", "met5")):
        middle = cuts[cut].inside(drawn.box((-2.5, 151.6, 2.5, 156.6))).bbox().to_dtype(drawn.dbu).center()
        square = (middle.x - 2.0, middle.y - 2.0, middle.x + 2.0, middle.y + 2.0)
        for layer in (lower, upper):
            for along in "xy":
                assert drawn.cross_section([pieces[layer]], square, along) >= 4.0, f"{layer} under the {cut} array"


def columns(drawn, net, window):
    """The net's contact columns on the diffusion, each with the count of gates beside it."""
    pieces, _ = drawn.net(net)
    frame = drawn.box(window)
    gates = list((drawn.diff & drawn.poly & frame).each())
    found = []
    for column in (pieces["met1"] & frame).interacting(drawn.diff & frame).each():
        box = column.bbox()
        middle = box.center().x
        beside = [g for g in gates if g.bbox().top > box.bottom and g.bbox().bottom < box.top
                  and (0 <= g.bbox().left - middle <= 0.5 / drawn.dbu or 0 <= middle - g.bbox().right <= 0.5 / drawn.dbu)]
        stripe = (drawn.diff & frame).interacting(db.Region(column)).bbox()
        found.append((db.Region(column), box, len(beside), stripe))
    return found, len(gates)


@pytest.mark.parametrize("net, window, current, conductors, cuts, leaves", TERMINALS,
                         ids=[f"{t[0]} at {t[1][0]:g},{t[1][1]:g}" for t in TERMINALS])
def test_each_finger_column_carries_its_share(drawn, rating, net, window, current, conductors, cuts, leaves):
    pieces, net_cuts = drawn.net(net)
    found, gates = columns(drawn, net, window)
    assert found and gates, f"no contact columns of {net} in {window}"
    assert sum(beside for *_, beside, _ in found) == gates, f"{net}: the columns do not border every gate once"
    per_finger = current / gates
    for column, box, beside, stripe in found:
        share = per_finger * beside
        here = (box.left * drawn.dbu, box.bottom * drawn.dbu)
        reach = db.Region(db.Box(box.left, min(box.bottom, stripe.bottom), box.right, max(box.top, stripe.top)))
        for cut in cuts:
            count = net_cuts[cut].interacting(reach if cut != "mcon" else column).inside(reach).count()
            assert count >= needed(share, rating[cut]), \
                f"{net} column at {here}: {count} {cut} cuts for {share:.3f} mA"

        # Current gathered on the diffusion beyond the cuts the column leaves by runs along the
        # column to them, and each span is held to the current at its end nearer the cuts.
        exits = net_cuts[leaves].inside(reach).bbox().to_dtype(drawn.dbu)
        assert not exits.empty(), f"{net} column at {here} has no {leaves}"
        bottom, top = stripe.bottom * drawn.dbu, stripe.top * drawn.dbu
        for start, end in ((exits.top, top), (bottom, exits.bottom)):
            if end <= start:
                continue
            frame = (box.left * drawn.dbu - 0.1, start, box.right * drawn.dbu + 0.1, end)
            for a, b, width in drawn.profile([pieces[layer] for layer in conductors], frame, "y"):
                gathered = (top - a) if start == exits.top else (b - bottom)
                carried = share * gathered / (top - bottom)
                assert width * rating["met1"] >= carried, \
                    f"{net} column at {here}, {a:.3f} to {b:.3f} um: {width:.3f} um for {carried:.3f} mA"


@pytest.mark.parametrize("net, near, far", [("tf", 2.3, 37.0), ("vss", 2.7, 41.7)])
def test_each_tail_row_carries_its_share(drawn, rating, net, near, far):
    pieces, cuts = drawn.net(net)
    frame = drawn.box(TAIL)
    straps = [s for s in (pieces["met2"] & frame).each() if s.bbox().width() * drawn.dbu > 20.0]
    assert len(straps) == 10, f"{len(straps)} {net} straps in the tail"
    share = TAIL_MA / len(straps)
    for strap in straps:
        box = strap.bbox().to_dtype(drawn.dbu)
        here = (round(box.left, 2), round(box.bottom, 2))
        width = drawn.cross_section([pieces["met2"]], (box.left, box.bottom, box.right, box.top), "x")
        assert width * rating["met2"] >= share, f"{net} strap at {here}: {width:.3f} um"
        count = drawn.count(cuts["via2"], (box.left, box.bottom, box.right, box.top))
        assert count >= needed(share, rating["via2"]), f"{net} strap at {here}: {count} via2 cuts"
        side = 1 if box.center().x > 0 else -1
        x1, x2 = sorted((side * near, side * far))
        stripe = drawn.cross_section([pieces["met3"]], (x1, box.bottom - 0.5, x2, box.top + 0.5), "x")
        assert stripe * rating["met3"] >= share, f"{net} metal3 over the strap at {here}: {stripe:.3f} um"


def test_every_path_holds_the_derated_ratings(drawn, rating):
    """A summary of the narrowest point on each path, for the record."""
    lines = []
    for net, what, layer, window, along in LEGS:
        width = drawn.cross_section([drawn.net(net)[0][layer]], window, along)
        lines.append(f"{net:5} {what} ({along}): {width:.2f} um of {layer}, {width * rating[layer]:.1f} mA")
    for net, what, cut, window in ARRAYS:
        count = drawn.count(drawn.net(net)[1][cut], window)
        lines.append(f"{net:5} {what}: {count} cuts, {count * rating[cut]:.1f} mA")
    print("\n".join(lines))
    assert len(lines) == len(LEGS) + len(ARRAYS)



# Tail current's route from each port label
# Every wire and cut between a port label and the device columns is held to the current it carries.
# Where the route is a tree, a branch carries exactly the share of the fingers beyond it, because
# the fingers are identical and in parallel. Inside a loop the split depends on resistance, so every
# edge and slab of the loop is held to the whole current through the loop.
#
# li1 and licon have no DCCURRENTDENSITY in the kit's LEF, yet every finger's current crosses both
# between the diffusion and the mcon over it. We hold each licon to the mcon rating, the rated cut of
# the same 0.17 um size nearest the diffusion, and we allow li1 no run of its own: at no section may
# it carry more than one of its contacts does. Both are our assumptions, not figures of the kit.

LICON = (66, 44)
STAND_IN = {"licon": "mcon"}
GATE_REACH = 0.5
BUCKET = 5000

# (port, the two nets on either side of the gates that carry the whole tail current)
ROUTES = [
    ("tf", ("tf", "vss")),
    ("vss", ("tf", "vss")),
    ("outp", ("outp", "cs")),
    ("cs", ("outp", "cs")),
    ("outn", ("outn", "cs")),
    ("cs", ("outn", "cs")),
]


def slabs(region):
    """The region as horizontal slabs, cut at every corner's height and joined again where stacked
    slabs have the same extent in x."""
    boxes = []
    for polygon in region.merged().each():
        assert polygon.is_rectilinear(), f"a shape that is not Manhattan at {polygon.bbox()}"
        if polygon.is_box():
            boxes.append(polygon.bbox())
            continue
        frame = polygon.bbox()
        heights = sorted({point.y for point in polygon.each_point_hull()} |
                         {point.y for hole in range(polygon.holes()) for point in polygon.each_point_hole(hole)})
        whole = db.Region(polygon)
        for low, high in zip(heights, heights[1:]):
            for piece in (whole & db.Region(db.Box(frame.left, low, frame.right, high))).merged().each():
                assert piece.is_box(), f"a band that is not a box at {piece.bbox()}"
                boxes.append(piece.bbox())
    tops, bottoms = defaultdict(list), defaultdict(list)
    for index, box in enumerate(boxes):
        tops[box.top].append(index)
        bottoms[box.bottom].append(index)
    overlap = lambda a, b: min(boxes[a].right, boxes[b].right) > max(boxes[a].left, boxes[b].left)
    above = {}
    for y, lower in tops.items():
        for a in lower:
            over = [b for b in bottoms.get(y, []) if overlap(a, b)]
            if len(over) == 1 and (boxes[over[0]].left, boxes[over[0]].right) == (boxes[a].left, boxes[a].right):
                above[a] = over[0]
    starts = set(range(len(boxes))) - set(above.values())
    joined = []
    for start in sorted(starts):
        box, index = boxes[start], start
        while index in above:
            index = above[index]
            box = box + boxes[index]
        joined.append(box)
    return joined


def cells(box):
    for i in range(box.left // BUCKET, box.right // BUCKET + 1):
        for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
            yield (i, j)


class Index:
    """Boxes found by the point they contain."""

    def __init__(self, boxes):
        self.boxes = boxes
        self.buckets = defaultdict(list)
        for key, box in boxes.items():
            for cell in cells(box):
                self.buckets[cell].append(key)

    def find(self, point):
        for key in self.buckets.get((point.x // BUCKET, point.y // BUCKET), []):
            if self.boxes[key].contains(point):
                return key
        return None


# A resistor's contacts are slots (0.19 by 2 um in the kit's poly resistors). A slot is rated as
# the square 0.17 um cuts that would fit along it at their minimum pitch.
SQUARE_CUT, CUT_PITCH = 0.17, 0.34


def square_cuts(box, dbu):
    length = max(box.width(), box.height()) * dbu
    return max(1, int((length + SQUARE_CUT + 1e-6) // CUT_PITCH))


def edges_of(box):
    return (box.left, box.bottom, box.right, box.top)


def landings(drawn, net, cuts, what):
    """The net's li1 slabs that land cuts of the given region, each with its cuts."""
    pieces, _ = drawn.net(net)
    index = Index({edges_of(box): box for box in slabs(pieces["li1"])})
    found = defaultdict(list)
    for polygon in cuts.interacting(pieces["li1"]).each():
        box = polygon.bbox()
        home = index.find(box.center())
        assert home is not None, f"{net}: {what} at {box.to_dtype(drawn.dbu)} lands on no li1 slab"
        found[home].append(box)
    return found


def columns_of(drawn, net):
    """The net's device columns, each an li1 slab with the licon cuts it lands on the diffusion."""
    return landings(drawn, net, drawn.licon, "a licon")


def heads_of(drawn, net):
    """The net's resistor ends, each an li1 slab with the licon cuts it lands on a resistor's poly."""
    return landings(drawn, net, drawn.heads, "a resistor contact")


def load_ends(drawn, nets, current):
    """The resistors with one end on each of the two nets, and each end's share of the current."""
    ends = {net: heads_of(drawn, net) for net in nets}
    share = defaultdict(lambda: defaultdict(float))
    count = 0
    for body in drawn.resistors.each():
        region = db.Region(body)
        sides = {net: [key for key, boxes in found.items()
                       if not region.interacting(db.Region([db.Box(*edges_of(b)) for b in boxes])).is_empty()]
                 for net, found in ends.items()}
        if all(sides.values()):
            count += 1
            for net, keys in sides.items():
                for key in keys:
                    share[net][key] += current / len(keys)
    assert count, f"no resistor between {nets[0]} and {nets[1]}"
    for net in nets:
        for key in share[net]:
            share[net][key] /= count
    return count, share


def tail_gates(drawn, nets, current):
    """The gates with a column of each net beside them, and each column's share of the current."""
    columns = {net: columns_of(drawn, net) for net in nets}
    reach = GATE_REACH / drawn.dbu
    gates = []
    for gate in drawn.gates:
        sides = {}
        for net, found in columns.items():
            for key, boxes in found.items():
                column = db.Box()
                for box in boxes:
                    column += box
                if column.top <= gate.bottom or column.bottom >= gate.top:
                    continue
                if 0 <= gate.left - column.right <= reach:
                    sides.setdefault("left", []).append((net, key))
                elif 0 <= column.left - gate.right <= reach:
                    sides.setdefault("right", []).append((net, key))
        if len(sides.get("left", [])) == 1 and len(sides.get("right", [])) == 1:
            pair = sides["left"] + sides["right"]
            if {net for net, _ in pair} == set(nets):
                gates.append((gate, pair))
    assert gates, f"no gate between {nets[0]} and {nets[1]} columns"
    sizes = {(gate.width(), gate.height()) for gate, _ in gates}
    assert len(sizes) == 1, f"the {nets[0]} to {nets[1]} gates differ in size: {sizes}, so their shares are not equal"
    share = defaultdict(lambda: defaultdict(float))
    for _, pair in gates:
        for net, key in pair:
            share[net][key] += current / len(gates)
    return gates, share


def blocks(adjacency, root):
    """Depth-first order, parents, post-order and the biconnected blocks of the graph, as edge lists."""
    order, low, parent, post, stack, found = {root: 0}, {root: 0}, {}, [], [], []
    walk = [(root, iter(adjacency[root]))]
    while walk:
        node, ahead = walk[-1]
        for child in ahead:
            if child not in order:
                parent[child] = node
                order[child] = low[child] = len(order)
                stack.append((node, child))
                walk.append((child, iter(adjacency[child])))
                break
            if child != parent.get(node) and order[child] < order[node]:
                low[node] = min(low[node], order[child])
                stack.append((node, child))
        else:
            walk.pop()
            post.append(node)
            if walk:
                up = walk[-1][0]
                low[up] = min(low[up], low[node])
                if low[node] >= order[up]:
                    block = []
                    while not block or block[-1] != (up, node):
                        block.append(stack.pop())
                    found.append(block)
    return order, parent, post, found


class Route:
    """One port's net cut into horizontal slabs, joined by their shared edges and by cut groups, with
    the device columns it feeds as sinks."""

    def __init__(self, drawn, net, share):
        self.drawn, self.net, self.dbu = drawn, net, drawn.dbu
        pieces, cuts = drawn.net(net)
        self.slabs = {(layer, i): box for layer in METALS for i, box in enumerate(slabs(pieces[layer]))}
        self.index = {layer: Index({k: b for k, b in self.slabs.items() if k[0] == layer}) for layer in METALS}
        self.adjacency = defaultdict(dict)

        # joints between slabs of one layer, along the edges of the bands and beside each other
        for layer in METALS:
            ends = defaultdict(lambda: ([], []))
            for key, box in self.slabs.items():
                if key[0] == layer:
                    ends[("y", box.top)][0].append(key)
                    ends[("y", box.bottom)][1].append(key)
                    ends[("x", box.right)][0].append(key)
                    ends[("x", box.left)][1].append(key)
            for (axis, at), (before, after) in ends.items():
                for a in before:
                    for b in after:
                        one, two = self.slabs[a], self.slabs[b]
                        if axis == "y":
                            low, high = max(one.left, two.left), min(one.right, two.right)
                            span = (low, at, high, at)
                        else:
                            low, high = max(one.bottom, two.bottom), min(one.top, two.top)
                            span = (at, low, at, high)
                        if high > low:
                            self.join(a, b, kind="joint", layer=layer, spans=[span], width=(high - low) * self.dbu)

        # cut groups between slabs of two layers
        for lower, cut, upper in STACK:
            groups = defaultdict(list)
            for polygon in cuts[cut].each():
                box = polygon.bbox()
                ends = (self.index[lower].find(box.center()), self.index[upper].find(box.center()))
                assert None not in ends, f"{net}: the {cut} cut at {box.to_dtype(self.dbu)} lands on no slab"
                groups[ends].append(edges_of(box))
            for (a, b), spans in groups.items():
                self.join(a, b, kind="cut", layer=cut, spans=spans, count=len(spans))

        # device columns, each a sink behind its licon cuts
        self.sinks = {}
        for key, boxes in list(columns_of(drawn, net).items()) + list(heads_of(drawn, net).items()):
            slab = self.index["li1"].find(db.Point((key[0] + key[2]) // 2, (key[1] + key[3]) // 2))
            column = ("column", key)
            count = sum(square_cuts(box, self.dbu) for box in boxes)
            self.join(slab, column, kind="cut", layer="licon", spans=[edges_of(b) for b in boxes], count=count,
                      cuts=len(boxes))
            self.sinks[column] = share.get(key, 0.0)
        assert abs(sum(self.sinks.values()) - sum(share.values())) < 1e-9, f"{net}: a column with a share is not on the net"

        # the port label
        assert len(drawn.labels[net]) == 1, f"{net}: {len(drawn.labels[net])} labels where one port label is expected"
        layer, point = drawn.labels[net][0]
        home = self.index[layer].find(point)
        assert home is not None, f"{net}: the label at {point.to_dtype(self.dbu)} is on no {layer}"
        self.port = ("port", net)
        self.join(self.port, home, kind="port", layer=layer, spans=[(point.x, point.y, point.x, point.y)])
        self.currents()

    def join(self, a, b, **edge):
        self.adjacency[a][b] = self.adjacency[b][a] = edge

    def currents(self):
        order, parent, post, found = blocks(self.adjacency, self.port)
        missing = [sink for sink, current in self.sinks.items() if current and sink not in order]
        assert not missing, f"{self.net}: {len(missing)} device columns with a share are cut off from the port"
        below = defaultdict(float)
        for node in post:
            below[node] += self.sinks.get(node, 0.0)
            if node in parent:
                below[parent[node]] += below[node]
        self.total = below[self.port]

        # A bridge carries exactly what lies beyond it. A loop's split is solved from the LEF's resistances.
        self.flow, self.loops = {}, []
        for block in found:
            nodes = {node for edge in block for node in edge}
            entry = min(nodes, key=order.get)
            through = below[next(node for node in nodes if parent.get(node) == entry)]
            if len(block) == 1:
                a, b = block[0]
                self.flow[frozenset((a, b))] = (a if parent.get(b) == a else b, through)
                continue
            self.flow.update(self.solve(block, entry, through, parent, below))
            if through > 0:
                self.loops.append((nodes, through))

    def solve(self, block, entry, through, parent, below):
        """Currents in a loop, with each slab a chain of resistors along its longer side between the
        points where its edges attach, fed at the entry and drained where the loop's branches leave."""
        ohms = resistances()
        nodes = {node for edge in block for node in edge}
        inside = {frozenset(edge) for edge in block}
        points, attach = {}, defaultdict(dict)
        for slab in nodes:
            box = self.slabs[slab]
            axis = 0 if box.width() >= box.height() else 1
            for other, edge in self.adjacency[slab].items():
                spans = edge["spans"]
                middle = sum(s[axis] + s[axis + 2] for s in spans) / (2 * len(spans))
                attach[slab][other] = points.setdefault((slab, middle), len(points))
        conductance = numpy.zeros((len(points), len(points)))

        def add(a, b, ohm):
            g = 1.0 / ohm
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g

        for slab in nodes:
            box = self.slabs[slab]
            across = min(box.width(), box.height()) * self.dbu
            chain = sorted({(middle, index) for (key, middle), index in points.items() if key == slab})
            for (one, a), (two, b) in zip(chain, chain[1:]):
                add(a, b, ohms[slab[0]] * (two - one) * self.dbu / across)
        resistance = {}
        for key in inside:
            one, two = tuple(key)
            edge = self.adjacency[one][two]
            resistance[key] = ohms[edge["layer"]] / edge["count"] if edge["kind"] == "cut" else 1e-4
            add(attach[one][two], attach[two][one], resistance[key])

        fed = numpy.zeros(len(points))
        fed[attach[entry][parent[entry]]] += through
        for slab in nodes - {entry}:
            for other in self.adjacency[slab]:
                if parent.get(other) == slab and frozenset((slab, other)) not in inside:
                    fed[attach[slab][other]] -= below[other]
        keep = list(range(1, len(points)))
        volts = numpy.zeros(len(points))
        volts[keep] = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], fed[keep])
        flow = {}
        for key, ohm in resistance.items():
            one, two = tuple(key)
            current = (volts[attach[one][two]] - volts[attach[two][one]]) / ohm
            flow[key] = (one if current > 0 else two, abs(current))
        return flow

    def terminals(self, key):
        """The slab's currents in, each spread over its spans, or None inside a loop that carries current."""
        found = []
        for other, edge in self.adjacency[key].items():
            upstream, current = self.flow[frozenset((key, other))]
            if current == 0:
                continue
            each = (current if upstream == other else -current) / len(edge["spans"])
            found += [(span, each, edge["layer"] == "licon") for span in edge["spans"]]
        return found

    def where(self, span):
        return f"({(span[0] + span[2]) / 2 * self.dbu:.3f}, {(span[1] + span[3]) / 2 * self.dbu:.3f})"


def section_peak(terminals, axis, low, high):
    """The largest current that some section of the slab must carry, whatever the spread of each
    joint's and cut array's current along its own span. Only the diffusion's current is fixed, spread
    evenly along each column."""
    ends = [(span[axis], span[axis + 2], current, fixed) for span, current, fixed in terminals]
    stops = sorted({value for a, b, *_ in ends for value in (a, b) if low < value < high})
    peak = (0.0, None)
    for stop in stops:
        for after in (False, True):
            least = most = 0.0
            for a, b, current, fixed in ends:
                if b > a and fixed:
                    share = current * min(max((stop - a) / (b - a), 0.0), 1.0)
                    least, most = least + share, most + share
                elif b > a and a < stop < b:
                    least, most = least + min(current, 0.0), most + max(current, 0.0)
                elif b <= stop if b > a else (stop > a or (after and stop == a)):
                    least, most = least + current, most + current
            forced = 0.0 if least <= 0.0 <= most else min(abs(least), abs(most))
            if forced > peak[0]:
                peak = (forced, stop)
    return peak


def judge(route, rating):
    """Every edge and slab of the route against its rating, as (faults, the narrowest margin a layer)."""
    faults, margins, dbu = [], {}, route.dbu

    def hold(layer, carried, capacity, what):
        if carried <= 1e-9:
            return
        if capacity < carried * (1 - 1e-9):
            faults.append(f"{route.net}: {what} carries {carried:.3f} mA, rated {capacity:.3f} mA")
        if layer not in margins or capacity / carried < margins[layer][0]:
            margins[layer] = (capacity / carried, what)

    def contact(key):
        """The largest current one cut on this li1 slab carries, which is all li1 may carry sideways."""
        cuts = [route.flow[frozenset((key, other))][1] / edge.get("cuts", edge["count"])
                for other, edge in route.adjacency[key].items() if edge["kind"] == "cut"]
        return max(cuts, default=0.0)

    seen = set()
    for a, ends in route.adjacency.items():
        for b, edge in ends.items():
            if frozenset((a, b)) in seen or edge["kind"] == "port":
                continue
            seen.add(frozenset((a, b)))
            _, carried = route.flow[frozenset((a, b))]
            spans = edge["spans"]
            box = (min(s[0] for s in spans), min(s[1] for s in spans), max(s[2] for s in spans), max(s[3] for s in spans))
            if edge["kind"] == "cut":
                per_cut = rating[STAND_IN.get(edge["layer"], edge["layer"])]
                hold(edge["layer"], carried, edge["count"] * per_cut, f"{edge['count']} {edge['layer']} cuts at {route.where(box)}")
            elif edge["layer"] == "li1":
                hold("li1", carried, max(contact(a), contact(b)), f"the li1 joint at {route.where(box)}")
            else:
                hold(edge["layer"], carried, edge["width"] * rating[edge["layer"]],
                     f"the {edge['width']:.3f} um {edge['layer']} joint at {route.where(box)}")

    # Slabs of two layers joined along their length by one long cut array share its current as they
    # please, so they are judged together across that length.
    stacked = {0: {}, 1: {}}

    def group(axis, key):
        while stacked[axis].get(key, key) != key:
            key = stacked[axis][key]
        return key

    for a, ends in route.adjacency.items():
        for b, edge in ends.items():
            if edge["kind"] != "cut" or a not in route.slabs or b not in route.slabs:
                continue
            for axis in (0, 1):
                boxes = [route.slabs[a], route.slabs[b]]
                length = [(box.width(), box.height())[axis] for box in boxes]
                across = [(box.height(), box.width())[axis] for box in boxes]
                reach = max(s[axis + 2] for s in edge["spans"]) - min(s[axis] for s in edge["spans"])
                if all(l >= 3 * w for l, w in zip(length, across)) and reach >= 0.5 * max(length):
                    stacked[axis][group(axis, a)] = group(axis, b)

    terminals = {key: route.terminals(key) for key in route.slabs}
    for axis in (0, 1):
        members = defaultdict(list)
        for key in route.slabs:
            members[group(axis, key)].append(key)
        for keys in members.values():
            keys = [key for key in keys if terminals[key]]
            if not keys:
                continue
            for key in keys:
                assert abs(sum(c for _, c, _ in terminals[key])) < 1e-9, f"{route.net}: the slab at {route.where(edges_of(route.slabs[key]))} loses current"
            boxes = [route.slabs[key] for key in keys]
            low, high = min((b.left, b.bottom)[axis] for b in boxes), max((b.right, b.top)[axis] for b in boxes)
            carried, stop = section_peak([term for key in keys for term in terminals[key]], axis, low, high)
            if stop is None:
                continue
            layers = sorted({key[0] for key in keys})
            here = route.where(edges_of(boxes[0]))
            at = f"{'x' if axis == 0 else 'y'} = {stop * dbu:.3f}"
            if layers == ["li1"]:
                hold("li1", carried, contact(keys[0]), f"the li1 slab at {here}, across {at}")
                continue
            # li1 adds nothing to a stack, having no rating
            crossed = [(key, b) for key, b in zip(keys, boxes) if key[0] != "li1" and (b.left, b.bottom)[axis] < stop < (b.right, b.top)[axis]]
            capacity = sum((b.height(), b.width())[axis] * dbu * rating[key[0]] for key, b in crossed)
            width = sum((b.height(), b.width())[axis] * dbu for key, b in crossed)
            hold("+".join(layers), carried, capacity, f"the {width:.3f} um {' and '.join(layers)} slab at {here}, across {at}")
    return faults, margins


def routed(drawn, port, nets):
    gates, share = tail_gates(drawn, nets, TAIL_MA)
    return Route(drawn, port, share[port]), gates


@pytest.mark.parametrize("port, nets", ROUTES, ids=[f"{port} with the {' to '.join(nets)} gates" for port, nets in ROUTES])
def test_the_route_from_each_port_label_holds_the_tail_current(drawn, rating, port, nets):
    route, gates = routed(drawn, port, nets)
    assert route.total == pytest.approx(TAIL_MA)
    faults, margins = judge(route, rating)
    print(f"{port}: {len(gates)} gates, {len(route.slabs)} slabs, {len(route.loops)} loops carrying current")
    for layer, (margin, what) in sorted(margins.items()):
        print(f"  {layer:5} {margin:5.2f} times at {what}")
    assert not faults, "\n".join(faults[:20])



# The other drawn blocks, each route from a port label held to the currents that its gates carry at
# 110 C: (block, port, ((the two nets on either side of a group of gates, the group's current in mA), ...)).
# A group of resistors is named by LOAD and its two nets instead. Groups that conduct at once share
# the route, and a label in the middle of a net gets a row for each way its current can leave.
LOAD = "load"

# Each latch of the divider steers its 0.6 mA tail through one side: a load, a data or hold device
# and a clock device.
DIVIDER_MA = 0.6
DIVIDER_ROUTES = [
    ("cml_div2", "vss", ((("tm", "vss"), DIVIDER_MA), (("ts", "vss"), DIVIDER_MA))),
    ("cml_div2", "outp", ((("outp", "ss"), DIVIDER_MA),)),
    ("cml_div2", "outp", ((("outp", "hs"), DIVIDER_MA),)),
    ("cml_div2", "outn", ((("outn", "ss"), DIVIDER_MA),)),
    ("cml_div2", "outn", ((("outn", "hs"), DIVIDER_MA),)),
] + [("cml_div2", "vdd", (((LOAD, "vdd", master), DIVIDER_MA), ((LOAD, "vdd", slave), DIVIDER_MA)))
     for master in ("mp", "mn") for slave in ("outp", "outn")] + [
    ("cml_div2", net, (((LOAD, net, "vdd"), DIVIDER_MA),)) for net in ("mp", "mn", "outp", "outn")] + [
    ("cml_div2", net, (((net, other), DIVIDER_MA),)) for net, others in (
        ("mp", ("sm", "hm")), ("mn", ("sm", "hm")), ("sm", ("mp", "mn", "tm")), ("hm", ("mp", "mn", "tm")),
        ("tm", ("sm", "hm", "vss")), ("ss", ("outp", "outn", "ts")), ("hs", ("outp", "outn", "ts")),
        ("ts", ("ss", "hs", "vss"))) for other in others]

# The pump's copies carry a quarter of its current each and the reference as much as one copy.
# Every path is held to the largest pump current of the three corners (419 uA, at fast). The dummy
# node and its switches carry the whole pump current whenever the pump is idle.
PUMP_MA = 0.42
PUMP_ROUTES = [
    ("charge_pump", "vss", ((("sink_s", "vss"), PUMP_MA), (("ref_s", "vss"), PUMP_MA / 4))),
    ("charge_pump", "vdd", ((("source_s", "vdd"), PUMP_MA), (("ref_p", "vdd"), PUMP_MA / 4))),
] + [("charge_pump", port, (((output, side), PUMP_MA),))
     for output in ("vctrl", "dummy") for side in ("sink_c", "source_c") for port in (output, side)]

BLOCK_ROUTES = DIVIDER_ROUTES + PUMP_ROUTES


@pytest.fixture(scope="module")
def block_layouts():
    found = {}

    def load(block):
        if block not in found:
            path = ROOT / "build" / "layout" / f"{block}.gds"
            assert path.is_file(), f"{path} is missing; make layout draws it"
            found[block] = Drawn(path)
        return found[block]
    return load


@pytest.mark.parametrize("block, port, groups", BLOCK_ROUTES,
                         ids=[f"{b}: {p} with the " + " and ".join(" to ".join(n) for n, _ in g) + " devices"
                              for b, p, g in BLOCK_ROUTES])
def test_each_drawn_block_route_holds_its_current(block_layouts, rating, block, port, groups):
    drawn = block_layouts(block)
    share, count = defaultdict(float), 0
    for nets, current in groups:
        if nets[0] == LOAD:
            loads, found = load_ends(drawn, nets[1:], current)
            count += loads
        else:
            gates, found = tail_gates(drawn, nets, current)
            count += len(gates)
        for key, value in found[port].items():
            share[key] += value
    route = Route(drawn, port, share)
    assert route.total == pytest.approx(sum(current for _, current in groups))
    faults, margins = judge(route, rating)
    print(f"{block} {port}: {count} devices, {len(route.slabs)} slabs, {len(route.loops)} loops carrying current")
    for layer, (margin, what) in sorted(margins.items()):
        print(f"  {layer:5} {margin:5.2f} times at {what}")
    assert not faults, "\n".join(faults[:20])


def test_a_slot_contact_counts_as_the_square_cuts_along_it():
    assert square_cuts(db.Box(0, 0, 170, 170), 0.001) == 1
    assert square_cuts(db.Box(0, 0, 190, 2000), 0.001) == 6
    assert square_cuts(db.Box(0, 0, 2000, 190), 0.001) == 6


def test_each_divider_load_is_found_between_its_nets(block_layouts):
    drawn = block_layouts("cml_div2")
    for net in ("mp", "mn", "outp", "outn"):
        count, share = load_ends(drawn, ("vdd", net), DIVIDER_MA)
        assert count == 1
        assert sum(share[net].values()) == pytest.approx(DIVIDER_MA)
        assert sum(share["vdd"].values()) == pytest.approx(DIVIDER_MA)
    with pytest.raises(AssertionError, match="no resistor between mp and mn"):
        load_ends(drawn, ("mp", "mn"), DIVIDER_MA)


# planted case
FAULT = ROOT / "tests" / "faults" / "vss_pin_one_via3.patch"
RCFILE = PDK / "sky130A/libs.tech/magic/sky130A.magicrc"


def patched_layout(folder, fault):
    """The GDS of a copy of the layout script with the fault applied, drawn by Magic as make layout does."""
    (folder / "layout").mkdir()
    for script in ("common.tcl", "vco_core.tcl"):
        shutil.copy(ROOT / "layout" / script, folder / "layout")
    applied = subprocess.run(["patch", "-p1", "--fuzz=2", "--no-backup-if-mismatch", "-d", str(folder), "-i", str(fault)],
                             text=True, capture_output=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    drawn = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(RCFILE), "layout/vco_core.tcl"],
                           stdin=subprocess.DEVNULL, text=True, capture_output=True, cwd=folder)
    gds = folder / "build" / "layout" / "vco_core.gds"
    assert drawn.returncode == 0 and gds.is_file() and gds.stat().st_size, drawn.stdout[-2000:] + drawn.stderr[-2000:]
    return gds


def test_the_vss_pin_behind_one_via3_fails(tmp_path, rating):
    copy = Drawn(patched_layout(tmp_path, FAULT))
    assert [layer for layer, _ in copy.labels["vss"]] == ["met4"]
    route, _ = routed(copy, "vss", ("tf", "vss"))
    faults, _ = judge(route, rating)
    assert any(re.search(r"vss: 1 via3 cuts at \(3\.600, 251\.500\) carries 5\.000 mA", fault) for fault in faults), faults
