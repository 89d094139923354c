#!/usr/bin/env python3
# ============================================================================
# current_density.py    Current density of the drawn power paths
# ============================================================================
import argparse
import math
import os
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

# ----------------------------------------------------------------------------
# Layers (sky130A.lyp)
# ----------------------------------------------------------------------------
CONDUCTOR = {(66, 20): "poly", (67, 20): "li1", (68, 20): "met1", (69, 20): "met2", (70, 20): "met3",
             (71, 20): "met4", (72, 20): "met5", (89, 44): "capm"}
CUT = {(66, 44): "licon", (67, 44): "mcon", (68, 44): "via", (69, 44): "via2", (70, 44): "via3",
       (71, 44): "via4"}
DIFF, POLYRES = (65, 20), (66, 13)
LABEL_LAYER = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
BETWEEN = {"mcon": ("li1", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3"),
           "via3": ("met3", "met4"), "via4": ("met4", "met5")}
ROUTED = ["li1", "met1", "met2", "met3", "met4", "met5"]

# The kit's limits are read from its technology LEF at run time, so no
# figure is copied by hand. The LEF states them at Tj = 90 C, which covers
# the 85 C corners.
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# Junctions between touching shapes of one layer, and the shortest step
# along a wire, are given a small resistance so that the network stays regular
JUNCTION_OHM = 1e-4
MIN_STEP = 1e-3


class DensityError(Exception):
    pass


# ----------------------------------------------------------------------------
# Design currents
# ----------------------------------------------------------------------------
@dataclass
class Half:
    """Fingers that conduct together, with the current of the whole group.

    gates maps a gate net, or a tuple of gate nets whose fingers conduct side
    by side, to its (drain net, source net). Every finger of one entry
    carries an equal share of the group's current.
    """
    gates: dict
    average_ma: float
    rms_ma: float


@dataclass
class Spec:
    """idle maps a gate net to the net of fingers that lie wholly on it and carry no current."""
    halves: dict
    ports: list
    idle: dict = field(default_factory=dict)


# Output stage: half-sine drain current of 120 mA peak in each half, so
# 120/pi mA average and 60 mA rms a drain. The thin sources carry both halves.
PEAK_MA = 120.0
OUTPUT_STAGE = Spec(
    halves={
        "p": Half({"gp": ("midp", "vss"), "cgp": ("dp", "midp")}, PEAK_MA / math.pi, PEAK_MA / 2),
        "n": Half({"gn": ("midn", "vss"), "cgn": ("dn", "midn")}, PEAK_MA / math.pi, PEAK_MA / 2),
    },
    ports=["vss", "dp", "dn"])

# Driver: each half switches the whole tail current, sized at 5 mA against
# the 3.5 mA of the 30 half-unit cells with every segment on. The tail
# fingers carry it in both halves. The neutralising fingers lie wholly on the
# far drain.
TAIL_MA = 5.0
SEGMENTS = tuple(f"t{index}" for index in range(8))
DRIVER = Spec(
    halves={
        "p": Half({"gp": ("dp", "tail"), SEGMENTS: ("tail", "vss")}, TAIL_MA / 2, TAIL_MA / math.sqrt(2)),
        "n": Half({"gn": ("dn", "tail"), SEGMENTS: ("tail", "vss")}, TAIL_MA / 2, TAIL_MA / math.sqrt(2)),
    },
    ports=["vss", "dp", "dn"],
    idle={"gp": "dn", "gn": "dp"})

SPECS = {"tramp19_output_stage": OUTPUT_STAGE, "tramp19_driver": DRIVER}


# ----------------------------------------------------------------------------
# Kit limits
# ----------------------------------------------------------------------------
@dataclass
class Limits:
    average: dict = field(default_factory=dict)    # mA/um of a wire or mA per cut
    rms: dict = field(default_factory=dict)        # mA/um of a wire
    sheet: dict = field(default_factory=dict)      # ohm/sq
    cut: dict = field(default_factory=dict)        # ohm per cut


def read_limits(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DensityError(f"cannot read the kit's technology LEF: {error}") from error
    limits = Limits()
    for name, body in re.findall(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1", text, re.MULTILINE | re.DOTALL):
        for key, table in (("DCCURRENTDENSITY AVERAGE", limits.average), ("ACCURRENTDENSITY RMS", limits.rms),
                           ("RESISTANCE RPERSQ", limits.sheet)):
            match = re.search(rf"^\s*{key}\s+([0-9.eE+-]+)\s*;", body, re.MULTILINE)
            if match:
                table[name] = float(match.group(1))
        match = re.search(r"^\s*RESISTANCE\s+([0-9.eE+-]+)\s*;", body, re.MULTILINE)
        if match:
            limits.cut[name] = float(match.group(1))
    for metal in ROUTED[1:]:
        for table, what in ((limits.average, "DCCURRENTDENSITY"), (limits.rms, "ACCURRENTDENSITY"),
                            (limits.sheet, "RPERSQ")):
            if metal not in table:
                raise DensityError(f"{path}: no {what} for {metal}")
    for via in BETWEEN:
        if via not in limits.average or via not in limits.cut:
            raise DensityError(f"{path}: no current density or resistance for {via}")
    if "li1" not in limits.sheet:
        raise DensityError(f"{path}: no RPERSQ for li1")
    return limits


def default_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DensityError("PDK_ROOT is not set, so the kit's technology LEF cannot be found")
    return Path(root) / TECH_LEF


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------
class Grid:
    """Buckets of rectangles for overlap queries."""

    def __init__(self, boxes, size=2.0):
        self.boxes, self.size = boxes, size
        self.buckets = defaultdict(list)
        for index, box in enumerate(boxes):
            for key in self.keys(box):
                self.buckets[key].append(index)

    def keys(self, box):
        size = self.size
        for i in range(math.floor(box[0] / size), math.floor(box[2] / size) + 1):
            for j in range(math.floor(box[1] / size), math.floor(box[3] / size) + 1):
                yield i, j

    def near(self, box):
        found = set()
        for key in self.keys(box):
            found.update(self.buckets.get(key, ()))
        return found


def overlap(a, b):
    return min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])


def touches(a, b, tol=1e-6):
    dx, dy = overlap(a, b)
    degenerate = a[0] == a[2] or a[1] == a[3]
    return dx >= -tol and dy >= -tol and (dx > tol or dy > tol or degenerate)


def inside(inner, outer, tol=1e-6):
    return (inner[0] >= outer[0] - tol and inner[1] >= outer[1] - tol and inner[2] <= outer[2] + tol
            and inner[3] <= outer[3] + tol)


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def read_cell(path):
    """Top cell of a GDS as rectangles by layer name, and its labels."""
    if not Path(path).is_file():
        raise DensityError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain RuntimeError on a broken stream
        raise DensityError(f"{path}: cannot be read as GDS ({error})") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise DensityError(f"{path}: {len(tops)} top cells, one expected")
    top = tops[0]
    shapes = defaultdict(list)
    for polygon in top.get_polygons():
        key = (polygon.layer, polygon.datatype)
        name = CONDUCTOR.get(key) or CUT.get(key) or {DIFF: "diff", POLYRES: "polyres"}.get(key)
        if name is None:
            continue
        points = np.round(polygon.points, 6)
        xs, ys = sorted(set(points[:, 0])), sorted(set(points[:, 1]))
        if len(points) != 4 or len(xs) != 2 or len(ys) != 2:
            raise DensityError(f"{path}: a {name} shape near {tuple(points[0])} is no rectangle")
        shapes[name].append((xs[0], ys[0], xs[1], ys[1]))
    labels = []
    for text in top.get_labels():
        if text.layer in LABEL_LAYER:
            labels.append((text.text, LABEL_LAYER[text.layer], tuple(text.origin)))
    if not shapes:
        raise DensityError(f"{path}: no shapes on any layer of the kit")
    return top.name, shapes, labels


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------
class Layout:
    def __init__(self, shapes, labels):
        self.boxes = []       # (layer, box) of every conductor shape
        self.layer_of = defaultdict(list)
        resistors = shapes.get("polyres", [])
        for layer in CONDUCTOR.values():
            for box in shapes.get(layer, []):
                # A resistor body joins nothing, since its poly is no wire
                if layer == "poly" and any(min(overlap(box, body)) > 0 for body in resistors):
                    continue
                self.layer_of[layer].append(len(self.boxes))
                self.boxes.append((layer, box))
        self.grid = {layer: Grid([self.boxes[i][1] for i in members]) for layer, members in self.layer_of.items()}
        self.parent = list(range(len(self.boxes)))
        self.cuts = []        # (cut layer, box, lower index, upper index)
        self.contacts = []    # (licon box, li1 index) over diffusion
        self.shapes = shapes

        for layer, members in self.layer_of.items():
            for index in members:
                for other in self.find(layer, self.boxes[index][1]):
                    if other > index and touches(self.boxes[index][1], self.boxes[other][1]):
                        self.join(index, other)
        self.connect_cuts()
        self.names = self.name_nets(labels)

    def find(self, layer, box, strict=False):
        if layer not in self.grid:
            return []
        members = self.layer_of[layer]
        found = []
        for position in self.grid[layer].near(box):
            index = members[position]
            other = self.boxes[index][1]
            if strict:
                dx, dy = overlap(box, other)
                if dx > 1e-6 and dy > 1e-6:
                    found.append(index)
            elif touches(box, other):
                found.append(index)
        return found

    def main(self, layer, box):
        """Largest shape of a layer under the centre of box."""
        x, y = centre(box)
        point = (x, y, x, y)
        candidates = [index for index in self.find(layer, point) if inside(point, self.boxes[index][1])]
        return max(candidates, key=lambda index: area(self.boxes[index][1]), default=None)

    def root(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, a, b):
        a, b = self.root(a), self.root(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)

    def connect_cuts(self):
        diffs = self.shapes.get("diff", [])
        diff_grid = Grid(diffs)
        capm = self.shapes.get("capm", [])
        for layer in CUT.values():
            for box in self.shapes.get(layer, []):
                if layer == "licon":
                    li = self.main("li1", box)
                    poly = self.main("poly", box)
                    if li is None:
                        continue
                    if poly is not None:
                        self.join(li, poly)
                    elif any(inside(box, diffs[i]) for i in diff_grid.near(box)):
                        self.contacts.append((box, li))
                    continue
                lower_layer, upper_layer = BETWEEN[layer]
                if layer == "via3" and any(min(overlap(box, plate)) > 0 for plate in capm):
                    lower_layer = "capm"
                lower, upper = self.main(lower_layer, box), self.main(upper_layer, box)
                if lower is None or upper is None:
                    continue
                self.join(lower, upper)
                self.cuts.append((layer, box, lower, upper))

    def name_nets(self, labels):
        names = {}
        for text, layer, (x, y) in labels:
            index = self.main(layer, (x, y, x, y))
            if index is None:
                raise DensityError(f"label {text} at ({x:.3f}, {y:.3f}) lies on no {layer}")
            net = self.root(index)
            if names.get(net, text) != text:
                raise DensityError(f"labels {names[net]} and {text} are on one net")
            names[net] = text
        return names

    def net(self, index):
        return self.names.get(self.root(index))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
@dataclass
class Finger:
    gate: str
    strips: tuple     # contacts (li1 index, licon centre) left and right
    nets: tuple


def fingers(layout):
    """Every poly finger across a diffusion, with its gate net and both terminals."""
    found = []
    contacts_grid = Grid([box for box, _ in layout.contacts])
    for diff in layout.shapes.get("diff", []):
        gates = []
        for index in layout.find("poly", diff, strict=True):
            box = layout.boxes[index][1]
            if box[1] <= diff[1] + 1e-6 and box[3] >= diff[3] - 1e-6:
                gates.append((box[0], box[2], index))
        gates.sort()
        edges = [diff[0]] + [x for x0, x1, _ in gates for x in (x0, x1)] + [diff[2]]
        strips = []
        for left, right in zip(edges[0::2], edges[1::2]):
            region = (left, diff[1], right, diff[3])
            terminals = sorted((layout.contacts[i][1], centre(layout.contacts[i][0])) for i in contacts_grid.near(region)
                               if inside(layout.contacts[i][0], region))
            strips.append(terminals)
        for position, (_, _, index) in enumerate(gates):
            left, right = strips[position], strips[position + 1]
            gate = layout.net(index)
            nets = ({layout.net(i) for i, _ in left}, {layout.net(i) for i, _ in right})
            found.append(Finger(gate, (left, right), nets))
    return found


# ----------------------------------------------------------------------------
# Network of one net
# ----------------------------------------------------------------------------
@dataclass
class Element:
    kind: str         # "wire" or "via"
    layer: str
    where: tuple      # x, y
    size: float       # width in um, or number of cuts
    nodes: tuple
    ohm: float


# Each shape is a wire along its long side, of the layer's sheet resistance,
# and each cut a resistor of the LEF's value. A half's current enters at the
# contacts of its fingers and leaves at the net's port labels, or at the
# other fingers on an inner net, so the solved network gives the current in
# every stretch of wire and every cut.
class Network:
    def __init__(self, layout, net, limits):
        self.layout, self.limits = layout, limits
        members = [i for i, (layer, _) in enumerate(layout.boxes)
                   if layer in ROUTED and layout.net(i) == net]
        self.members = set(members)
        self.owner = {}
        for index in members:
            self.owner[index] = self.container(index)
        self.points = defaultdict(list)   # shape -> [(position, node)]
        self.elements = []
        self.count = 0
        self.net = net

        # Junctions between shapes of one layer
        for index in members:
            if self.owner[index] != index:
                continue
            layer, box = layout.boxes[index]
            for other in layout.find(layer, box):
                if other <= index or other not in self.members or self.owner[other] != other:
                    continue
                dx, dy = overlap(box, layout.boxes[other][1])
                joint = (max(box[0], layout.boxes[other][1][0]), max(box[1], layout.boxes[other][1][1]))
                joint = (joint[0] + max(dx, 0) / 2, joint[1] + max(dy, 0) / 2)
                a, b = self.node(index, joint), self.node(other, joint)
                self.elements.append(Element("joint", layer, joint, 0.0, (a, b), JUNCTION_OHM))

        # Every cut is its own resistor, so current crowds as it would.
        # Neighbouring cuts between the same two shapes form one array,
        # which is rated on its count.
        groups = defaultdict(list)
        for layer, box, lower, upper in layout.cuts:
            if lower in self.members:
                groups[(layer, self.owner[lower], self.owner[upper])].append(box)
        self.arrays = []
        for (layer, lower, upper), boxes in groups.items():
            for cluster in clusters(boxes):
                members = []
                for box in cluster:
                    where = centre(box)
                    a, b = self.node(lower, where), self.node(upper, where)
                    members.append(len(self.elements))
                    self.elements.append(Element("cut", layer, where, 1, (a, b), limits.cut[layer]))
                xs = [centre(box)[0] for box in cluster]
                ys = [centre(box)[1] for box in cluster]
                self.arrays.append(Element("via", layer, (sum(xs) / len(xs), sum(ys) / len(ys)), len(cluster),
                                           tuple(members), 0.0))

    def container(self, index):
        layer, box = self.layout.boxes[index]
        best = index
        for other in self.layout.find(layer, box):
            if other in self.members and inside(box, self.layout.boxes[other][1]) and \
                    (area(self.layout.boxes[other][1]), -other) > (area(self.layout.boxes[best][1]), -best):
                best = other
        return best

    def node(self, index, where):
        index = self.owner[index]
        node = self.count
        self.count += 1
        self.points[index].append((axis_position(self.layout.boxes[index][1], where), node))
        return node

    def wires(self):
        """Chain the points of every shape along its long axis."""
        for index, points in self.points.items():
            layer, box = self.layout.boxes[index]
            width = min(box[2] - box[0], box[3] - box[1])
            points.sort()
            for (first, a), (second, b) in zip(points, points[1:]):
                step = max(second - first, MIN_STEP)
                middle = (first + second) / 2
                where = (middle, centre(box)[1]) if box[2] - box[0] >= box[3] - box[1] else (centre(box)[0], middle)
                self.elements.append(Element("wire", layer, where, width, (a, b),
                                             self.limits.sheet[layer] * step / width))

    def solve(self, injections, grounds):
        """Current through every element for each column of injections (A or mA alike)."""
        size = self.count
        rows, cols, values = [], [], []
        for element in self.elements:
            a, b = element.nodes
            g = 1.0 / element.ohm
            rows += [a, b, a, b]
            cols += [a, b, b, a]
            values += [g, g, -g, -g]
        matrix = coo_matrix((values, (rows, cols)), shape=(size, size)).tocsr()
        count, component = connected_components(matrix, directed=False)
        grounded = set(component[node] for node in grounds)
        for column in injections.T:
            for part in range(count):
                mask = component == part
                if np.any(np.abs(column[mask]) > 0) and part not in grounded:
                    if abs(column[mask].sum()) > 1e-9 * np.abs(column).max():
                        raise DensityError(f"net {self.net}: device current with no path to its port")
        anchors = set(grounds)
        for part in range(count):
            if part not in grounded:
                anchors.add(int(np.flatnonzero(component == part)[0]))
        keep = np.array([node not in anchors for node in range(size)])
        reduced = matrix[keep][:, keep].tocsc()
        volts = np.zeros((size, injections.shape[1]))
        if reduced.shape[0]:
            volts[keep] = splu(reduced).solve(np.ascontiguousarray(injections[keep]))
        currents = []
        for element in self.elements:
            a, b = element.nodes
            currents.append((volts[a] - volts[b]) / element.ohm)
        return np.array(currents)


def axis_position(box, where):
    if box[2] - box[0] >= box[3] - box[1]:
        return min(max(where[0], box[0]), box[2])
    return min(max(where[1], box[1]), box[3])


def clusters(boxes, gap=1.0):
    """Cuts split into arrays wherever neighbours lie more than gap apart."""
    grid = Grid(boxes, size=max(gap, 1.0))
    parent = list(range(len(boxes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for i, box in enumerate(boxes):
        grown = (box[0] - gap, box[1] - gap, box[2] + gap, box[3] + gap)
        for j in grid.near(grown):
            if j > i and touches(grown, boxes[j]):
                parent[root(j)] = root(i)
    groups = defaultdict(list)
    for i, box in enumerate(boxes):
        groups[root(i)].append(box)
    return list(groups.values())


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
@dataclass
class Worst:
    ratio: float
    net: str
    kind: str
    layer: str
    where: tuple
    size: float
    average_ma: float
    rms_ma: float


def check(path, spec, limits, listing=None):
    """Worst ratio of design current to the kit's limit, and its element.

    listing, if given, collects every rated element.
    """
    _, shapes, labels = read_cell(path)
    layout = Layout(shapes, labels)
    all_fingers = fingers(layout)

    # Fingers of every entry, each carrying an equal share of its half's current
    members = {}
    for name, half in spec.halves.items():
        for gate, (drain, source) in half.gates.items():
            nets = gate if isinstance(gate, tuple) else (gate,)
            found = []
            for finger in all_fingers:
                if finger.gate not in nets:
                    continue
                left, right = finger.nets
                if finger.gate in spec.idle and left == right == {spec.idle[finger.gate]}:
                    continue
                if len(left) != 1 or len(right) != 1 or {next(iter(left)), next(iter(right))} != {drain, source}:
                    raise DensityError(f"a finger of {finger.gate} lies between {sorted(left, key=str)} and "
                                       f"{sorted(right, key=str)}, not {drain} and {source}")
                found.append(finger)
            for net in nets:
                if not any(finger.gate == net for finger in found):
                    raise DensityError(f"no finger with its gate on {net}")
            members[(name, gate)] = found

    halves = list(spec.halves)
    nets = sorted({net for half in spec.halves.values() for pair in half.gates.values() for net in pair})
    worst = None
    for net in nets:
        network = Network(layout, net, limits)
        injections = defaultdict(lambda: np.zeros(len(halves)))
        for column, name in enumerate(halves):
            for gate, (drain, source) in spec.halves[name].gates.items():
                fingers_of_gate = members[(name, gate)]
                for finger in fingers_of_gate:
                    for strips, strip_nets in zip(finger.strips, finger.nets):
                        if net not in strip_nets:
                            continue
                        sign = -1.0 if net == drain else 1.0
                        for contact in strips:
                            injections[contact][column] += sign / len(fingers_of_gate) / len(strips)
        nodes = {}
        for contact in injections:
            li, where = contact
            nodes[contact] = network.node(li, where)
        grounds = []
        if net in spec.ports:
            for text, layer, (x, y) in labels:
                if text == net:
                    index = layout.main(layer, (x, y, x, y))
                    grounds.append(network.node(index, (x, y)))
            if not grounds:
                raise DensityError(f"no label of port {net}")
        network.wires()
        vector = np.zeros((network.count, len(halves)))
        for contact, node in nodes.items():
            vector[node] = injections[contact]
        if net not in spec.ports and np.any(np.abs(vector.sum(axis=0)) > 1e-9):
            raise DensityError(f"net {net} has no port but its device currents do not balance")
        currents = network.solve(vector, grounds)
        averages = np.array([spec.halves[name].average_ma for name in halves])
        rmses = np.array([spec.halves[name].rms_ma for name in halves])
        rated = [(element, current) for element, current in zip(network.elements, currents)
                 if element.kind == "wire" and element.layer != "li1"]
        rated += [(array, currents[list(array.nodes)].sum(axis=0)) for array in network.arrays]
        for element, current in rated:
            # Halves conduct in turn: averages add, rms bounded by the sum
            average = float(np.abs(current) @ averages)
            rms = float(np.abs(current) @ rmses)
            if element.kind == "via":
                ratio = average / (element.size * limits.average[element.layer])
            else:
                ratio = max(average / (element.size * limits.average[element.layer]),
                            rms / (element.size * limits.rms[element.layer]))
            found = Worst(ratio, net, element.kind, element.layer, element.where, element.size, average, rms)
            if listing is not None:
                listing.append(found)
            if worst is None or ratio > worst.ratio:
                worst = found
    if worst is None:
        raise DensityError("no wire or via carries design current")
    return worst


def describe(worst):
    size = f"{worst.size:.0f} cuts" if worst.kind == "via" else f"{worst.size:.3f} um wide"
    return (f"{worst.net} {worst.layer} {worst.kind} at ({worst.where[0]:.2f}, {worst.where[1]:.2f}), {size}, "
            f"{worst.average_ma:.2f} mA average, {worst.rms_ma:.2f} mA rms")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst current density of the drawn power paths")
    parser.add_argument("gds", nargs="*", default=["build/gds/tramp19_output_stage.gds",
                                                   "build/gds/tramp19_driver.gds"])
    parser.add_argument("--lef", help="the kit's technology LEF (default: under $PDK_ROOT)")
    parser.add_argument("--list", type=int, default=0, metavar="N", help="also print the N worst elements a cell")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.lef or default_lef())
        results = []
        for path in args.gds:
            name, _, _ = read_cell(path)
            if name not in SPECS:
                raise DensityError(f"{path}: no design currents for cell {name}")
            listing = []
            worst = check(path, SPECS[name], limits, listing)
            results.append((name, worst))
            for found in sorted(listing, key=lambda item: -item.ratio)[:args.list]:
                print(f"{name}: {found.ratio:8.3f}  {describe(found)}")
    except DensityError as error:
        print(f"current_density: {error}", file=sys.stderr)
        return 1
    for name, worst in results:
        print(f"{name}: {describe(worst)}")
        print(f"current_density_ratio_{name.removeprefix('tramp19_')} = {worst.ratio:.4f}")
    print(f"current_density_ratio = {max(worst.ratio for _, worst in results):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
