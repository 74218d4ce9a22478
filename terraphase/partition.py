import argparse
import math
import re
import sys
from collections import defaultdict, deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CELL = "vco_adc"
SHARED = ("vdd", "vss", "clk", "0")
HALVES = {
    "p": re.compile(r"xp_\S+|vin_p|trim_p\d+|yp\d+"),
    "n": re.compile(r"xn_\S+|vin_n|trim_n\d+|yn\d+"),
}
FLOATING = "floating"
# A full-supply edge of one half coupled through 10 aF into the smallest phase
# node of the other (about 5 fF with the sampler input) moves it by about
# 2.4 mV, which at the buffered pair's slope of about 0.27 mV per ps near its
# crossing shifts that edge by about 9 ps. That is a sixth of the sampler's own
# uncertain window (52.8 ps at tt) and 0.4% of the quantizer's 2.3 ns step,
# 1 / (2 N fVCO) at 27 MHz and N = 8.
BOUND_FF = 0.01
PARTNERS = 3

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class PartitionError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: tuple
    line: int


@dataclass
class Capacitor:
    a: str
    b: str
    farads: float
    line: int


@dataclass
class Netlist:
    path: Path
    cell: str
    devices: list
    capacitors: list


@dataclass
class Result:
    coupling_ff: float
    net: str
    partners: list
    nets: dict


# READING

def number(text):
    """A SPICE number with an optional scale suffix, None when it is none."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def statements(path):
    """Each line with its continuation lines joined on, and the number of its first line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PartitionError(f"{path}: cannot read ({error.strerror})") from error
    joined = []
    last = None
    for count, line in enumerate(lines, start=1):
        text = line.strip()
        if text.startswith("+"):
            if last is None:
                raise PartitionError(f"{path}:{count}: continuation line with no line to continue")
            joined[last][1] += " " + text[1:]
            continue
        joined.append([count, text])
        if text and not text.startswith("*"):
            last = len(joined) - 1
    return joined


def element(words, path, count):
    """A device, a capacitor, or None for a floating-metal tie; any other line fails."""
    where = f"{path}:{count}"
    name = words[0]
    kind = name[0].lower()
    nodes = [word.lower() for word in words[1:3]]
    if kind == "c":
        if len(words) != 4:
            raise PartitionError(f"{where}: capacitor {name} has {len(words) - 1} fields, two nets and a value are read")
        farads = number(words[3])
        if farads is None:
            raise PartitionError(f"{where}: capacitor {name} value '{words[3]}' is no number")
        if not math.isfinite(farads) or farads < 0:
            raise PartitionError(f"{where}: capacitor {name} value '{words[3]}' is no capacitance")
        return Capacitor(*nodes, farads, count)
    if kind == "r":
        if len(words) != 4 or number(words[3]) is None:
            raise PartitionError(f"{where}: resistor {name} is not two nets and a value")
        # signoff ties each piece of floating metal to node 0 through 1e15 ohm
        # for ngspice. The tie joins no nets, so skip it.
        if name.lower().startswith("rfloat") and nodes[1] == "0":
            return None
        return Device(name, tuple(nodes), count)
    if kind == "x":
        fields = words[1:]
        first = next((k for k, word in enumerate(fields) if "=" in word), len(fields))
        if any("=" not in word for word in fields[first:]):
            raise PartitionError(f"{where}: device {name} has a word without '=' among its parameters")
        if first < 3:
            raise PartitionError(f"{where}: device {name} names fewer than two nets and a model")
        return Device(name, tuple(word.lower() for word in fields[:first - 1]), count)
    raise PartitionError(
        f"{where}: cannot read '{' '.join(words)[:60]}', it is neither comment, device, capacitor, .subckt nor .ends"
    )


def read(path, cell=CELL):
    """Devices and capacitors of one subcircuit of an extracted netlist."""
    path = Path(path)
    devices, capacitors = [], []
    inside = None
    found = ended = False
    for count, text in statements(path):
        where = f"{path}:{count}"
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or inside is not None:
                raise PartitionError(f"{where}: .subckt without a name or inside another")
            inside = words[1].lower()
            if inside == cell:
                if found:
                    raise PartitionError(f"{where}: a second .subckt {cell}")
                found = True
            continue
        if keyword == ".ends":
            if inside is None or len(words) > 2 or (len(words) == 2 and words[1].lower() != inside):
                raise PartitionError(f"{where}: .ends that closes no open .subckt")
            ended |= inside == cell
            inside = None
            continue
        item = element(words, path, count)
        if inside is None:
            raise PartitionError(f"{where}: {words[0]} lies outside any .subckt")
        if inside != cell or item is None:
            continue
        (capacitors if isinstance(item, Capacitor) else devices).append(item)
    if not found:
        raise PartitionError(f"{path}: no .subckt {cell}")
    if not ended:
        raise PartitionError(f"{path}: .subckt {cell} has no .ends")
    return Netlist(path, cell, devices, capacitors)


# HALVES

def named(net):
    """The half that a net's name gives, 'shared' for the supplies and clock, None for Magic's own names."""
    if net in SHARED:
        return "shared"
    for half, pattern in HALVES.items():
        if pattern.fullmatch(net):
            return half
    return None


def search(touching, starts):
    """Every net reached from starts through device terminals, with the device that reached it first."""
    via = {net: None for net in starts}
    queue = deque(starts)
    while queue:
        for device in touching[queue.popleft()]:
            for node in device.nodes:
                if node not in SHARED and node not in via:
                    via[node] = device
                    queue.append(node)
    return via


def route(half, device):
    return f"half {half.upper()} by its name" if device is None else f"half {half.upper()} through {device.name}"


def owners(netlist):
    """The half of every net. A net that no device touches is floating metal."""
    touching = defaultdict(list)
    for device in netlist.devices:
        for node in dict.fromkeys(device.nodes):
            if node not in SHARED:
                touching[node].append(device)
    nets = dict.fromkeys([node for device in netlist.devices for node in device.nodes])
    nets.update(dict.fromkeys(node for capacitor in netlist.capacitors for node in (capacitor.a, capacitor.b)))
    reached = {half: search(touching, [net for net in nets if named(net) == half]) for half in HALVES}

    # both halves
    both = []
    for net in nets:
        vias = {half: reached[half][net] for half in HALVES if net in reached[half]}
        if len(vias) == 2:
            line = max(device.line for device in vias.values() if device is not None)
            both.append((line, net, vias))
    if both:
        # Name a net of Magic's own before a named one. The device that joins
        # the halves sits at it, and the named nets only follow from it.
        line, net, vias = min(both, key=lambda item: (named(item[1]) is not None, item[0]))
        more = f" ({len(both) - 1} more nets do too)" if len(both) > 1 else ""
        raise PartitionError(
            f"{netlist.path}:{line}: {net} reaches both halves, "
            + " and ".join(route(half, device) for half, device in vias.items()) + more
        )

    # neither half
    lost = [(touching[net][0].line, net) for net in nets if named(net) is None and net in touching
            and not any(net in reached[half] for half in HALVES)]
    if lost:
        line, net = min(lost)
        more = f" ({len(lost) - 1} more nets do too)" if len(lost) > 1 else ""
        raise PartitionError(f"{netlist.path}:{line}: {net} reaches neither half through device terminals{more}")

    owner = {}
    for net in nets:
        owner[net] = named(net) or next((half for half in HALVES if net in reached[half]), FLOATING)
    return owner


# COUPLING

def anchored(floating, capacitors, owner):
    """The floating nets joined by capacitors, directly or through other floating nets, to a net of a half or a shared net."""
    links = defaultdict(set)
    starts = set()
    for capacitor in capacitors:
        a, b = capacitor.a, capacitor.b
        if a in floating and b in floating:
            links[a].add(b)
            links[b].add(a)
        elif a in floating and owner[b] != FLOATING:
            starts.add(a)
        elif b in floating and owner[a] != FLOATING:
            starts.add(b)
    found = set(starts)
    queue = deque(starts)
    while queue:
        for net in links[queue.popleft()] - found:
            found.add(net)
            queue.append(net)
    return found


def through_floating(capacitors, owner):
    """Capacitance between the halves in series through floating metal, as ((net, net), farads).

    Eliminating the floating nets from the nodal capacitance matrix leaves
    C_xF L^-1 C_Fy between nets x and y, where L is the floating nets' own block.
    """
    floating = sorted(anchored({net for net, half in owner.items() if half == FLOATING}, capacitors, owner))
    if not floating:
        return []
    index = {net: k for k, net in enumerate(floating)}
    block = np.zeros((len(floating), len(floating)))
    sides = {half: defaultdict(lambda: np.zeros(len(floating))) for half in HALVES}
    for capacitor in capacitors:
        femto = capacitor.farads * 1e15
        for here, there in ((capacitor.a, capacitor.b), (capacitor.b, capacitor.a)):
            if here not in index or here == there:
                continue
            block[index[here], index[here]] += femto
            if there in index:
                block[index[here], index[there]] -= femto
            elif owner[there] in sides:
                sides[owner[there]][there][index[here]] += femto
    if not all(sides.values()):
        return []
    p_nets, n_nets = list(sides["p"]), list(sides["n"])
    p_side = np.array([sides["p"][net] for net in p_nets])
    n_side = np.array([sides["n"][net] for net in n_nets])
    series = p_side @ np.linalg.solve(block, n_side.T) * 1e-15
    return [((p_net, n_net), series[i, j]) for i, p_net in enumerate(p_nets) for j, n_net in enumerate(n_nets) if series[i, j] > 0]


def couplings(netlist, owner):
    """Capacitance from each net of a half to each net of the other half."""
    cross = defaultdict(lambda: defaultdict(float))
    pairs = [((capacitor.a, capacitor.b), capacitor.farads) for capacitor in netlist.capacitors
             if {owner[capacitor.a], owner[capacitor.b]} == set(HALVES)]
    for (a, b), farads in pairs + through_floating(netlist.capacitors, owner):
        cross[a][b] += farads
        cross[b][a] += farads
    return cross


def worst(cross):
    """The net with the largest sum to the other half, its sum and its partners, largest first; ties go to the first name."""
    if not cross:
        return None, 0.0, []
    totals = {net: sum(partners.values()) for net, partners in cross.items()}
    net = min(totals, key=lambda name: (-totals[name], name))
    partners = sorted(cross[net].items(), key=lambda item: (-item[1], item[0]))
    return net, totals[net], partners


# FIGURES

def check(path, cell=CELL):
    netlist = read(path, cell)
    owner = owners(netlist)
    nets = {half: sum(1 for owned in owner.values() if owned == half) for half in (*HALVES, FLOATING)}
    for half in HALVES:
        if not nets[half]:
            raise PartitionError(f"{path}: no net of half {half.upper()} in {cell}")
    net, farads, partners = worst(couplings(netlist, owner))
    return Result(farads * 1e15, net, partners, nets)


def describe(result):
    if result.net is None:
        return "no capacitor joins the two halves"
    shown = [f"{farads * 1e15:.4g} fF to {partner}" for partner, farads in result.partners[:PARTNERS]]
    rest = len(result.partners) - PARTNERS
    more = f" and {rest} more nets" if rest > 0 else ""
    return f"{result.net} couples {', '.join(shown)}{more}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="terraphase.partition")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default=CELL)
    args = parser.parse_args(argv)
    try:
        result = check(args.netlist, args.cell.lower())
    except PartitionError as error:
        print(f"partition: {error}", file=sys.stderr)
        return 2
    print(f"partition_coupling_ff = {result.coupling_ff:.6g}")
    print(describe(result))
    print(f"partition_nets_p = {result.nets['p']}")
    print(f"partition_nets_n = {result.nets['n']}")
    print(f"partition_floating_nets = {result.nets[FLOATING]}")
    if result.coupling_ff > BOUND_FF:
        print(f"partition: {result.net} couples {result.coupling_ff:.4g} fF to the other half, past the bound of {BOUND_FF} fF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
