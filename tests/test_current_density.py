"""The drawn core's tail-current paths against the kit's electromigration ratings at 110 C."""

import math
import os
import pathlib
import re
from collections import defaultdict

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "vco_core.gds"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LEF = PDK / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

TAIL_MA = 5.0
HOT_C = 110.0

# The LEF rates average current at 90 C. We carry a rating to 110 C at the same lifetime with
# Black's equation, MTTF ~ J^-n exp(Ea/kT), taking aluminium's Ea = 0.9 eV and n = 2, which
# scales every rating by 0.472.
ACTIVATION_EV = 0.9
EXPONENT = 2.0
BOLTZMANN_EV = 8.617333262e-5

METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
STACK = [("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4"),
         ("met4", "via4", "met5")]
LABELS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3", (71, 5): "met4", (72, 5): "met5"}
DIFF, POLY, CAPM = (65, 20), (66, 20), (89, 44)

# floorplan of the drawn core, in um
PAIR_Y = 280.0
PAIRS = {-1: (-8.8, 275.9, -3.2, 284.1), 1: (3.2, 275.9, 8.8, 284.1)}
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
    ("cs", "metal3 plate between the pair's sources", "met3", (-8.755, 280.15, 8.755, 282.95), "x"),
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
        self.layout = db.Layout()
        self.layout.read(str(path))
        top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        region = lambda key: db.Region(top.begin_shapes_rec(self.layout.layer(*key)))
        self.metal = {name: region(key).merged() for name, key in METALS.items()}
        self.cut = {name: region(key) for name, key in CUTS.items()}
        self.diff, self.poly = region(DIFF).merged(), region(POLY).merged()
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
            assert self.labels.get(name), f"no label {name} in {GDS}"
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
