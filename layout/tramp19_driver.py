#!/usr/bin/env python3
# ============================================================================
# tramp19_driver.py    Layout of the driver pair and segmented tail
# ============================================================================
import sys
from collections import Counter

import gdstk

from devices import Island, cuts, island_length, label, mos_row, rect, snap, tap_ring, tie_dummy_gate, tip_implant, \
    write_gds

CELL = "tramp19_driver"

# ----------------------------------------------------------------------------
# Devices (spice/tramp19_driver.spice)
# ----------------------------------------------------------------------------
# Each pair unit is three fingers, a pair finger either side of a
# neutralising finger that sits between two strips of the same drain: 28
# units a row in ABBA order. The neutralising finger of a p unit has its
# gate on gn and both diffusions on dp, so xmxn and xmxp lie inside the pair
# and see the pair's own strips and gate stubs.
W_PAIR, W_TAIL, L, SD = 5.0, 5.83, 0.5, 0.5
PAIR_UNITS = 28
RING = 0.6

# A tail cell's four fingers are drawn as two units of two, one in each half,
# so every segment has exactly as many fingers in the half as in its copy and
# its centroid lies on the pair's. In the row, units stand in mirror pairs
# about the row's centre. The centre pair holds the odd units of t0 and t1,
# and the end pair those of t6 and t7, whose centroids the copy turned by
# 180 degrees brings back to the pair's.
SEGMENT_UNITS = (3, 1, 2, 2, 2, 4, 5, 11)
TAIL_ORDER = [int(text) for text in "6 7 5 7 0 6 7 2 4 7 3 5 7 6 0 1 6 7 5 3 7 4 2 7 6 0 7 5 7 7".split()]

# The cell is drawn as its upper half and a copy turned by 180 degrees, so
# every shape of the p half has its twin in the n half. The copy swaps
# gp/gn and dp/dn, and the halves see exactly equal wiring capacitance.

# ----------------------------------------------------------------------------
# Vertical plan of the upper half (um)
# ----------------------------------------------------------------------------
GATE_LINE   = (0.25, 1.05)     # gp; gn is its twin below the axis
PAIR_Y      = 2.0
DRAIN_LINE  = {"dp": (2.1, 3.1), "dn": (3.5, 4.5)}
TAIL_SHEET  = (4.9, 10.6)
TAP_BAR     = (7.5, 8.1)
TAIL_Y      = 8.6
VSS_LINE    = (11.0, 14.33)
T_LINE      = 15.4             # lowest segment line, t0
T_WIDTH     = 0.4
T_PITCH     = 1.0
RING_Y      = 23.2

# ----------------------------------------------------------------------------
# Horizontal plan (um)
# ----------------------------------------------------------------------------
PAIR_SHIFT   = 0.5
TAIL_COLUMN  = (-45.5, -43.5)  # and its twin on the right
DRAIN_COLUMN = (-47.1, -45.9)  # dp on the left; dn is its twin on the right
RING_X       = 48.5            # not 48.4: ring corners then get mcon too close
VSS_COLUMN   = (-50.1, -48.5)  # over the ring, and its twin on the right
T_COLUMN     = -50.5           # inner edge of the t0 column, outside the ring

STUB = 0.29
STUB_PITCH = 4.0


# ----------------------------------------------------------------------------
# Local primitives
# ----------------------------------------------------------------------------
def mcon(cell, x, y):
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def segment_line(segment):
    low = T_LINE + segment * T_PITCH
    return low, low + T_WIDTH


def segment_column(segment):
    inner = T_COLUMN - segment * T_PITCH
    return inner - T_WIDTH, inner


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def pair_island():
    """ABBA units of the upper pair row, a dummy at each end.

    The dummies have gate, source and drain on tail, so LVS drops them.
    """
    sd, gates = ["tail", "tail"], ["tail"]
    for index in range(PAIR_UNITS):
        own, other = ("p", "n") if index % 4 in (0, 3) else ("n", "p")
        gates += ["g" + own, "g" + other, "g" + own]
        sd += ["d" + own, "d" + own, "tail"]
    gates.append("tail")
    sd.append("tail")
    return [Island(sd, gates)]


def tail_island():
    sd, gates = ["vss", "vss"], ["vss"]
    for segment in TAIL_ORDER:
        gates += [f"t{segment}"] * 2
        sd += ["tail", "vss"]
    gates.append("vss")
    sd.append("vss")
    return [Island(sd, gates)]


def straps_to_lines(cell, row, lines):
    """via1 from every source and drain strap into its met2 line."""
    for net, left, right in row.strips:
        middle = (left + right) / 2
        low, high = lines[net]
        cuts(cell, "via1", (middle - 0.13, max(low, row.y0 + 0.1), middle + 0.13, min(high, row.y1 - 0.1)))


def dummy_gates(cell, row, end, net):
    """Bars of the end dummies to the row's end strips."""
    for _, gate, box in row.gates:
        if gate == net:
            tie_dummy_gate(cell, row, end, box, box[0] < 0)


def gate_stub(cell, x, y, line, upward):
    """mcon on a gate bar and a met1 stub into its met2 line."""
    mcon(cell, x, y)
    if upward:
        stub = (x - STUB / 2, y - 0.145, x + STUB / 2, line[1])
    else:
        stub = (x - STUB / 2, line[0], x + STUB / 2, y + 0.145)
    rect(cell, "met1", *stub)
    cuts(cell, "via1", (stub[0], line[0], stub[2], line[1]))


# ----------------------------------------------------------------------------
# Upper half
# ----------------------------------------------------------------------------
def upper_half():
    cell = gdstk.Cell("half")

    # Pair row, gates towards the axis. Its gate nets are mirror images
    # about the row's centre, so the row is set half a finger pitch off
    # centre, which puts the stubs that cross the axis between the copy's.
    pair_x = -island_length(pair_island()[0], L, SD) / 2 + PAIR_SHIFT
    pair = mos_row(cell, pair_x, PAIR_Y, pair_island(), W_PAIR, L, SD, 0.0, gate_ends=("bottom",))
    tip_implant(cell, pair.box)
    dummy_gates(cell, pair, "bottom", "tail")

    # Gate stubs: to gp just below the row, or across it to the twin gn line
    gn_line = (-GATE_LINE[1], -GATE_LINE[0])
    rect(cell, "met2", pair.box[0], GATE_LINE[0], pair.box[2], GATE_LINE[1])
    for _, net, box in pair.gates:
        if net != "tail":
            line = GATE_LINE if net == "gp" else gn_line
            gate_stub(cell, snap((box[0] + box[2]) / 2), (box[1] + box[3]) / 2, line, upward=False)

    # Drain lines over the row, dp out to the left, dn out to the right
    for net, (low, high) in DRAIN_LINE.items():
        if net == "dp":
            rect(cell, "met2", DRAIN_COLUMN[0], low, pair.box[2], high)
            cuts(cell, "via2", (DRAIN_COLUMN[0], low, DRAIN_COLUMN[1], high))
        else:
            rect(cell, "met2", pair.box[0], low, -DRAIN_COLUMN[0], high)
            cuts(cell, "via2", (-DRAIN_COLUMN[1], low, -DRAIN_COLUMN[0], high))
    low = -DRAIN_LINE["dn"][1]
    rect(cell, "met3", DRAIN_COLUMN[0], low, DRAIN_COLUMN[1], DRAIN_LINE["dp"][1])

    # Tail row, gates away from the pair
    tail_x = -island_length(tail_island()[0], L, SD) / 2
    tail = mos_row(cell, tail_x, TAIL_Y, tail_island(), W_TAIL, L, SD, 0.0, gate_ends=("top",))
    tip_implant(cell, tail.box)
    dummy_gates(cell, tail, "top", "vss")

    # A met2 sheet joins the pair sources and the tail drains of each half,
    # and a met3 column at each end joins the two sheets
    rect(cell, "met2", TAIL_COLUMN[0], TAIL_SHEET[0], -TAIL_COLUMN[0], TAIL_SHEET[1])
    rect(cell, "met3", TAIL_COLUMN[0], -TAIL_SHEET[1], TAIL_COLUMN[1], TAIL_SHEET[1])
    for low, high in (TAIL_SHEET, (-TAIL_SHEET[1], -TAIL_SHEET[0])):
        cuts(cell, "via2", (TAIL_COLUMN[0], low, TAIL_COLUMN[1], high))
    straps_to_lines(cell, pair, {"tail": TAIL_SHEET, **DRAIN_LINE})
    straps_to_lines(cell, tail, {"tail": (TAIL_Y, TAIL_SHEET[1]), "vss": VSS_LINE})

    # vss line out to both sides of the ring. A met3 column over each ring
    # side joins it to the other half's line, since the ring's 0.6 um of met1
    # would carry the tail current at 1.5 times the kit's limit.
    rect(cell, "met2", VSS_COLUMN[0], VSS_LINE[0], -VSS_COLUMN[0], VSS_LINE[1])
    for x0 in (-RING_X - RING, RING_X):
        cuts(cell, "via1", (x0, VSS_LINE[0], x0 + RING, VSS_LINE[1]))
    rect(cell, "met3", VSS_COLUMN[0], -VSS_LINE[1], VSS_COLUMN[1], VSS_LINE[1])
    for low, high in (VSS_LINE, (-VSS_LINE[1], -VSS_LINE[0])):
        cuts(cell, "via2", (VSS_COLUMN[0], low, VSS_COLUMN[1], high))

    # Segment lines above the row. Each runs out past the ring on both sides
    # to a met3 column that joins it to its twin, so the segment bias can
    # reach every line from the cell's edge.
    for segment in range(len(SEGMENT_UNITS)):
        line = segment_line(segment)
        column = segment_column(segment)
        rect(cell, "met2", column[0], line[0], -column[0], line[1])
        rect(cell, "met3", column[0], -line[1], column[1], line[1])
        for low, high in (line, (-line[1], -line[0])):
            cuts(cell, "via2", (column[0], low, column[1], high))
    for _, net, box in tail.gates:
        if not net.startswith("t"):
            continue
        count = int((box[2] - box[0] - 1.0) / STUB_PITCH) + 1
        first = (box[0] + box[2]) / 2 - (count - 1) * STUB_PITCH / 2
        for index in range(count):
            x = snap(first + index * STUB_PITCH)
            gate_stub(cell, x, (box[1] + box[3]) / 2, segment_line(int(net[1:])), upward=True)
    return cell


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def build():
    if Counter(TAIL_ORDER) != Counter({segment: units for segment, units in enumerate(SEGMENT_UNITS)}):
        raise ValueError("the tail order does not hold each segment's units")
    cell = gdstk.Cell(CELL)
    for polygon in upper_half().polygons:
        cell.add(polygon.copy())
        cell.add(polygon.copy().scale(-1, -1))

    # Substrate ring with a bar between the pair and each tail row
    inner = (-RING_X, -RING_Y, RING_X, RING_Y)
    bars = [TAP_BAR, (-TAP_BAR[1], -TAP_BAR[0])]
    tap_ring(cell, inner, RING, thick=True, bars=bars)

    # Ports and the tail net
    label(cell, "met2", "gp", 0.0, sum(GATE_LINE) / 2)
    label(cell, "met2", "gn", 0.0, -sum(GATE_LINE) / 2)
    label(cell, "met3", "dp", sum(DRAIN_COLUMN) / 2, 0.0)
    label(cell, "met3", "dn", -sum(DRAIN_COLUMN) / 2, 0.0)
    for segment in range(len(SEGMENT_UNITS)):
        label(cell, "met3", f"t{segment}", sum(segment_column(segment)) / 2, 3.0 * segment - 10.5)
    label(cell, "met2", "tail", 0.0, sum(TAIL_SHEET) / 2)
    label(cell, "met3", "vss", sum(VSS_COLUMN) / 2, 0.0)
    label(cell, "met3", "vss", -sum(VSS_COLUMN) / 2, 0.0)
    return cell


def main():
    write_gds(build(), sys.argv[1] if len(sys.argv) > 1 else "build/gds")


if __name__ == "__main__":
    main()
