#!/usr/bin/env python3
"""Extracted drawn blocks: the schematic's devices with the drawn fingers merged back, and Magic's wiring capacitance."""

import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_01v8", re.IGNORECASE)
MIM = re.compile(r"^sky130_fd_pr__cap_mim", re.IGNORECASE)
VARACTOR = re.compile(r"^sky130_fd_pr__cap_var", re.IGNORECASE)
RESISTOR = re.compile(r"^sky130_fd_pr__res_", re.IGNORECASE)
SUBSTRATE = "VSUBS"
# nets whose wiring capacitance the extraction prints, for the blocks whose neighbours drive them
REPORTED = {"charge_pump": ("up", "up_b", "dn", "dn_b", "sw_up_v", "sw_up_d", "sw_dn_v", "sw_dn_d")}
TOLERANCE = 0.01
UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "k": 1e3}

# The cell is flattened before extraction. Extracted by hierarchy, a net that spans several
# instances of one subcell gives its whole junction area to more than one of them.
MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract path {folder}
extract all
ext2spice hierarchy off
ext2spice merge none
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -p {folder} -o {output}
quit -noprompt
"""


class ExtractionError(RuntimeError):
    pass


def cards(text):
    """Continuation lines joined, comments dropped, each card split into words."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def number(text):
    text = text.lower()
    if text[-1:] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params

    @classmethod
    def parse(cls, words):
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        return cls(words[0], [n.lower() for n in positional[:-1]], positional[-1].lower(), params)

    def get(self, key, default=1.0):
        # Magic writes a large perimeter with a k suffix
        return number(str(self.params.get(key, default)))

    def key(self):
        """What makes devices parallel: the model, the nets, and the length where it sets the device."""
        if MOS.match(self.model):
            drain, gate, source, bulk = self.nets
            return (self.model, round(self.get("l"), 3), gate, bulk) + tuple(sorted((drain, source)))
        if VARACTOR.match(self.model):
            return (self.model, round(self.get("l"), 3)) + tuple(self.nets)
        if MIM.match(self.model):
            return (self.model,) + tuple(self.nets)
        if RESISTOR.match(self.model):
            return (self.model, self.nets[2]) + tuple(sorted(self.nets[:2]))
        raise ExtractionError(f"{self.name}: no rule for model {self.model}")

    def size(self):
        """The figure that adds up over parallel pieces, and for a resistor its lengths."""
        if MOS.match(self.model):
            return self.get("w")
        if VARACTOR.match(self.model):
            return self.get("w") * self.get("m", 1) * self.get("vm", 1)
        if MIM.match(self.model):
            return self.get("w") * self.get("l")
        return self.get("l")


def schematic_devices(path, cell):
    inside, devices = False, []
    for words in cards(Path(path).read_text()):
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == cell:
            inside, ports = True, [w.lower() for w in words[2:]]
        elif head == ".ends" and inside:
            return ports, devices
        elif inside and head.startswith("x"):
            devices.append(Device.parse(words))
        elif inside:
            raise ExtractionError(f"{path}: {cell} holds a card that is not a kit device: {' '.join(words)}")
    raise ExtractionError(f"{path}: no subcircuit {cell}")


def magic_netlist(text, ports):
    """Devices and capacitors of Magic's flat netlist, with the substrate named as the ground port."""
    ground = "vss" if "vss" in ports else None
    devices, capacitors = [], []
    for words in cards(text):
        head = words[0].lower()
        if head.startswith((".subckt", ".ends", ".option", ".end")):
            continue
        words = [ground if ground and w == SUBSTRATE else w for w in words]
        if head.startswith("x"):
            devices.append(Device.parse(words))
        elif head.startswith("c") and len(words) == 4:
            capacitors.append((words[1].lower(), words[2].lower(), number(words[3])))
        else:
            raise ExtractionError(f"unexpected card in Magic's netlist: {' '.join(words)}")
    return devices, capacitors


def shorted_dummies(drawn):
    """Drawn MOS dummies, with drain, gate and source on one net, apart from the rest: a matched row's
    end devices, which the schematic does not hold."""
    dummies = [d for d in drawn if MOS.match(d.model) and len(set(d.nets[:3])) == 1]
    return [d for d in drawn if d not in dummies], dummies


def known_nets(ports, schematic):
    return set(ports) | {net for device in schematic for net in device.nets}


def join_series(drawn, capacitors, known):
    """Resistor segments joined end to end through a net that nothing else touches, as one resistor.

    The joint's wiring capacitance is shared between the two far ends.
    """
    drawn, capacitors = list(drawn), list(capacitors)
    while True:
        touches = defaultdict(list)
        for device in drawn:
            ends = device.nets[:2] if RESISTOR.match(device.model) else device.nets
            for position, net in enumerate(ends):
                touches[net].append((device, position))
        joint = next((net for net, ends in touches.items() if net not in known and len(ends) == 2
                      and all(RESISTOR.match(d.model) for d, _ in ends)
                      and ends[0][0] is not ends[1][0]
                      and ends[0][0].model == ends[1][0].model and ends[0][0].nets[2] == ends[1][0].nets[2]), None)
        if joint is None:
            return drawn, capacitors
        (first, one), (second, other) = touches[joint]
        far = [first.nets[1 - one], second.nets[1 - other]]
        params = dict(first.params)
        params["l"] = f"{first.get('l') + second.get('l'):.6g}"
        drawn = [d for d in drawn if d is not first and d is not second]
        drawn.append(Device(first.name, far + [first.nets[2]], first.model, params))
        shared = []
        for a, b, value in capacitors:
            if joint in (a, b):
                other_net = b if a == joint else a
                shared += [(other_net, far[0], value / 2), (other_net, far[1], value / 2)]
            else:
                shared.append((a, b, value))
        capacitors = shared


def merge(schematic, drawn):
    """Each schematic group of parallel devices against the drawn pieces with the same key.

    Returns the drawn pieces of each key, and raises on a group whose size
    differs by more than TOLERANCE or that has no drawn piece.
    """
    wanted, found = defaultdict(list), defaultdict(list)
    for device in schematic:
        wanted[device.key()].append(device)
    for device in drawn:
        found[device.key()].append(device)
    problems = []
    for key, devices in wanted.items():
        pieces = found.get(key, [])
        if not pieces:
            problems.append(f"{', '.join(d.name for d in devices)}: nothing drawn between {' '.join(map(str, key[1:]))}")
            continue
        if RESISTOR.match(key[0]):
            want = sorted(d.size() for d in devices)
            have = sorted(p.size() for p in pieces)
            if len(want) != len(have) or any(abs(h - w) > TOLERANCE * w for w, h in zip(want, have)):
                problems.append(f"{', '.join(d.name for d in devices)}: lengths {want} drawn as {have}")
            continue
        want, have = sum(d.size() for d in devices), sum(p.size() for p in pieces)
        if abs(have - want) > TOLERANCE * want:
            problems.append(f"{', '.join(d.name for d in devices)}: size {want:g} drawn as {have:g}")
    extra = [key for key in found if key not in wanted]
    for key in extra:
        problems.append(f"{len(found[key])} drawn pieces with no schematic device: {' '.join(str(k) for k in key)}")
    if problems:
        raise ExtractionError("the layout does not match the schematic:\n  " + "\n  ".join(problems))
    return wanted, found


def junctions(drain, pieces):
    """Drain and source areas and perimeters of the drawn fingers, each side taken by its net."""
    sums = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
    for piece in pieces:
        same = piece.nets[0] == drain
        sums["ad"] += piece.get("ad" if same else "as", 0.0)
        sums["pd"] += piece.get("pd" if same else "ps", 0.0)
        sums["as"] += piece.get("as" if same else "ad", 0.0)
        sums["ps"] += piece.get("ps" if same else "pd", 0.0)
    return sums


def junction_totals(devices):
    """Drain and source area of every net, summed over its MOS devices."""
    totals = defaultdict(float)
    for device in devices:
        if MOS.match(device.model):
            drain, _, source, _ = device.nets
            totals[drain] += device.get("ad", 0.0)
            totals[source] += device.get("as", 0.0)
    return totals


def netlist(cell, ports, schematic, drawn, capacitors, source):
    wanted, found = merge(schematic, drawn)
    known = known_nets(ports, schematic)
    lines = [f"* {cell}, extracted from {source} by layout/extract.py (generated, not edited): the",
             "* schematic's devices with the drawn fingers merged back, and the wiring capacitance.",
             f".subckt {cell} {' '.join(ports)}"]
    merged = []
    for key, devices in wanted.items():
        pieces = found[key]
        for device in devices:
            # a group of several schematic devices shares its drawn junctions by width
            share = device.size() / sum(d.size() for d in devices)
            params = dict(device.params)
            if MOS.match(device.model):
                params.update({name: share * value for name, value in junctions(device.nets[0], pieces).items()})
            merged.append(Device(device.name, device.nets, device.model, params))
            lines.append(" ".join([device.name] + device.nets + [device.model]
                                  + [f"{k}={v:.6g}" if isinstance(v, float) else f"{k}={v}" for k, v in params.items()]))

    drawn_area, merged_area = junction_totals(drawn), junction_totals(merged)
    moved = [net for net in set(drawn_area) | set(merged_area)
             if abs(drawn_area[net] - merged_area[net]) > 1e-9 + 1e-6 * drawn_area[net]]
    if moved:
        raise ExtractionError(f"the merge moved junction area between nets: {', '.join(sorted(moved))}")

    totals, dropped, dropped_ff = defaultdict(float), 0, 0.0
    for first, second, value in capacitors:
        if first == second:
            continue
        if first not in known or second not in known:
            dropped, dropped_ff = dropped + 1, dropped_ff + value * 1e15
            continue
        totals[tuple(sorted((first, second)))] += value
    for index, ((first, second), value) in enumerate(sorted(totals.items())):
        lines.append(f"cwire{index} {first} {second} {value * 1e15:.5g}f")
    lines.append(f".ends {cell}")
    wiring_ff = sum(totals.values()) * 1e15
    return "\n".join(lines) + "\n", wiring_ff, dropped, dropped_ff


def wiring_of(text, nets):
    """Each net's whole wiring capacitance in fF, from the cwire cards of an extracted netlist."""
    totals = dict.fromkeys(nets, 0.0)
    found = set()
    for words in cards(text):
        if not words[0].lower().startswith("cwire"):
            continue
        if len(words) != 4:
            raise ExtractionError(f"unexpected wiring card: {' '.join(words)}")
        try:
            value = number(words[3]) * 1e15
        except ValueError:
            raise ExtractionError(f"unreadable wiring card: {' '.join(words)}") from None
        for net in {words[1].lower(), words[2].lower()} & set(totals):
            totals[net] += value
            found.add(net)
    missing = [net for net in nets if net not in found]
    if missing:
        raise ExtractionError(f"no wiring capacitance on {', '.join(missing)}")
    return totals


def unlabelled(drawn, known):
    nets = {net for device in drawn for net in device.nets}
    return sorted(net for net in nets if net not in known)


def run_magic(gds, cell, folder):
    if not Path(gds).is_file():
        raise ExtractionError(f"{gds} is missing; make layout draws it")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    output = folder / f"{cell}_magic.spice"
    script = MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=cell, folder=folder.resolve(), output=output.name)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile)], input=script, text=True,
                            capture_output=True, cwd=folder)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not output.is_file():
        raise ExtractionError(f"Magic did not write {output} (exit {result.returncode}); see {folder / 'magic.log'}")
    return output.read_text()


def extract(cell, gds, schematic_path, output, magic_file=None):
    ports, schematic = schematic_devices(schematic_path, cell)
    if magic_file:
        text = Path(magic_file).read_text()
    else:
        folder = Path(output).parent / "magic_extraction" / cell
        folder.mkdir(parents=True, exist_ok=True)
        text = run_magic(gds, cell, folder)
    drawn, capacitors = magic_netlist(text, ports)
    drawn, dummies = shorted_dummies(drawn)
    known = known_nets(ports, schematic)
    drawn, capacitors = join_series(drawn, capacitors, known)
    missing = unlabelled(drawn, known)
    if missing:
        raise ExtractionError(f"{cell}: device nets with no label of the schematic's name: {', '.join(missing[:12])}"
                              + (" ..." if len(missing) > 12 else ""))
    text, wiring_ff, dropped, dropped_ff = netlist(cell, ports, schematic, drawn, capacitors, gds)
    Path(output).write_text(text)
    print(f"{output}: {len(schematic)} devices from {len(drawn)} drawn pieces ({len(dummies)} shorted dummies left out), "
          f"{wiring_ff:.1f} fF of wiring capacitance, {dropped} capacitors ({dropped_ff:.2f} fF) to floating "
          "pieces left out")
    if cell in REPORTED:
        wiring = wiring_of(text, REPORTED[cell])
        print(f"{output}: wiring " + ", ".join(f"{net} {value:.1f} fF" for net, value in wiring.items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=["vco_core"], help="drawn blocks, each build/layout/CELL.gds")
    parser.add_argument("--gds", help="one cell's layout, in place of build/layout/CELL.gds")
    parser.add_argument("--schematic", help="one cell's schematic, in place of cells/CELL.spice")
    parser.add_argument("--magic-netlist", help="read this Magic netlist instead of running Magic")
    parser.add_argument("--output", help="one cell's netlist, in place of build/layout/CELL.spice")
    args = parser.parse_args()
    if len(args.cells) > 1 and (args.gds or args.schematic or args.magic_netlist or args.output):
        parser.error("--gds, --schematic, --magic-netlist and --output take one cell")
    for cell in args.cells:
        extract(cell, args.gds or f"build/layout/{cell}.gds", args.schematic or f"cells/{cell}.spice",
                args.output or f"build/layout/{cell}.spice", args.magic_netlist)


if __name__ == "__main__":
    try:
        main()
    except (ExtractionError, OSError, KeyError) as error:
        print(f"extract: {error}", file=sys.stderr)
        sys.exit(1)
