import math
import os
import re
from pathlib import Path

import numpy as np

DECK = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
CORNERS = {"typical": "()", "high": "(hrhc)"}
# the deck's own layer and cut names
DECK_LAYERS = {"allm1": "metal1", "allm2": "metal2", "allm3": "metal3", "allm4": "metal4",
               "allm5": "metal5", "allm6": "topmetal1", "allm7": "topmetal2"}
DECK_CUTS = {"alldiffcont": "cont", "via1": "via1", "via2": "via2", "via3": "via3", "via4": "via4",
             "via5": "topvia1", "via6": "topvia2"}
TOLERANCE = 1e-6


class NetworkError(Exception):
    pass


# KIT VALUES
def read_deck(text):
    """{corner: ({layer: ohm per square}, {cut: ohm per cut})} from the variants blocks of an extraction deck."""
    found = {}
    for corner, variant in CORNERS.items():
        sheets, cuts = {}, {}
        active = False
        for line in text.splitlines():
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "variants":
                active = variant in fields[1].split(",")
                continue
            if not active or len(fields) < 3:
                continue
            if fields[0] == "resist":
                layer = DECK_LAYERS.get(fields[1].split("/")[0].strip("()"))
                if layer:
                    sheets[layer] = float(fields[2]) / 1000.0
            elif fields[0] == "contact" and fields[1] in DECK_CUTS:
                cuts[DECK_CUTS[fields[1]]] = float(fields[2]) / 1000.0
        missing = sorted(set(DECK_LAYERS.values()) - set(sheets)) + sorted(set(DECK_CUTS.values()) - set(cuts))
        if missing:
            raise NetworkError(f"the extraction deck's variant {variant} lacks {' '.join(missing)}")
        found[corner] = (sheets, cuts)
    return found


def kit_values(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise NetworkError("PDK_ROOT is not set")
    path = Path(root) / DECK
    try:
        return read_deck(path.read_text())
    except OSError as error:
        raise NetworkError(f"cannot read the extraction deck: {error}")


# RECORDED SHAPES
# The model is one-dimensional. Every recorded wire is a straight strip of one layer, cut into
# segments at every point where something lands on it, and a segment costs the sheet resistance
# times its length over its width, centre to centre. A via stack costs the sum over its levels of
# one cut's resistance over the cuts drawn at that level, all cuts of a level taken in parallel.
# Pads inside a stack, contacts to diffusion and current crowding at the ends of a strip are left
# out. A strip that a device or a via column feeds along its whole length (a source strip, a rail
# under a long stack) is one node, so a terminal is that strip. Shapes that are not recorded
# (substrate, ties, parallel metal elsewhere) are left out, which can only raise a figure.

class Wire:
    def __init__(self, net, layer, x0, y0, x1, y1, width):
        if abs(x0 - x1) > TOLERANCE and abs(y0 - y1) > TOLERANCE:
            raise NetworkError(f"{net} {layer} wire is not straight: ({x0}, {y0}) to ({x1}, {y1})")
        if width <= 0:
            raise NetworkError(f"{net} {layer} wire of width {width}")
        self.net, self.layer, self.width = net, layer, width
        self.horizontal = abs(y0 - y1) <= TOLERANCE and abs(x0 - x1) > TOLERANCE
        if self.horizontal:
            self.fixed, self.low, self.high = y0, min(x0, x1), max(x0, x1)
        else:
            self.fixed, self.low, self.high = x0, min(y0, y1), max(y0, y1)

    def position(self, x, y):
        """Position along the wire of a point on it, or None."""
        along, across = (x, y) if self.horizontal else (y, x)
        if abs(across - self.fixed) > self.width / 2 + TOLERANCE:
            return None
        if along < self.low - TOLERANCE or along > self.high + TOLERANCE:
            return None
        return min(max(along, self.low), self.high)

    def point(self, position):
        return (position, self.fixed) if self.horizontal else (self.fixed, position)

    def ends(self):
        return [self.point(self.low), self.point(self.high)]

    def moved(self, dx, dy):
        (x0, y0), (x1, y1) = self.ends()
        return Wire(self.net, self.layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy, self.width)


class Stack:
    """Vias at one point from lower to upper, with the cuts drawn at each level."""

    def __init__(self, net, x, y, lower, upper, levels):
        if not levels or any(count < 1 for _, count in levels):
            raise NetworkError(f"{net} stack at ({x:.3f}, {y:.3f}) without cuts")
        self.net, self.x, self.y, self.lower, self.upper, self.levels = net, x, y, lower, upper, tuple(levels)

    def resistance(self, cuts):
        return sum(cuts[cut] / count for cut, count in self.levels)

    def moved(self, dx, dy):
        return Stack(self.net, self.x + dx, self.y + dy, self.lower, self.upper, self.levels)


class Terminal:
    def __init__(self, name, net, layer, x, y):
        self.name, self.net, self.layer, self.x, self.y = name, net, layer, x, y

    def moved(self, dx, dy, prefix=""):
        return Terminal(prefix + self.name, self.net, self.layer, self.x + dx, self.y + dy)


class Network:
    def __init__(self):
        self.wires, self.stacks, self.terminals = [], [], []
        self.fingers = {}       # decoupling fingers at each terminal group


    def wire(self, net, layer, x0, y0, x1, y1, width):
        self.wires.append(Wire(net, layer, x0, y0, x1, y1, width))

    def stack(self, net, x, y, lower, upper, levels):
        self.stacks.append(Stack(net, x, y, lower, upper, levels))

    def terminal(self, name, net, layer, x, y):
        self.terminals.append(Terminal(name, net, layer, x, y))

    def add(self, other, dx, dy, prefix=""):
        """Another cell's network, placed at (dx, dy), its terminals renamed with prefix."""
        self.wires += [wire.moved(dx, dy) for wire in other.wires]
        self.stacks += [stack.moved(dx, dy) for stack in other.stacks]
        self.terminals += [terminal.moved(dx, dy, prefix) for terminal in other.terminals]
        self.fingers.update({prefix + name: count for name, count in other.fingers.items()})

    def names(self, net):
        return [terminal.name for terminal in self.terminals if terminal.net == net]

    # GRAPH
    def graph(self, net, sheets, cuts):
        """Nodes and resistors of one net: ({terminal: node}, [(node, node, ohm)]), zero-ohm joins merged."""
        wires = [wire for wire in self.wires if wire.net == net]
        if not wires:
            raise NetworkError(f"no {net} wires recorded")
        marks = [set([wire.low, wire.high]) for wire in wires]
        links = []         # (wire, position, wire, position, ohm)

        def landing(layer, x, y, what):
            for index, wire in enumerate(wires):
                if wire.layer == layer:
                    position = wire.position(x, y)
                    if position is not None:
                        return index, position
            raise NetworkError(f"{what} lands on no {net} {layer} wire at ({x:.3f}, {y:.3f})")

        for stack in (s for s in self.stacks if s.net == net):
            what = f"{stack.lower}-{stack.upper} stack"
            low = landing(stack.lower, stack.x, stack.y, what)
            high = landing(stack.upper, stack.x, stack.y, what)
            links.append((*low, *high, stack.resistance(cuts)))
        for first, wire in enumerate(wires):
            for second in range(first + 1, len(wires)):
                other = wires[second]
                if wire.layer != other.layer:
                    continue
                for (one, one_wire), (two, two_wire) in (((first, wire), (second, other)), ((second, other), (first, wire))):
                    for point in one_wire.ends():
                        position = two_wire.position(*point)
                        if position is not None:
                            links.append((one, one_wire.position(*point), two, position, 0.0))
                if wire.horizontal != other.horizontal:
                    across = (other.fixed, wire.fixed) if wire.horizontal else (wire.fixed, other.fixed)
                    here, there = wire.position(*across), other.position(*across)
                    if here is not None and there is not None:
                        links.append((first, here, second, there, 0.0))
        named = {}
        for terminal in (t for t in self.terminals if t.net == net):
            named[terminal.name] = landing(terminal.layer, terminal.x, terminal.y, f"terminal {terminal.name}")
        for index, position, other, other_position, _ in links:
            marks[index].add(position)
            marks[other].add(other_position)
        for index, position in named.values():
            marks[index].add(position)

        # merge points closer than the tolerance, then zero-ohm links
        ids, parent = {}, []

        def node(index, position):
            for mark in sorted(marks[index]):
                if abs(mark - position) <= TOLERANCE:
                    position = mark
                    break
            key = (index, round(position, 6))
            if key not in ids:
                ids[key] = len(parent)
                parent.append(len(parent))
            return ids[key]

        def root(item):
            while parent[item] != item:
                parent[item] = parent[parent[item]]
                item = parent[item]
            return item

        resistors = []
        for index, wire in enumerate(wires):
            points = sorted(marks[index])
            per_length = sheets[wire.layer] / wire.width
            for low, high in zip(points, points[1:]):
                if high - low > TOLERANCE:
                    resistors.append((node(index, low), node(index, high), per_length * (high - low)))
                else:
                    parent[root(node(index, high))] = root(node(index, low))
        for index, position, other, other_position, ohm in links:
            first, second = node(index, position), node(other, other_position)
            if ohm > 0:
                resistors.append((first, second, ohm))
            else:
                parent[root(first)] = root(second)
        terminals = {name: root(node(*place)) for name, place in named.items()}
        resistors = [(root(a), root(b), ohm) for a, b, ohm in resistors if root(a) != root(b)]
        return terminals, resistors

    def reduced(self, net, groups, sheets, cuts):
        """The network seen from the terminal groups alone: [(group, group, ohm)] between every pair.

        The terminals of a group are joined, and every other node is eliminated (Kron reduction),
        so the resistors reproduce the drawn network exactly between the groups.
        """
        terminals, resistors = self.graph(net, sheets, cuts)
        place = {}
        for number, (name, members) in enumerate(groups.items()):
            for member in members:
                if member not in terminals:
                    raise NetworkError(f"no {net} terminal named {member}")
                place[terminals[member]] = number
        # nodes that no group reaches are left out, so the elimination stays regular
        neighbours = {}
        for a, b, _ in resistors:
            neighbours.setdefault(a, []).append(b)
            neighbours.setdefault(b, []).append(a)
        reached, frontier = set(place), list(place)
        while frontier:
            for other in neighbours.get(frontier.pop(), []):
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
        count = len(groups)
        resistors = [(a, b, ohm) for a, b, ohm in resistors if a in reached]
        size = count
        for a, b, _ in resistors:
            for node in (a, b):
                if node not in place:
                    place[node] = size
                    size += 1
        conductance = np.zeros((size, size))
        for a, b, ohm in resistors:
            i, j = place[a], place[b]
            if i != j:
                conductance[i, i] += 1 / ohm
                conductance[j, j] += 1 / ohm
                conductance[i, j] -= 1 / ohm
                conductance[j, i] -= 1 / ohm
        kept, inner = list(range(count)), list(range(count, size))
        reduced = conductance[np.ix_(kept, kept)]
        if inner:
            reduced = reduced - conductance[np.ix_(kept, inner)] @ np.linalg.solve(
                conductance[np.ix_(inner, inner)], conductance[np.ix_(inner, kept)])
        names = list(groups)
        links = []
        for i in range(count):
            if reduced[i, i] <= 0:
                raise NetworkError(f"{net}: {names[i]} is connected to nothing")
            for j in range(i + 1, count):
                if -reduced[i, j] > 1e-9:
                    links.append((names[i], names[j], -1 / reduced[i, j]))
        return links

    def resistances(self, net, reference, targets, sheets, cuts):
        """Resistance from the terminal reference to each target terminal, in ohm."""
        terminals, resistors = self.graph(net, sheets, cuts)
        for name in [reference, *targets]:
            if name not in terminals:
                raise NetworkError(f"no {net} terminal named {name}")
        nodes = sorted({a for a, _, _ in resistors} | {b for _, b, _ in resistors} | set(terminals.values()))
        index = {node: k for k, node in enumerate(nodes)}
        conductance = np.zeros((len(nodes), len(nodes)))
        for a, b, ohm in resistors:
            i, j = index[a], index[b]
            conductance[i, i] += 1 / ohm
            conductance[j, j] += 1 / ohm
            conductance[i, j] -= 1 / ohm
            conductance[j, i] -= 1 / ohm

        # nodes not reached from the reference are an open circuit
        reached, frontier = {index[terminals[reference]]}, [index[terminals[reference]]]
        neighbours = {}
        for a, b, _ in resistors:
            neighbours.setdefault(index[a], []).append(index[b])
            neighbours.setdefault(index[b], []).append(index[a])
        while frontier:
            for other in neighbours.get(frontier.pop(), []):
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
        open_ends = [name for name in targets if index[terminals[name]] not in reached]
        if open_ends:
            raise NetworkError(f"{net}: {' '.join(open_ends)} not connected to {reference}")

        kept = sorted(reached - {index[terminals[reference]]})
        if not kept:
            return {name: 0.0 for name in targets}
        position = {node: k for k, node in enumerate(kept)}
        reduced = conductance[np.ix_(kept, kept)]
        reference_node = index[terminals[reference]]
        columns = [name for name in targets if index[terminals[name]] != reference_node]
        found = {name: 0.0 for name in targets if name not in columns}
        if columns:
            injection = np.zeros((len(kept), len(columns)))
            for column, name in enumerate(columns):
                injection[position[index[terminals[name]]], column] = 1.0
            voltages = np.linalg.solve(reduced, injection)
            for column, name in enumerate(columns):
                found[name] = float(voltages[position[index[terminals[name]]], column])
        for name, value in found.items():
            if not math.isfinite(value) or value < 0:
                raise NetworkError(f"{net}: no finite resistance to {name}")
        return found


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# PATHS
def group(name):
    """Table row of a terminal: the decoupling's two strips of one device share a row."""
    return name.rsplit(" ", 1)[0] if name.startswith("decap ") else name


def paths(network, values):
    """Rows (net, path, typical ohm, high-end ohm) and the worst high-end and typical figure of each net.

    vref runs from the terminal pin to every other vref terminal. vss runs from each reference-plate
    driver (terminals ending in plateN) to every down-driver (ending in down), and a down-driver's
    row takes its worst plate driver.
    """
    plates = [name for name in network.names("vss") if re.search(r"plate\d+$", name)]
    downs = [name for name in network.names("vss") if name.endswith(" down")]
    targets = [name for name in network.names("vref") if name != "pin"]
    if "pin" not in network.names("vref") or not targets:
        raise NetworkError("the vref network has no pin or no terminal beside it")
    if not plates or not downs:
        raise NetworkError("the vss network lacks the reference-plate drivers or the down-drivers")

    found = {}
    for corner, (sheets, cuts) in values.items():
        for name, ohm in network.resistances("vref", "pin", targets, sheets, cuts).items():
            key = ("vref", f"pin to {group(name)}")
            found.setdefault(key, {})[corner] = max(found.get(key, {}).get(corner, 0.0), ohm)
        for plate in plates:
            for name, ohm in network.resistances("vss", plate, downs, sheets, cuts).items():
                key = ("vss", f"reference plate to {name}")
                found.setdefault(key, {})[corner] = max(found.get(key, {}).get(corner, 0.0), ohm)

    rows = [(net, path, by_corner["typical"], by_corner["high"])
            for (net, path), by_corner in sorted(found.items(), key=lambda item: (item[0][0] != "vref", natural(item[0][1])))]
    worst = {}
    for net in ("vref", "vss"):
        worst[f"{net}_path_ohm"] = max(row[3] for row in rows if row[0] == net)
        worst[f"{net}_path_typical_ohm"] = max(row[2] for row in rows if row[0] == net)
    return rows, worst


def print_paths(rows, worst, out):
    out.write(f"{'net':<6}{'path':<34}{'typical':>10}{'high-end':>10}  (ohm)\n")
    for net, path, typical, high in rows:
        out.write(f"{net:<6}{path:<34}{typical:10.2f}{high:10.2f}\n")
    for name, value in worst.items():
        out.write(f"{name} = {value:.3f}\n")
