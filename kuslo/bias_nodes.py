"""Static frequency sensitivity of the VCO core's bias nodes, and the frequency noise of its tuning network."""

import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kuslo import spice, tank, vco, vco_noise, wave, workers

# Every static run takes one step from a baseline at its own tolerance level, since the levels
# read 1 to 3 MHz apart, a hundred times the step's own effect. The runs start at trap's half-step
# level, where they seldom ring: at the first levels a third of them did, and gear at the half
# step costs twice as much.
STEP = 0.01
SUPPLY_STEP = 0.03
LEVEL = vco.HALF_STEP_LEVEL
# Read from 6 to 10 ns: every node but the tail gate reads the same there as from 8 to 12 ns.
# The tail gate moves the frequency through the tail current and the common source, which are
# still settling at 12 ns, so it runs as long as the static-current runs into cs, against a
# baseline of its own length. The first 12 ns of a longer run read up to 7 kHz away from a
# 12 ns run, as much as a millivolt's effect, so no baseline serves both lengths.
SETTLE = 6e-9
LONG_SETTLE = 20e-9
LONG = ("tail gate",)
SUM_TOLERANCE = 0.05

SWEEP = "dec 10 1e3 1e8"
UNITY_GAIN = 2.5e6
OUTPUT = "network"

RESISTOR = re.compile(r"^sky130_fd_pr__res_")
MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
CAPACITOR = re.compile(r"^sky130_fd_pr__cap_mim_")
TANK = ("outp", "outn")
TAIL_DRAIN = "tf"

# The frozen decks already see the tail gate, whose noise reaches the frequency as tail current into cs.
WEIGHTED = ("varactor", "bank gate", "bank channel")


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    line: int


@dataclass(frozen=True)
class BiasNode:
    """One bias node, or the two channel nodes of a bank switch, stepped together.

    nets are the nets whose voltage the weighted output reads, each at an
    equal share of the node's sensitivity. terminals are the (device,
    position) pairs that move onto a net of their own, so that the step
    source sits between them and the net: on the feed side for a node fed
    through a resistor, on the load side for a tap.
    """
    label: str
    kind: str
    nets: tuple
    terminals: tuple
    loads_moved: bool = False

    @property
    def weighted(self):
        return self.kind in WEIGHTED


# reading the core

def core_devices(netlist):
    """Every kit device and plain element inside vco_core, with its nodes and model."""
    devices, pins = [], ()
    for number, (line, inside) in enumerate(tank.core_lines(netlist)):
        words = line.split("$")[0].split()
        if not inside or not words or words[0].startswith(("*", "+")):
            continue
        lowered = [word.lower() for word in words]
        if lowered[0] == ".subckt":
            pins = tuple(lowered[2:])
            continue
        if lowered[0].startswith("."):
            continue
        if lowered[0][0] == "x":
            plain = [word for word in lowered[1:] if "=" not in word]
            if len(plain) < 2:
                raise BiasError(f"{netlist}: cannot read the device line '{line}'")
            devices.append(Device(lowered[0], tuple(plain[:-1]), plain[-1], number))
        elif lowered[0][0] in "rc" and len(lowered) >= 4:
            model = "resistor" if lowered[0][0] == "r" else "capacitor"
            devices.append(Device(lowered[0], tuple(lowered[1:3]), model, number))
    if not pins:
        raise BiasError(f"{netlist}: vco_core has no .subckt line")
    return devices, pins


def _is_resistor(device):
    return device.model == "resistor" or RESISTOR.match(device.model) is not None


def _is_mos(device):
    return MOS.match(device.model) is not None


def _conducting(device):
    """The positions of a device's terminals that carry dc: a resistor's ends, a transistor's drain and source."""
    if _is_resistor(device):
        return (0, 1)
    if _is_mos(device):
        return (0, 2)
    return ()


def _other_end(device, position):
    ends = _conducting(device)
    return ends[1] if position == ends[0] else ends[0]


def _feeds(devices, net, exclude=()):
    return tuple((device.name, position) for device in devices if device.name not in exclude
                 for position in _conducting(device) if device.nodes[position] == net)


def bias_nodes(netlist):
    """The core's bias nodes, found from its devices.

    Varactor nodes are the c0 of every kit varactor, taps the far ends of
    the resistors that feed them. Bank switches are the transistors whose
    drain and source each meet a MIM to outp or outn; their gates and their
    channel nodes are stepped, the channel nodes of one switch together,
    since an on switch ties them. The tail gate is the gate of the
    transistor whose drain is tf. Each is stepped through every resistor or
    channel that feeds it.
    """
    devices, pins = core_devices(netlist)
    by_name = {device.name: device for device in devices}
    nodes = []

    varactor_nets = []
    for device in devices:
        if device.model == tank.VARACTOR and device.nodes[0] not in varactor_nets:
            varactor_nets.append(device.nodes[0])
    if not varactor_nets:
        raise BiasError(f"{netlist}: vco_core holds no {tank.VARACTOR}")
    taps = {}
    for net in varactor_nets:
        if net in pins:
            raise BiasError(f"{netlist}: the varactor node {net} is a pin of vco_core")
        feeds = _feeds(devices, net)
        if not feeds:
            raise BiasError(f"{netlist}: no resistor or channel feeds the varactor node {net}")
        nodes.append(BiasNode(net, "varactor", (net,), feeds))
        for name, position in feeds:
            other = _other_end(by_name[name], position)
            far = by_name[name].nodes[other]
            if far not in pins:
                taps.setdefault(far, []).append((name, other))
    for net, loads in taps.items():
        nodes.append(BiasNode(net, "tap", (net,), tuple(loads), loads_moved=True))

    plates = {}
    for device in devices:
        if CAPACITOR.match(device.model) and len(device.nodes) >= 2:
            first, second = device.nodes[:2]
            if first in TANK:
                plates.setdefault(second, set()).add(first)
            if second in TANK:
                plates.setdefault(first, set()).add(second)
    switches = [device for device in devices if _is_mos(device)
                and device.nodes[0] in plates and device.nodes[2] in plates and device.nodes[0] != device.nodes[2]]
    for switch in switches:
        gate = switch.nodes[1]
        feeds = _feeds(devices, gate)
        if not feeds or gate in pins:
            raise BiasError(f"{netlist}: the gate of {switch.name} is not fed through a resistor")
        nodes.append(BiasNode(gate, "bank gate", (gate,), feeds))
        channel = (switch.nodes[0], switch.nodes[2])
        feeds = tuple(feed for net in channel for feed in _feeds(devices, net, exclude=(switch.name,)))
        if not feeds:
            raise BiasError(f"{netlist}: nothing biases the channel of {switch.name}")
        nodes.append(BiasNode(f"{channel[0]}_{channel[1]}", "bank channel", channel, feeds))

    tails = [device for device in devices if _is_mos(device) and device.nodes[0] == TAIL_DRAIN]
    if len(tails) != 1:
        raise BiasError(f"{netlist}: {len(tails)} transistors have their drain on {TAIL_DRAIN}, expected one tail")
    gate = tails[0].nodes[1]
    feeds = _feeds(devices, gate, exclude=(tails[0].name,))
    if not feeds or gate in pins:
        raise BiasError(f"{netlist}: the tail gate {gate} is not fed through a resistor")
    nodes.append(BiasNode(gate, "tail gate", (gate,), feeds))
    return nodes


# stepped netlists

def stepped_netlist(netlist, folder, node, step):
    """A copy of netlist whose node is raised by step through a source in series with its feed.

    A node's feed terminals move onto NET_feed, and the source holds the net
    step above it. A tap's loads move onto NET_load, held step above the tap.
    """
    devices, _ = core_devices(netlist)
    lines_of = {device.name: device for device in devices}
    moved = {}
    for name, position in node.terminals:
        if name not in lines_of:
            raise BiasError(f"{netlist}: vco_core has no {name}")
        moved.setdefault(name, []).append(position)

    sources, lines = [], []
    for index, net in enumerate(node.nets):
        side = f"{net}_{'load' if node.loads_moved else 'feed'}"
        high, low = (side, net) if node.loads_moved else (net, side)
        sources.append(f"vstep_{index}_{net} {high} {low} dc {step:.6g}")

    for number, (line, inside) in enumerate(tank.core_lines(netlist)):
        code, dollar, comment = line.partition("$")
        words = code.split()
        name = words[0].lower() if inside and words else ""
        if name in moved and lines_of[name].line == number:
            device = lines_of[name]
            plain = [k for k, word in enumerate(words) if k > 0 and "=" not in word]
            for position in moved.pop(name):
                net = device.nodes[position]
                words[plain[position]] = f"{net}_{'load' if node.loads_moved else 'feed'}"
            line = " ".join(words) + (f" {dollar}{comment}" if dollar else "")
        if inside and words and words[0].lower() == ".ends":
            lines.extend(sources)
        lines.append(line)
    if moved:
        raise BiasError(f"{netlist}: could not move {', '.join(moved)}")
    label = re.sub(r"\W", "_", node.label)
    return tank.write_netlist(folder, f"netlist_step_{label}", lines)


# static sensitivities

def sensitivity(baseline_ghz, stepped_ghz, step=STEP):
    """Static sensitivity in Hz/V from a run's frequency and the baseline's, in GHz."""
    values = (baseline_ghz, stepped_ghz, step)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) or step == 0:
        raise BiasError("a sensitivity needs two finite frequencies and a non-zero step")
    if min(baseline_ghz, stepped_ghz) <= 0:
        raise BiasError("a sensitivity needs two positive frequencies")
    return 1e9 * (stepped_ghz - baseline_ghz) / step


def varactor_sum(nodes, sensitivities):
    """The varactor nodes' sensitivities added up, in Hz/V."""
    members = [node.label for node in nodes if node.kind == "varactor"]
    if not members:
        raise BiasError("no varactor node to add up")
    missing = [label for label in members if label not in sensitivities]
    if missing:
        raise BiasError(f"no sensitivity for {', '.join(missing)}")
    return float(sum(sensitivities[label] for label in members))


def check_sum(total, control, tolerance=SUM_TOLERANCE):
    """Fail unless the varactor nodes add up to minus the control voltage's sensitivity.

    Each varactor sees its node less vctrl, so the two must cancel.
    """
    if not (math.isfinite(total) and math.isfinite(control)) or control == 0:
        raise BiasError("the sum check needs finite sensitivities and a control sensitivity")
    error = (total + control) / abs(control)
    if abs(error) > tolerance:
        raise BiasError(f"the varactor nodes add up to {total / 1e6:.1f} MHz/V against {-control / 1e6:.1f}, "
                        f"{100 * error:+.1f}%")
    return error


def tap_sums(nodes, sensitivities):
    """Each tap's own sensitivity beside the sum of the varactor nodes it feeds, both in Hz/V."""
    fed = {name: node.label for node in nodes if node.kind == "varactor" for name, _ in node.terminals}
    sums = {}
    for node in nodes:
        if node.kind == "tap":
            members = [fed[name] for name, _ in node.terminals if name in fed]
            if not members or any(label not in sensitivities for label in members + [node.label]):
                raise BiasError(f"no sensitivities to compare with the tap {node.label}")
            sums[node.label] = (sensitivities[node.label], sum(sensitivities[label] for label in members))
    return sums


def output_weights(nodes, sensitivities):
    """Gain on each net's voltage in the weighted output, in Hz/V, for the nodes that enter it."""
    weights = {}
    for node in nodes:
        if not node.weighted:
            continue
        value = sensitivities.get(node.label)
        if value is None or not math.isfinite(value):
            raise BiasError(f"no usable sensitivity for {node.label}")
        for net in node.nets:
            weights[net] = weights.get(net, 0.0) + value / len(node.nets)
    if not weights:
        raise BiasError("no node enters the weighted output")
    return weights


def matched(runs, rerun):
    """Each run with a baseline at its own level, repeating a run or the baseline where needed.

    runs maps labels to runs, the baseline among them; rerun(label, level)
    repeats one from that level on. A baseline that rang at a level can have
    no partner there, so the runs at that level move up to the next level it
    passed. Returns the other runs and the baselines by level.
    """
    baseline = runs["baseline"]
    baselines = {baseline["retries"]: baseline}
    ringing = set(range(LEVEL, baseline["retries"]))
    others = {label: run for label, run in runs.items() if label != "baseline"}
    for _ in range(2 * len(vco.LEVELS) * max(1, len(others))):
        unmatched = [label for label, run in others.items() if run["retries"] not in baselines]
        if not unmatched:
            return others, baselines
        label = unmatched[0]
        level = others[label]["retries"]
        if level in ringing:
            others[label] = rerun(label, min(above for above in range(level + 1, len(vco.LEVELS))
                                             if above not in ringing))
        else:
            repeated = rerun("baseline", level)
            baselines[repeated["retries"]] = repeated
            ringing.update(range(level, repeated["retries"]))
    raise BiasError("the static runs did not settle on matched levels")


def static_runs(header, netlist, band, vctrl, vdd, folder, nodes, supply=False, control=True):
    """Baselines, every node stepped and, with control and supply, vctrl stepped and vdd either side.

    Returns the runs by label (vctrl under 'vctrl', the supply under
    'vdd_high' and 'vdd_low'), each with the baselines by level that it is
    read against (matched()), and the CPU seconds of every run that
    finished, repeats included.
    """
    folder = Path(folder)
    jobs = {"baseline": (netlist, vctrl, 0.0, SETTLE)}
    if control:
        jobs["vctrl"] = (netlist, vctrl + STEP, 0.0, SETTLE)
    long = [node.label for node in nodes if node.kind in LONG]
    if long:
        jobs["baseline_long"] = (netlist, vctrl, 0.0, LONG_SETTLE)
    jobs.update({node.label: (stepped_netlist(netlist, folder, node, STEP), vctrl, 0.0,
                              LONG_SETTLE if node.kind in LONG else SETTLE) for node in nodes})
    if supply:
        jobs.update({"vdd_high": (netlist, vctrl, SUPPLY_STEP, SETTLE),
                     "vdd_low": (netlist, vctrl, -SUPPLY_STEP, SETTLE)})
    finished = []

    def rerun(label, level=LEVEL):
        cells, control, supply_step, settle = jobs[label]
        name = "bias_" + re.sub(r"\W", "_", label)
        run = vco.simulate(header, cells, band, control, vdd, folder, name=name, settle=settle, level=level,
                           supply_step=supply_step)
        finished.append(run["cpu_s"])
        return run

    with ThreadPoolExecutor(workers()) as pool:
        runs = dict(zip(jobs, pool.map(rerun, jobs)))

    groups = {"baseline": [label for label in jobs if label not in long and not label.startswith("baseline")]}
    if long:
        groups["baseline_long"] = long
    read = {}
    for baseline, labels in groups.items():
        group = {"baseline": runs[baseline], **{label: runs[label] for label in labels}}
        others, baselines = matched(group, lambda label, level: rerun(baseline if label == "baseline" else label,
                                                                       level))
        read.update({label: (run, baselines) for label, run in others.items()})
    return read, sum(finished)


def against_baseline(read, step=STEP):
    """A run's sensitivity in Hz/V against the baseline of its length at its own level."""
    run, baselines = read
    if run["retries"] not in baselines:
        raise BiasError(f"no baseline at level {run['retries']}")
    return sensitivity(baselines[run["retries"]]["frequency_ghz"], run["frequency_ghz"], step)


# weighted output

def weighted_source(weights, instance="xvco"):
    """A B-source whose voltage is the weighted sum of the nets' voltages, in Hz."""
    if not weights or not all(math.isfinite(gain) for gain in weights.values()):
        raise BiasError("the weighted output needs a finite gain on every net")
    terms = [f"({gain:.9e})*v({instance}.{net})" for net, gain in weights.items()]
    return f"b{OUTPUT} {OUTPUT} 0 v = " + "\n+ + ".join(terms) + "\n"


def core_nets(netlist):
    devices, pins = core_devices(netlist)
    return set(pins).union(*(device.nodes for device in devices))


def _operating_deck(header, netlist, band, vctrl, vdd, name, weights, supply_ac=False):
    missing = sorted(set(weights) - core_nets(netlist))
    if missing:
        raise BiasError(f"{netlist}: vco_core has no net {', '.join(missing)}")
    text = vco.deck(header, netlist, band, vctrl, vdd, name=name, stop=1e-9, supply_ac=supply_ac)
    return text[: text.index("\n.ic ")] + "\n"


def noise_commands(name, source):
    """Control lines for .noise of the weighted output against source, written to name.dat."""
    return [f"noise v({OUTPUT}) {source} {SWEEP} 1", "setplot noise1", f"wrdata {name}.dat all"]


def read_noise(path):
    """Frequencies, the weighted output's total density (Hz^2/Hz) and each source's share of it."""
    frequency, contributions = vco_noise.read_contributions(path)
    density = sum(contributions.values())
    ssb(frequency, density)
    return frequency, density, contributions


def noise_deck(header, netlist, band, vctrl, vdd, name, weights):
    """The core at its operating point with the weighted output, and .noise of it against vctrl.

    Nothing is held: at these offsets the coil ties outp and outn to the
    supply, so the pair's noise barely reaches the varactor nodes. The
    netlist is the plain one, without the varactors' loss sources.
    """
    text = _operating_deck(header, netlist, band, vctrl, vdd, name, weights)
    if text.count("\nvcontrol vctrl 0 ") != 1:
        raise BiasError("the VCO deck does not hold exactly one vcontrol")
    text = re.sub(r"\nvcontrol vctrl 0 (\S+)", r"\nvcontrol vctrl 0 dc \1 ac 1", text, count=1)
    control = spice.control_block(noise_commands(name, "vcontrol"))
    return text + "* weighted output, Hz\n" + weighted_source(weights) + "\n" + control + ".end\n"


def supply_deck(header, netlist, band, vctrl, vdd, name, weights):
    """The core at its operating point with 1 V of ac on every supply and high input, read at the weighted output."""
    text = _operating_deck(header, netlist, band, vctrl, vdd, name, weights, supply_ac=True)
    control = spice.control_block([f"ac {SWEEP}", f"let gain_re = real(v({OUTPUT}))",
                                   f"let gain_im = imag(v({OUTPUT}))", f"wrdata {name}.dat gain_re gain_im"])
    return text + "* weighted output, Hz\n" + weighted_source(weights) + "\n" + control + ".end\n"


def ssb(frequency, density):
    """L(f) in 1/Hz from the one-sided frequency noise S_f in Hz^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size == 0:
        raise BiasError("the frequency noise needs one density for each frequency")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(frequency > 0)):
        raise BiasError("the frequency noise is negative or not finite")
    return density / (2 * frequency ** 2)


def on_profile(frequency, values):
    """Values on a log-spaced sweep, interpolated onto PROFILE on log-log axes."""
    frequency = np.asarray(frequency, dtype=float)
    profile = vco_noise.PROFILE
    if frequency[0] > profile[0] * 1.001 or frequency[-1] < profile[-1] * 0.999:
        raise BiasError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the profile")
    return np.exp(np.interp(np.log(profile), np.log(frequency), np.log(np.maximum(values, 1e-300))))


def read_gain(path):
    """The ac sweep's frequencies and its complex gain into the weighted output, in Hz/V."""
    table = wave.read_table(path, expect=("frequency", "gain_re", "gain_im"))
    return table["frequency"], table["gain_re"] + 1j * table["gain_im"]


def write_sensitivities(path, nodes, sensitivities):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "kind", "nets", "weighted", "sensitivity_mhz_per_v"])
        for node in nodes:
            writer.writerow([node.label, node.kind, " ".join(node.nets), int(node.weighted),
                             f"{sensitivities[node.label] / 1e6:.4f}"])


def network(header, netlist, band, vctrl, vdd, folder, full=False, kvco=None):
    """The tuning network's frequency noise at one lock point, from the static sensitivities.

    Every node's sensitivity comes from one run with the node stepped by
    STEP, against a shared baseline. The varactor nodes must add up to minus
    kvco (Hz/V), or where it is not given to minus the sensitivity of vctrl
    stepped in the same way. The weighted output
    sums the varactor nodes, bank gates and bank channels times their
    sensitivities, so one .noise run gives the network's frequency noise
    with every correlation in it. Taps and the tail gate are measured only
    with full, which also runs the supply either side and its ac gain into
    the weighted output.

    Returns the nodes, sensitivities (Hz/V), their sum and what it was held to, the
    profile of L(f) (1/Hz on PROFILE) in total and by source, S_f at each
    sweep point, and the CPU seconds; with full, the supply pushing.
    """
    folder = Path(folder)
    nodes = bias_nodes(netlist)
    stepped = nodes if full else [node for node in nodes if node.weighted]
    read, cpu = static_runs(header, netlist, band, vctrl, vdd, folder, stepped, supply=full, control=kvco is None)
    sensitivities = {node.label: against_baseline(read[node.label]) for node in stepped}
    control = against_baseline(read["vctrl"]) if kvco is None else kvco
    baselines = read[stepped[0].label][1]
    total = varactor_sum(stepped, sensitivities)
    error = check_sum(total, control)
    weights = output_weights(stepped, sensitivities)

    name = "network_noise"
    _, seconds = spice.run(noise_deck(header, netlist, band, vctrl, vdd, name, weights), folder, name)
    cpu += seconds
    frequency, density, contributions = read_noise(folder / f"{name}.dat")
    sources = {source: on_profile(frequency, ssb(frequency, values)) for source, values in contributions.items()}
    result = {
        "nodes": stepped,
        "sensitivities": sensitivities,
        "varactor_sum": total,
        "control": control,
        "control_from": "vctrl" if kvco is None else "kvco",
        "sum_error": error,
        "weights": weights,
        "frequency_noise": (frequency, density),
        "total": on_profile(frequency, ssb(frequency, density)),
        "sources": sources,
        "baseline_ghz": baselines[min(baselines)]["frequency_ghz"],
        "levels": sorted(run["retries"] for run, _ in read.values()),
    }

    if full:
        result["taps"] = tap_sums(stepped, sensitivities)
        result["supply_static"] = 0.5 * (against_baseline(read["vdd_high"], SUPPLY_STEP)
                                         + against_baseline(read["vdd_low"], -SUPPLY_STEP))
        name = "network_supply"
        _, seconds = spice.run(supply_deck(header, netlist, band, vctrl, vdd, name, weights), folder, name)
        cpu += seconds
        frequency, gain = read_gain(folder / f"{name}.dat")
        result["supply_network_low"] = float(gain[0].real)
        magnitude = np.abs(gain)
        result["supply_network_unity"] = float(np.exp(np.interp(np.log(UNITY_GAIN), np.log(frequency),
                                                                np.log(np.maximum(magnitude, 1e-300)))))
    write_sensitivities(folder / "sensitivities.csv", stepped, sensitivities)
    result["cpu_s"] = cpu
    return result
