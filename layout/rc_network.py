#!/usr/bin/env python3
# ============================================================================
# rc_network.py    Magic's rc netlist with distributed gate fingers
# ============================================================================
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)
POLY = "sky130_fd_pr__res_generic_po"
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5")

# Magic's gate poly (allpolynonres) at the kit's typical rp1, ohm a square
POLY_SHEET = 48.2

# Finger poly is written as a plain resistor scaled by the kit's poly sheet
# rp1 and given its temperature coefficients, so that it follows the
# resistance corner and the temperature. signoff's netlist match counts a kit
# resistor as a device, which the schematic's gates do not have.
POLY_SCALE = "scale={rp1/48.2} tc1={tc1rsgpu} tc2={tc2rsgpu}"


class NetworkError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetworkError(f"{where}: '{text}' is no number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def base(node):
    """Net of a node of Magic's rc netlist, whose other pieces are NET__*."""
    return node.split("__")[0]


class Finger:
    def __init__(self, name, pins, model, values):
        self.name, self.model = name, model
        self.drain, self.gate, self.source, self.bulk = pins
        self.values = values

    @property
    def poly_ohm(self):
        """End-to-end poly over the channel at the typical sheet."""
        return POLY_SHEET * self.values["w"] / self.values["l"]


class Resistor:
    def __init__(self, name, first, second, ohm, poly=False):
        self.name, self.first, self.second, self.ohm, self.poly = name, first, second, ohm, poly


class Netlist:
    def __init__(self, cell, ports):
        self.cell, self.ports = cell, ports
        self.fingers, self.resistors, self.capacitors, self.devices = [], [], [], []


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read(path):
    """Fingers, wire resistors, capacitors and other devices of an rc netlist."""
    joined = []
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((line_number, line))
    netlist, inside = None, False
    for line_number, line in joined:
        where = f"{path}:{line_number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None or len(words) < 2:
                raise NetworkError(f"{where}: unexpected subcircuit line '{line}'")
            netlist, inside = Netlist(words[1], words[2:]), True
            continue
        if head == ".ends":
            if not inside:
                raise NetworkError(f"{where}: .ends outside the subcircuit")
            inside = False
            continue
        if not inside:
            raise NetworkError(f"{where}: line outside the subcircuit '{line}'")
        if head[0] == "r":
            if len(words) != 4 and words[4:] != POLY_SCALE.split():
                raise NetworkError(f"{where}: resistor line cannot be parsed '{line}'")
            ohm = number(words[3], where)
            if ohm <= 0:
                raise NetworkError(f"{where}: resistor of {ohm} ohm")
            netlist.resistors.append(Resistor(words[0], words[1], words[2], ohm, len(words) > 4))
            continue
        pins = [word for word in words[1:] if "=" not in word]
        values = {}
        for word in words[1:]:
            if "=" in word:
                key, text = word.split("=", 1)
                values[key.lower()] = number(text, where)
        if head[0] == "c":
            if len(words) != 4:
                raise NetworkError(f"{where}: capacitor line cannot be parsed '{line}'")
            farad = number(words[3], where)
            if farad < 0:
                raise NetworkError(f"{where}: negative capacitance '{line}'")
            netlist.capacitors.append((words[0], words[1], words[2], farad))
        elif head[0] == "x" and pins and pins[-1] in MOS:
            if len(pins) != 5 or not {"w", "l", "ad", "as", "pd", "ps"} <= set(values):
                raise NetworkError(f"{where}: MOS line cannot be parsed '{line}'")
            netlist.fingers.append(Finger(words[0], pins[:4], pins[-1], values))
        elif head[0] == "x" and len(pins) >= 3:
            netlist.devices.append((words[0], pins[:-1], pins[-1], values, line))
        else:
            raise NetworkError(f"{where}: line cannot be parsed '{line}'")
    if netlist is None:
        raise NetworkError(f"{path}: no subcircuit")
    if inside:
        raise NetworkError(f"{path}: subcircuit {netlist.cell} has no .ends")
    if not netlist.resistors:
        raise NetworkError(f"{path}: no wire resistor, so this is no rc extraction")
    if not netlist.fingers:
        raise NetworkError(f"{path}: no MOS finger")
    return netlist


# ----------------------------------------------------------------------------
# Distributed gate fingers
# ----------------------------------------------------------------------------
def distribute(netlist):
    """Gate fingers as distributed lines.

    Magic puts each finger's gate terminal at the middle of its poly, so a
    finger contacted at both ends reaches its gate through R/4 of the poly
    over the channel, where the distributed line gives R/12. The resistors
    that meet a gate terminal are scaled so that the terminal's resistance
    to its neighbours falls by R/6, and they are marked as poly. A dummy
    whose gate sits on its own diffusion has no poly of its own.
    """
    diffusions = {node for finger in netlist.fingers for node in (finger.drain, finger.source)}
    gates = defaultdict(list)
    for finger in netlist.fingers:
        if finger.gate not in diffusions:
            gates[finger.gate].append(finger)
    touching = defaultdict(list)
    for resistor in netlist.resistors:
        for node in (resistor.first, resistor.second):
            if node in gates:
                touching[node].append(resistor)
    scale = {}
    for node, fingers in gates.items():
        outward = [resistor for resistor in touching[node]
                   if resistor.first not in gates or resistor.second not in gates]
        if not outward:
            raise NetworkError(f"gate terminal {node} has no resistor to its gate line")
        lumped = 1.0 / sum(1.0 / resistor.ohm for resistor in outward)
        excess = sum(finger.poly_ohm for finger in fingers) / len(fingers) / 6.0
        if excess >= lumped:
            raise NetworkError(f"gate terminal {node}: {lumped:.4g} ohm to its gate line is under R/6 "
                               f"({excess:.4g} ohm), so it is no finger split at its middle")
        scale[node] = (lumped - excess) / lumped
    resistors = []
    for resistor in netlist.resistors:
        factors = [scale[node] for node in (resistor.first, resistor.second) if node in scale]
        if not factors:
            resistors.append(resistor)
            continue
        factor = float(np.prod(factors)) ** (1.0 / len(factors))
        resistors.append(Resistor(resistor.name, resistor.first, resistor.second, resistor.ohm * factor, True))
    distributed = Netlist(netlist.cell, netlist.ports)
    distributed.fingers, distributed.capacitors, distributed.devices = (netlist.fingers, netlist.capacitors,
                                                                        netlist.devices)
    distributed.resistors = resistors
    return distributed


def tie_bodies(netlist):
    """Every finger's body on the port of its net.

    Magic takes the undrawn substrate of the cell as one tile and threads
    the bodies of every row onto one resistive line through it, which joins
    rows across the p-tap rings between them. That line is no part of the
    drawing, so its resistors go and each body sits on its net's port.
    """
    terminals = {node for finger in netlist.fingers for node in (finger.drain, finger.gate, finger.source)}
    terminals |= {node for device in netlist.devices for node in device[1]}
    bodies = {finger.bulk for finger in netlist.fingers} - terminals
    port_of = {}
    for node in bodies:
        net = base(node)
        if net not in netlist.ports:
            raise NetworkError(f"body node {node} lies on {net}, which is no port")
        port_of[node] = net
    tied = Netlist(netlist.cell, netlist.ports)
    tied.devices = netlist.devices
    tied.fingers = [Finger(finger.name, [finger.drain, finger.gate, finger.source,
                                         port_of.get(finger.bulk, finger.bulk)], finger.model, finger.values)
                    for finger in netlist.fingers]
    tied.resistors = [resistor for resistor in netlist.resistors
                      if resistor.first not in bodies and resistor.second not in bodies]
    tied.capacitors = [(name, port_of.get(first, first), port_of.get(second, second), farad)
                       for name, first, second, farad in netlist.capacitors]
    tied.capacitors = [entry for entry in tied.capacitors if entry[1] != entry[2]]
    return tied


def poly_line(name, first, second, ohm):
    """A poly resistor of ohm at the typical sheet."""
    return f"{name} {first} {second} {ohm:.6g} {POLY_SCALE}"


def write(netlist, path, source):
    """The netlist with its poly as kit resistors and every other line as read."""
    lines = [f"* {netlist.cell}: generated by layout/rc_network.py from {source}, gate fingers distributed, "
             "bodies tied",
             f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    for finger in netlist.fingers:
        values = " ".join(f"{key}={value:.6g}" for key, value in finger.values.items())
        lines.append(f"{finger.name} {finger.drain} {finger.gate} {finger.source} {finger.bulk} {finger.model} {values}")
    lines += [device[-1] for device in netlist.devices]
    for resistor in netlist.resistors:
        if resistor.poly:
            lines.append(poly_line(resistor.name, resistor.first, resistor.second, resistor.ohm))
        else:
            lines.append(f"{resistor.name} {resistor.first} {resistor.second} {resistor.ohm:.6g}")
    lines += [f"{name} {first} {second} {farad:.6e}" for name, first, second, farad in netlist.capacitors]
    lines.append(f".ends {netlist.cell}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------
def reduce(resistors, retained, poly_scale=1.0):
    """Kron reduction of a resistor network onto retained groups of nodes.

    retained maps each kept node to the name of its group; the nodes of one
    group are joined. Returns the conductance between every two groups and,
    for every node, its weights on the groups (its voltage as the groups'
    weighted mean at DC), which carry capacitance onto the groups. Poly
    resistors are scaled by poly_scale. A node that reaches no group gets
    no weights.
    """
    names = sorted(set(retained.values()))
    group_index = {name: index for index, name in enumerate(names)}
    nodes = sorted({node for resistor in resistors for node in (resistor.first, resistor.second)}
                   - set(retained))
    inner_index = {node: index for index, node in enumerate(nodes)}

    def place(node):
        if node in retained:
            return ("group", group_index[retained[node]])
        return ("inner", inner_index[node])

    size_group, size_inner = len(names), len(nodes)
    blocks = {("group", "group"): ([], [], []), ("group", "inner"): ([], [], []),
              ("inner", "group"): ([], [], []), ("inner", "inner"): ([], [], [])}
    for resistor in resistors:
        conductance = 1.0 / (resistor.ohm * (poly_scale if resistor.poly else 1.0))
        first, second = place(resistor.first), place(resistor.second)
        if first == second:
            continue
        for a, b in ((first, second), (second, first)):
            rows, cols, values = blocks[(a[0], a[0])]
            rows.append(a[1])
            cols.append(a[1])
            values.append(conductance)
            rows, cols, values = blocks[(a[0], b[0])]
            rows.append(a[1])
            cols.append(b[1])
            values.append(-conductance)

    def matrix(kind, shape):
        rows, cols, values = blocks[kind]
        return coo_matrix((values, (rows, cols)), shape=shape).tocsc()

    g_gg = matrix(("group", "group"), (size_group, size_group)).toarray()
    g_gi = matrix(("group", "inner"), (size_group, size_inner))
    g_ig = matrix(("inner", "group"), (size_inner, size_group))
    g_ii = matrix(("inner", "inner"), (size_inner, size_inner))

    # Inner nodes with no path to a group would leave g_ii singular
    reached = _reaching(resistors, set(retained))
    keep = [inner_index[node] for node in nodes if node in reached]
    weights = {node: np.eye(size_group)[group_index[group]] for node, group in retained.items()}
    if keep:
        g_ii = g_ii[keep][:, keep]
        g_ig = g_ig[keep]
        g_gi = g_gi[:, keep]
        transfer = splu(g_ii).solve(-g_ig.toarray())
        reduced = g_gg + g_gi @ transfer
        for row, index in enumerate(keep):
            weights[nodes[index]] = transfer[row]
    else:
        reduced = g_gg
    conductances = {}
    for a in range(size_group):
        for b in range(a + 1, size_group):
            if -reduced[a, b] > 0:
                conductances[(names[a], names[b])] = -reduced[a, b]
    return names, conductances, {node: dict(zip(names, row)) for node, row in weights.items()}


def _reaching(resistors, kept):
    """Nodes with a resistive path to a kept node."""
    neighbours = defaultdict(list)
    for resistor in resistors:
        neighbours[resistor.first].append(resistor.second)
        neighbours[resistor.second].append(resistor.first)
    reached, stack = set(kept), list(kept)
    while stack:
        for other in neighbours[stack.pop()]:
            if other not in reached:
                reached.add(other)
                stack.append(other)
    return reached


def driving_points(resistors, port, nodes):
    """Resistance from port to each node alone, the other nodes left open."""
    reached = _reaching(resistors, {port})
    cut = sorted(node for node in nodes if node not in reached)
    if cut:
        raise NetworkError(f"no resistive path from {port} to {', '.join(cut[:5])}")
    inner = sorted(reached - {port})
    index = {node: position for position, node in enumerate(inner)}
    rows, cols, values = [], [], []
    for resistor in resistors:
        if resistor.first not in reached or resistor.first == resistor.second:
            continue
        conductance = 1.0 / resistor.ohm
        for first, second in ((resistor.first, resistor.second), (resistor.second, resistor.first)):
            if first == port:
                continue
            rows += [index[first]]
            cols += [index[first]]
            values += [conductance]
            if second != port:
                rows += [index[first]]
                cols += [index[second]]
                values += [-conductance]
    wanted = [node for node in nodes if node != port]
    figures = {node: 0.0 for node in nodes if node == port}
    if wanted:
        solver = splu(coo_matrix((values, (rows, cols)), shape=(len(inner), len(inner))).tocsc())
        injections = np.zeros((len(inner), len(wanted)))
        for column, node in enumerate(wanted):
            injections[index[node], column] = 1.0
        voltages = solver.solve(injections)
        for column, node in enumerate(wanted):
            figures[node] = float(voltages[index[node], column])
    return figures


def path_ohm(resistors, port, targets):
    """Resistance from port to a set of nodes joined together."""
    retained = {port: "port"}
    retained.update({node: "targets" for node in targets})
    _, conductances, _ = reduce(resistors, retained)
    conductance = conductances.get(("port", "targets"), 0.0)
    if conductance <= 0:
        raise NetworkError(f"no resistive path from {port} to its targets")
    return 1.0 / conductance


def main(argv=None):
    parser = argparse.ArgumentParser(description="Magic's rc netlist with its gate fingers distributed")
    parser.add_argument("netlist", help="Magic's rc netlist")
    parser.add_argument("out", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        netlist = tie_bodies(distribute(read(args.netlist)))
        write(netlist, args.out, args.netlist)
    except (NetworkError, OSError) as error:
        print(f"rc_network: {error}", file=sys.stderr)
        return 1
    poly = sum(1 for resistor in netlist.resistors if resistor.poly)
    print(f"{args.out}: {len(netlist.fingers)} fingers, {poly} of {len(netlist.resistors)} resistors as finger poly")
    return 0


if __name__ == "__main__":
    sys.exit(main())
