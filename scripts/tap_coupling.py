#!/usr/bin/env python3
"""Coupling capacitance of every tap of an extracted tap array to each virtual ground, and the
largest difference between a tap and its mirror (p_i against n_i)."""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
RESISTORS = {"rppd", "rhigh", "rsil"}
DRIVER = re.compile(r"^d([pn])(\d+)$")
PORTS = re.compile(r"^(vgp|vgn|inp|inn|vref|vss|0|g[pn]\d+)$")


class NetlistError(ValueError):
    pass


@dataclass
class Netlist:
    name: str
    capacitors: list     # (node, node, farads)
    wires: list          # (node, node), resistors written by the extraction
    resistors: list      # (node, node, model), resistor devices


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a value")
    scale = SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    name, ended = None, False
    capacitors, wires, resistors = [], [], []
    for number, line in lines:
        where = f"{path}:{number}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if name is not None or len(fields) < 2:
                raise NetlistError(f"{where}: a second or empty .subckt")
            name = fields[1]
        elif head == ".ends":
            ended = True
        elif name is None or ended:
            raise NetlistError(f"{where}: '{line.strip()}' outside the subcircuit")
        elif head[0] == "c":
            if len(fields) != 4:
                raise NetlistError(f"{where}: capacitor '{line.strip()}' is not 'C a b value'")
            capacitors.append((fields[1], fields[2], value(fields[3], where)))
        elif head[0] == "r":
            if len(fields) != 4:
                raise NetlistError(f"{where}: resistor '{line.strip()}' is not 'R a b value'")
            value(fields[3], where)
            wires.append((fields[1], fields[2]))
        elif head[0] == "x":
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise NetlistError(f"{where}: instance '{line.strip()}' has no model")
            if nodes[-1].lower() in RESISTORS:
                if len(nodes) < 3:
                    raise NetlistError(f"{where}: resistor '{line.strip()}' lacks a terminal")
                resistors.append((nodes[0], nodes[1], nodes[-1].lower()))
        else:
            raise NetlistError(f"{where}: unknown line '{line.strip()}'")
    if name is None:
        raise NetlistError(f"{path}: no .subckt")
    if not ended:
        raise NetlistError(f"{path}: the subcircuit has no .ends")
    return Netlist(name, capacitors, wires, resistors)


class Nets:
    """Nodes of one extracted net, joined by the wire resistors and by the name before '__'."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def nets_of(netlist):
    nets = Nets()
    nodes = set()
    for first, second, _ in netlist.capacitors:
        nodes.update((first, second))
    for first, second in netlist.wires:
        nodes.update((first, second))
        nets.join(first, second)
    for first, second, _ in netlist.resistors:
        nodes.update((first, second))
    for node in nodes:
        nets.join(node, node.split("__")[0])
    names = defaultdict(set)
    for node in nodes:
        base = node.split("__")[0]
        if DRIVER.match(base) or PORTS.match(base):
            names[nets.find(node)].add(base)
    for root, found in names.items():
        if len(found) > 1:
            raise NetlistError(f"nets {', '.join(sorted(found))} are one net")
    return nets, {root: next(iter(found)) for root, found in names.items()}


def taps_of(netlist, nets, named):
    """Nets of each tap, from its driver node through the resistor chain to its virtual ground."""
    links = defaultdict(set)
    for first, second, _ in netlist.resistors:
        links[nets.find(first)].add(nets.find(second))
        links[nets.find(second)].add(nets.find(first))
    drivers = {}
    for root, name in named.items():
        match = DRIVER.match(name)
        if match:
            drivers[(match.group(1), int(match.group(2)))] = root
    if not drivers:
        raise NetlistError(f"{netlist.name}: no tap driver node (dp0, dn0, ...)")
    indices = sorted({index for _, index in drivers})
    for side in "pn":
        missing = [f"d{side}{index}" for index in indices if (side, index) not in drivers]
        if missing:
            raise NetlistError(f"{netlist.name}: no driver node {', '.join(missing)}")

    taps = {}
    for (side, index), start in drivers.items():
        seen, todo, ends = {start}, [start], set()
        while todo:
            for neighbour in links[todo.pop()]:
                if neighbour in seen:
                    continue
                name = named.get(neighbour)
                if name is not None:
                    ends.add(name)
                    continue
                seen.add(neighbour)
                todo.append(neighbour)
        if ends != {f"vg{side}"}:
            found = ", ".join(sorted(ends)) or "nothing"
            raise NetlistError(f"tap {side}{index} ends on {found}, not on vg{side} alone")
        taps[(side, index)] = seen
    return taps, indices


def coupling(netlist):
    """Returns {(side, index, ground): farads} for ground vgp and vgn."""
    nets, named = nets_of(netlist)
    grounds = {name: root for root, name in named.items() if name in ("vgp", "vgn")}
    for name in ("vgp", "vgn"):
        if name not in grounds:
            raise NetlistError(f"{netlist.name}: no net {name}")
    taps, indices = taps_of(netlist, nets, named)
    owner = {}
    for key, members in taps.items():
        for root in members:
            owner[root] = key
    ground_of = {root: name for name, root in grounds.items()}

    total = {(side, index, ground): 0.0 for side in "pn" for index in indices for ground in grounds}
    for first, second, farads in netlist.capacitors:
        for a, b in ((first, second), (second, first)):
            tap = owner.get(nets.find(a))
            ground = ground_of.get(nets.find(b))
            if tap is not None and ground is not None:
                total[(*tap, ground)] += farads
    return total, indices


@dataclass
class Mirror:
    index: int
    kind: str            # own: p_i to vgp against n_i to vgn; cross: p_i to vgn against n_i to vgp
    p_farads: float
    n_farads: float

    @property
    def difference(self):
        return abs(self.p_farads - self.n_farads)


def mirrors(total, indices):
    found = []
    for index in indices:
        found.append(Mirror(index, "own", total[("p", index, "vgp")], total[("n", index, "vgn")]))
        found.append(Mirror(index, "cross", total[("p", index, "vgn")], total[("n", index, "vgp")]))
    return found


def worst(found):
    return max(found, key=lambda mirror: mirror.difference)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist")
    parser.add_argument("--max-ff", type=float, help="fail when the worst difference exceeds this")
    args = parser.parse_args(argv)
    try:
        total, indices = coupling(read(args.netlist))
    except NetlistError as error:
        print(f"tap_coupling: {error}", file=sys.stderr)
        return 2

    print("tap  p to vgp  n to vgn  p to vgn  n to vgp  (fF)")
    for index in indices:
        row = [total[key] * 1e15 for key in
               (("p", index, "vgp"), ("n", index, "vgn"), ("p", index, "vgn"), ("n", index, "vgp"))]
        print(f"{index:3d}  " + "  ".join(f"{figure:8.3f}" for figure in row))
    high = worst(mirrors(total, indices))
    print(f"coupling_mirror_ff={high.difference * 1e15:.3f} (tap {high.index}, {high.kind})")
    if args.max_ff is not None and high.difference * 1e15 > args.max_ff:
        print(f"tap_coupling: {high.difference * 1e15:.3f} fF exceeds {args.max_ff:g} fF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
