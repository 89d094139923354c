#!/usr/bin/env python3
# ============================================================================
# gate_path.py    Resistance from a port to the gates of one net
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

from collections import defaultdict, deque

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
POLY_RESISTOR = "sky130_fd_pr__res_generic_po"
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5")
POLY_SHEET = 48.2


class PathError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise PathError(f"{where}: '{text}' is no number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def base(node):
    """Net of a node of Magic's rc netlist, whose other pieces are NET__*."""
    return node.split("__")[0]


def read_network(path, sheet_ohm):
    """Resistors of an rc netlist, poly resistors at sheet_ohm a square, and every MOS gate node.

    The kit's poly resistors are returned once more on their own, since the
    schematic keeps them as devices.
    """
    resistors, gates, bodies, named = [], [], [], []
    lines = Path(path).read_text().splitlines()
    joined = []
    for number_, line in enumerate(lines, 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number_, line))
    for number_, line in joined:
        where = f"{path}:{number_}"
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        head = words[0][0].upper()
        if head == "R":
            if len(words) != 4:
                raise PathError(f"{where}: resistor line cannot be parsed '{line}'")
            resistors.append((words[1], words[2], number(words[3], where)))
            named.append((words[0],))
        elif head == "X":
            pins = [word for word in words[1:] if "=" not in word]
            model = pins[-1]
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if model == POLY_RESISTOR:
                width, length = number(values["w"], where), number(values["l"], where)
                resistors.append((pins[0], pins[1], sheet_ohm * length / width))
                bodies.append(resistors[-1])
                named.append((words[0],))
            elif model in MOS:
                gates.append(pins[1])
    if not any(not name.lower().startswith("x") for name, *_ in named):
        raise PathError(f"{path}: no wire resistor, so this is no rc extraction")
    return resistors, gates, bodies


def path_ohm(resistors, gates, port, net):
    """Resistance from port to the gates on net, all gates shorted together."""
    targets = {node for node in gates if base(node) == net}
    if not targets:
        raise PathError(f"no MOS gate on net {net}")
    merged = [("gates" if a in targets else a, "gates" if b in targets else b, ohm) for a, b, ohm in resistors]
    for a, b, ohm in merged:
        if ohm <= 0:
            raise PathError(f"resistor {a} {b} of {ohm} ohm")

    # Only the part of the network that the port reaches
    neighbours = defaultdict(list)
    for a, b, _ in merged:
        neighbours[a].append(b)
        neighbours[b].append(a)
    if port not in neighbours:
        raise PathError(f"port {port} has no resistor")
    reached, queue = {port}, deque([port])
    while queue:
        for other in neighbours[queue.popleft()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    if "gates" not in reached:
        raise PathError(f"no resistive path from {port} to the gates on {net}")

    index = {node: position for position, node in enumerate(sorted(reached - {"gates"}, key=lambda n: n != port))}
    size = len(index)
    rows, cols, values = [], [], []
    for a, b, ohm in merged:
        if a not in reached or a == b:
            continue
        for first, second in ((a, b), (b, a)):
            if first == "gates":
                continue
            rows += [index[first]]
            cols += [index[first]]
            values += [1 / ohm]
            if second != "gates":
                rows += [index[first]]
                cols += [index[second]]
                values += [-1 / ohm]
    matrix = coo_matrix((values, (rows, cols)), shape=(size, size)).tocsc()
    current = np.zeros(size)
    current[index[port]] = 1.0
    return float(spsolve(matrix, current)[index[port]])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Resistance from a port to the MOS gates of one net")
    parser.add_argument("netlist", help="Magic's rc netlist")
    parser.add_argument("port")
    parser.add_argument("nets", nargs="+", help="gate nets, one figure each")
    parser.add_argument("--poly-sheet", type=float, default=POLY_SHEET,
                        help="res_generic_po sheet resistance, ohm/sq (the kit's typical rp1)")
    args = parser.parse_args(argv)
    try:
        resistors, gates, _ = read_network(args.netlist, args.poly_sheet)
        figures = [(net, path_ohm(resistors, gates, args.port, net)) for net in args.nets]
    except (PathError, OSError, KeyError) as error:
        print(f"gate_path: {error}", file=sys.stderr)
        return 1
    for net, ohm in figures:
        print(f"gate_path_{net}_ohm = {ohm:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
