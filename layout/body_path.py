#!/usr/bin/env python3
# ============================================================================
# body_path.py    Resistance from every MOS body to the substrate port
# ============================================================================
import argparse
import statistics
import sys
from collections import defaultdict, deque
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import splu

from gate_path import MOS, POLY_SHEET, PathError, read_network

LIMIT = 10.0


def read_bodies(path):
    """(device, body node) of every MOS in an rc netlist."""
    bodies = []
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        pins = [word for word in words[1:] if "=" not in word]
        if pins and pins[-1] in MOS:
            if len(pins) != 5:
                raise PathError(f"{path}: MOS {words[0]} has {len(pins) - 1} terminals, not 4")
            bodies.append((words[0], pins[3]))
    if not bodies:
        raise PathError(f"{path}: no MOS device")
    return bodies


def body_ohms(resistors, bodies, port):
    """Driving-point resistance from each body node to port, the other bodies left open."""
    neighbours = defaultdict(list)
    for a, b, ohm in resistors:
        if ohm <= 0:
            raise PathError(f"resistor {a} {b} of {ohm} ohm")
        neighbours[a].append(b)
        neighbours[b].append(a)
    if port not in neighbours:
        raise PathError(f"port {port} has no resistor")

    # Only the part of the network that the port reaches
    reached, queue = {port}, deque([port])
    while queue:
        for other in neighbours[queue.popleft()]:
            if other not in reached:
                reached.add(other)
                queue.append(other)
    cut = sorted({node for _, node in bodies if node != port and node not in reached})
    if cut:
        raise PathError(f"no resistive path from {port} to the bodies on {', '.join(cut[:5])}")

    # Conductance matrix with the port grounded
    index = {node: position for position, node in enumerate(sorted(reached - {port}))}
    rows, cols, values = [], [], []
    for a, b, ohm in resistors:
        if a not in reached or a == b:
            continue
        for first, second in ((a, b), (b, a)):
            if first == port:
                continue
            rows.append(index[first])
            cols.append(index[first])
            values.append(1 / ohm)
            if second != port:
                rows.append(index[first])
                cols.append(index[second])
                values.append(-1 / ohm)
    ohms = {}
    if index:
        solver = splu(coo_matrix((values, (rows, cols)), shape=(len(index), len(index))).tocsc())
    for device, node in bodies:
        if node == port:
            ohms[device] = 0.0
            continue
        current = np.zeros(len(index))
        current[index[node]] = 1.0
        ohms[device] = float(solver.solve(current)[index[node]])
    return ohms


def main(argv=None):
    parser = argparse.ArgumentParser(description="Resistance from every MOS body node to the substrate port")
    parser.add_argument("netlist", help="Magic's rc netlist")
    parser.add_argument("--port", default="vss", help="the net that taps the substrate")
    parser.add_argument("--limit", type=float, default=LIMIT, help="ohm, bodies above it are counted")
    args = parser.parse_args(argv)
    try:
        resistors, _, _ = read_network(args.netlist, POLY_SHEET)
        ohms = body_ohms(resistors, read_bodies(args.netlist), args.port)
    except (PathError, OSError, KeyError, ValueError) as error:
        print(f"body_path: {error}", file=sys.stderr)
        return 1
    values = list(ohms.values())
    print(f"body_path_bodies = {len(values)}")
    print(f"body_path_worst_ohm = {max(values):.4f}")
    print(f"body_path_median_ohm = {statistics.median(values):.4f}")
    print(f"body_path_over_limit = {sum(value > args.limit for value in values)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
