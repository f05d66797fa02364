#!/usr/bin/env python3
"""Reduce Magic's RC extraction of a cell to our own RC netlist.

    rc_reduce.py --rc CELL.rc.spice --c CELL.c.spice --lvs LVS.spice --cell CELL [--names CELL.names]
                 [--ratio R --steps N] > CELL.spice

The resistor network of every net is reduced by exact steps (parallel and
series merging, dangling pieces, elimination of inner nodes that adds no
resistor). Then inner nodes are eliminated while leaving out each new resistor
whose ends are already joined by a detour of at most N resistors and under R
times its resistance, and the exact steps run again. Device terminals, ports
and the node that carries a net's own name are never eliminated. The
capacitors are those of the capacitance-only pass: each net's capacitance to
the substrate is spread over its nodes in the shares of the RC extraction, and
coupling capacitors stay where Magic puts them. Inner nets take the names of
the LVS netlist that their subcell labels carry. The counts after each step go
to stderr.
"""

import argparse
import heapq
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flatten_netlist  # noqa: E402


class NetlistError(Exception):
    pass


PIECE = re.compile(r"^(.*)\.([tn][0-9]+)$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f|a)?$", re.IGNORECASE)


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError("%s: '%s' is not a number" % (where, text))
    number = float(match.group(1))
    if match.group(2):
        number *= SCALE[match.group(2).lower()]
    return number


def cards(path):
    """Logical lines of a netlist: continuations joined, comments dropped."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError("cannot read %s: %s" % (path, error.strerror))
    try:
        return flatten_netlist.cards(text)
    except flatten_netlist.NetlistError as error:
        raise NetlistError("%s: %s" % (path, error))


def subcircuit(path, name=None):
    """The ports and element cards of one .subckt (the only one if no name)."""
    ports = None
    body = []
    found = 0
    inside = False
    wanted = False
    for number, card in cards(path):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise NetlistError("%s:%d: .subckt inside .subckt" % (path, number))
            if len(words) < 2:
                raise NetlistError("%s:%d: .subckt without a name" % (path, number))
            inside = True
            wanted = name is None or words[1] == name
            if wanted:
                found += 1
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if keyword.startswith(".ends"):
            if not inside:
                raise NetlistError("%s:%d: .ends outside a .subckt" % (path, number))
            inside = wanted = False
            continue
        if keyword in (".end", ".option", ".options", ".param", ".global"):
            continue
        if keyword.startswith("."):
            raise NetlistError("%s:%d: unexpected %s" % (path, number, words[0]))
        if not inside:
            raise NetlistError("%s:%d: element outside a .subckt" % (path, number))
        if wanted:
            body.append((number, words))
    if inside:
        raise NetlistError("%s: .subckt not closed" % path)
    if found != 1:
        what = ".subckt %s" % name if name else "one .subckt"
        raise NetlistError("%s holds %d of %s" % (path, found, what))
    return ports, body


class Network:
    """Resistors as conductances between nodes, with each node's capacitance to the substrate."""

    def __init__(self):
        self.edges = {}
        self.ground = {}
        self.kept = set()

    def node(self, node):
        self.edges.setdefault(node, {})
        self.ground.setdefault(node, 0.0)

    def connect(self, a, b, conductance):
        self.node(a)
        self.node(b)
        if a == b:
            return
        self.edges[a][b] = self.edges[a].get(b, 0.0) + conductance
        self.edges[b][a] = self.edges[b].get(a, 0.0) + conductance

    def resistors(self):
        return sum(len(neighbours) for neighbours in self.edges.values()) // 2

    def nodes(self):
        return len(self.edges)

    def fill(self, node):
        """Resistors that eliminating the node would add between its neighbours."""
        neighbours = list(self.edges[node])
        missing = 0
        for index, a in enumerate(neighbours):
            links = self.edges[a]
            for b in neighbours[index + 1:]:
                if b not in links:
                    missing += 1
        return missing

    def eliminate(self, node):
        """Star-mesh elimination, exact at dc. The node's capacitance goes to its
        neighbours in proportion to their conductances."""
        neighbours = self.edges.pop(node)
        capacitance = self.ground.pop(node)
        for other in neighbours:
            del self.edges[other][node]
        total = sum(neighbours.values())
        if not neighbours:
            raise NetlistError("node %s has no resistor left" % node)
        items = list(neighbours.items())
        for index, (a, ga) in enumerate(items):
            self.ground[a] += capacitance * ga / total
            for b, gb in items[index + 1:]:
                self.connect(a, b, ga * gb / total)
        return [other for other, _ in items]


def exact(network):
    """Eliminate inner nodes, fewest added resistors first, wherever the
    resistors added between the neighbours are no more than those removed."""
    queue = []

    def push(node):
        if node in network.kept or node not in network.edges:
            return
        degree = len(network.edges[node])
        gain = network.fill(node) - degree
        if gain <= 0:
            heapq.heappush(queue, (gain, degree, node))

    for node in list(network.edges):
        push(node)
    while queue:
        gain, degree, node = heapq.heappop(queue)
        if node not in network.edges:
            continue
        now = network.fill(node) - len(network.edges[node])
        if now != gain or len(network.edges[node]) != degree:
            push(node)
            continue
        for other in network.eliminate(node):
            push(other)


def by_degree(network, largest_degree):
    """Dangling pieces (one neighbour) or series nodes (two) and what they free."""
    queue = [node for node in network.edges if node not in network.kept and len(network.edges[node]) <= largest_degree]
    while queue:
        node = queue.pop()
        if node not in network.edges or node in network.kept or len(network.edges[node]) > largest_degree:
            continue
        queue.extend(network.eliminate(node))


def detour(network, a, b, budget, avoid, steps):
    """Whether a path of under budget ohm and at most steps resistors joins a
    and b without passing through avoid."""
    best = {a: 0.0}
    queue = [(0.0, 0, a)]
    while queue:
        distance, hops, node = heapq.heappop(queue)
        if node == b:
            return True
        if distance > best[node] or hops == steps:
            continue
        for other, conductance in network.edges[node].items():
            if other == avoid:
                continue
            through = distance + 1.0 / conductance
            if through < budget and through < best.get(other, budget):
                best[other] = through
                heapq.heappush(queue, (through, hops + 1, other))
    return False


def sparsify(network, ratio, steps, largest_degree=12):
    """Eliminate inner nodes, lowest degree first, leaving out every new
    resistor whose ends are already joined by a path of under ratio times its
    resistance and at most steps resistors, as long as the count does not rise."""
    queue = [(len(links), node) for node, links in network.edges.items() if node not in network.kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in network.edges or len(network.edges[node]) != degree or degree > largest_degree:
            continue
        links = network.edges[node]
        total = sum(links.values())
        items = list(links.items())
        new = []
        added = 0
        for index, (a, ga) in enumerate(items):
            for b, gb in items[index + 1:]:
                conductance = ga * gb / total
                if b in network.edges[a]:
                    new.append((a, b, conductance))
                elif not detour(network, a, b, ratio / conductance, node, steps):
                    new.append((a, b, conductance))
                    added += 1
        if added > degree:
            continue
        capacitance = network.ground.pop(node)
        del network.edges[node]
        for a, ga in items:
            del network.edges[a][node]
            network.ground[a] += capacitance * ga / total
        for a, b, conductance in new:
            network.connect(a, b, conductance)
        for a, _ in items:
            if a not in network.kept:
                heapq.heappush(queue, (len(network.edges[a]), a))


def pieces(network):
    """The kept nodes of every connected piece of the network."""
    seen = set()
    found = set()
    for start in network.edges:
        if start in seen:
            continue
        group = set()
        stack = [start]
        seen.add(start)
        while stack:
            node = stack.pop()
            if node in network.kept:
                group.add(node)
            for other in network.edges[node]:
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        found.add(frozenset(group))
    return found


def substrate_of(rc_path, capacitors, net_of):
    """The node that the pieces' capacitance goes to, Magic's substrate."""
    ends = set()
    for a, b, _ in capacitors:
        for node, other in ((a, b), (b, a)):
            if PIECE.match(node) and net_of(node) != net_of(other):
                ends.add(other)
    if len(ends) != 1:
        raise NetlistError("%s: the pieces' capacitance goes to %d nodes (%s), not to one substrate"
                           % (rc_path, len(ends), " ".join(sorted(ends)) or "none"))
    return ends.pop()


def read_names(path):
    """Magic's name of each net (a_X_Y) and the subcell labels on it (PATH.NAME)."""
    aliases = {}
    if path is None:
        return aliases
    for number, card in cards(path):
        words = card.split()
        if len(words) < 2:
            raise NetlistError("%s:%d: a net without a label" % (path, number))
        aliases[words[0]] = words[1:]
    return aliases


def names(lvs_body, nets, aliases):
    """A net whose subcell labels end in one name of an inner net of the LVS
    netlist takes that name, unless another net claims it too."""
    wanted = set()
    for _, words in lvs_body:
        if words[0][0] in "Xx":
            wanted.update(words[1:5])
    claims = {}
    for net in nets:
        leaves = set(label.rsplit(".", 1)[-1] for label in aliases.get(net, []) if "." in label)
        leaves &= wanted - nets
        if len(leaves) == 1:
            claims.setdefault(leaves.pop(), []).append(net)
    return {group[0]: leaf for leaf, group in claims.items() if len(group) == 1}


def unnamed(words):
    """Magic writes a net without a label as a_X_Y# in one pass and a_X_Y in the other."""
    return [words[0]] + [word.replace("#", "") for word in words[1:]]


def read_c(c_path):
    """Nets of the capacitance-only pass, and the capacitance between every pair."""
    ports, body = subcircuit(c_path)
    nets = set(ports)
    pairs = {}
    for number, words in body:
        words = unnamed(words)
        kind = words[0][0].upper()
        where = "%s:%d" % (c_path, number)
        if kind == "X":
            if len(words) < 6:
                raise NetlistError("%s: device with too few terminals" % where)
            nets.update(words[1:5])
        elif kind in "RC":
            if len(words) < 4:
                raise NetlistError("%s: %s without a value" % (where, words[0]))
            nets.update(words[1:3])
            if kind == "C" and words[1] != words[2]:
                key = tuple(sorted(words[1:3]))
                pairs[key] = pairs.get(key, 0.0) + value(words[3], where)
        else:
            raise NetlistError("%s: unknown element %s" % (where, words[0]))
    return ports, nets, pairs


def read_rc(rc_path, nets):
    """The resistive extraction as a network, its devices and its capacitors."""
    ports, body = subcircuit(rc_path)

    def net_of(node):
        if node in nets:
            return node
        match = PIECE.match(node)
        if match and match.group(1) in nets:
            return match.group(1)
        raise NetlistError("%s: node %s belongs to no net of the capacitance-only pass" % (rc_path, node))

    network = Network()
    devices = []
    capacitors = []
    resistors = 0
    for number, words in body:
        words = unnamed(words)
        kind = words[0][0].upper()
        where = "%s:%d" % (rc_path, number)
        if kind == "X":
            if len(words) < 6:
                raise NetlistError("%s: device with too few terminals" % where)
            for terminal in words[1:5]:
                net_of(terminal)
                network.node(terminal)
                network.kept.add(terminal)
            devices.append(words)
        elif kind == "R":
            if len(words) < 4:
                raise NetlistError("%s: resistor without a value" % where)
            a, b = words[1], words[2]
            if net_of(a) != net_of(b):
                raise NetlistError("%s: resistor between nets %s and %s" % (where, net_of(a), net_of(b)))
            resistance = value(words[3], where)
            if resistance <= 0:
                raise NetlistError("%s: resistor of %s ohm" % (where, words[3]))
            network.connect(a, b, 1.0 / resistance)
            resistors += 1
        elif kind == "C":
            if len(words) < 4:
                raise NetlistError("%s: capacitor without a value" % where)
            net_of(words[1])
            net_of(words[2])
            capacitors.append((words[1], words[2], value(words[3], where)))
        else:
            raise NetlistError("%s: unknown element %s" % (where, words[0]))
    if not devices:
        raise NetlistError("%s holds no device" % rc_path)
    if not resistors:
        raise NetlistError("%s holds no resistor" % rc_path)
    return ports, network, devices, capacitors, resistors, net_of


def reduce_cell(rc_path, c_path, lvs_path, cell, ratio=0.0, steps=0, names_path=None):
    lvs_ports, lvs_body = subcircuit(lvs_path, cell)
    aliases = read_names(names_path)
    c_ports, nets, pairs = read_c(c_path)
    rc_ports, network, devices, capacitors, resistors, net_of = read_rc(rc_path, nets)
    if sorted(rc_ports) != sorted(c_ports):
        raise NetlistError("the two extractions have different ports")
    missing = [port for port in lvs_ports if port not in rc_ports]
    if missing:
        raise NetlistError("no port %s in the extraction" % " ".join(missing))
    extra = [port for port in rc_ports if port not in lvs_ports]
    if extra:
        raise NetlistError("the extraction has ports %s that the LVS netlist has not" % " ".join(extra))
    counts = [("extracted", resistors, network.nodes()),
              ("parallel merging", network.resistors(), network.nodes())]

    # Every net keeps one node that carries its name and its coupling
    # capacitors: the node of its own name where Magic writes one (ports and
    # labelled nets), else the piece with the largest share of capacitance.
    substrate = substrate_of(rc_path, capacitors, net_of)
    weights = {}
    for a, b, farads in capacitors:
        for node, other in ((a, b), (b, a)):
            if other == substrate and net_of(node) != net_of(substrate):
                shares = weights.setdefault(net_of(node), {})
                shares[node] = shares.get(node, 0.0) + farads
    members = {}
    for node in network.edges:
        members.setdefault(net_of(node), []).append(node)
    anchors = {}
    for net, nodes in members.items():
        if net in network.edges:
            anchors[net] = net
        elif net in rc_ports:
            raise NetlistError("%s: port %s has no node of its own" % (rc_path, net))
        else:
            shares = weights.get(net, {})
            anchors[net] = max(sorted(nodes), key=lambda node: shares.get(node, 0.0))
    if substrate not in network.edges:
        raise NetlistError("%s: the substrate %s is on no resistor or device" % (rc_path, substrate))
    network.kept.update(anchors.values())

    # Magic gives each piece its share of the net's whole capacitance, coupling
    # included, and writes the coupling capacitors only between labelled nets.
    # Here the shares only spread the capacitance to the substrate of the
    # capacitance-only pass.
    coupling = []
    for (a, b), farads in sorted(pairs.items()):
        for net in (a, b):
            if net not in anchors:
                raise NetlistError("%s: net %s is missing from the resistive extraction" % (c_path, net))
        if net_of(substrate) in (a, b):
            net = b if a == net_of(substrate) else a
            shares = weights.get(net, {})
            total = sum(shares.values())
            if total > 0:
                for node, share in shares.items():
                    network.ground[node] += farads * share / total
            else:
                network.ground[anchors[net]] += farads
        else:
            coupling.append((anchors[a], anchors[b], farads))
    components = pieces(network)

    # exact steps
    by_degree(network, 1)
    counts.append(("dangling pieces", network.resistors(), network.nodes()))
    by_degree(network, 2)
    counts.append(("series merging", network.resistors(), network.nodes()))
    exact(network)
    counts.append(("elimination without fill", network.resistors(), network.nodes()))

    # approximate step, then the exact steps again
    if ratio > 0 and steps > 0:
        sparsify(network, ratio, steps)
        counts.append(("detours under %g" % ratio, network.resistors(), network.nodes()))
        exact(network)
        counts.append(("exact steps again", network.resistors(), network.nodes()))

    if pieces(network) != components:
        raise NetlistError("the reduction changed the connectivity of a net")
    renamed = names(lvs_body, set(anchors), aliases)
    return write(cell, lvs_ports, renamed, anchors, network, devices, coupling, substrate, net_of), counts


def write(cell, ports, renamed, anchors, network, devices, coupling, substrate, net_of):
    # pieces are written NET__tK, as in signoff's netlists
    def name(node):
        net = net_of(node)
        base = renamed.get(net, net)
        return base if node == anchors[net] else base + "__" + node[len(net) + 1:]

    lines = ["* %s with wire resistance, extracted by scripts/rc_extract.tcl and reduced by scripts/rc_reduce.py" % cell,
             ".subckt %s %s" % (cell, " ".join(ports))]
    for words in devices:
        lines.append(" ".join([words[0]] + [name(node) for node in words[1:5]] + words[5:]))
    count = 0
    for a in sorted(network.edges):
        for b, conductance in sorted(network.edges[a].items()):
            if a < b:
                lines.append("R%d %s %s %.6g" % (count, name(a), name(b), 1.0 / conductance))
                count += 1
    count = 0
    for node in sorted(network.ground):
        farads = network.ground[node]
        if farads > 0 and net_of(node) != net_of(substrate):
            lines.append("C%d %s %s %.6g" % (count, name(node), name(substrate), farads))
            count += 1
    for a, b, farads in coupling:
        if farads > 0:
            lines.append("C%d %s %s %.6g" % (count, name(a), name(b), farads))
            count += 1
    lines.append(".ends %s" % cell)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rc", required=True, help="Magic's netlist with extresist")
    parser.add_argument("--c", required=True, help="Magic's capacitance-only netlist")
    parser.add_argument("--lvs", required=True, help="the LVS netlist, for port names and order")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--names", help="subcell labels of each net, from scripts/rc_extract.tcl")
    parser.add_argument("--ratio", type=float, default=0.0,
                        help="leave out a new resistor whose ends a detour of under this share of its resistance joins")
    parser.add_argument("--steps", type=int, default=4, help="resistors in such a detour at most")
    arguments = parser.parse_args()
    try:
        text, counts = reduce_cell(arguments.rc, arguments.c, arguments.lvs, arguments.cell,
                                   arguments.ratio, arguments.steps, arguments.names)
    except NetlistError as error:
        print("rc_reduce: %s" % error, file=sys.stderr)
        return 1
    sys.stdout.write(text)
    for step, resistors, nodes in counts:
        print("rc_reduce: %-26s %8d resistors %8d nodes" % (step, resistors, nodes), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
