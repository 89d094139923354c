#!/usr/bin/env python3
# ============================================================================
# tramp19_driver.py    Layout of the driver pair and tail
# ============================================================================
import sys

import gdstk

from devices import (Island, cuts, island_length, label, mos_row, rect, snap, tap_ring, tie_dummy_gate, tip_implant,
                     write_gds)

CELL = "tramp19_driver"

# ----------------------------------------------------------------------------
# Devices (spice/tramp19_driver.spice)
# ----------------------------------------------------------------------------
# Pair fingers come in units of two around one drain, 14 units per half in
# each of two rows. The tail is two rows of 70 fingers.
W, L, SD = 5.0, 0.5, 0.5
PAIR_UNITS = 28
TAIL_FINGERS = 70
RING = 0.6

# The cell is drawn as its upper half and a copy turned by 180 degrees, so
# every shape of the p half has its twin in the n half. The copy swaps
# gp/gn and dp/dn, and the halves see exactly equal wiring capacitance.

# ----------------------------------------------------------------------------
# Vertical plan of the upper half (um)
# ----------------------------------------------------------------------------
GATE_LINE   = (0.25, 1.05)     # gp; gn is its twin below the axis
PAIR_Y      = 2.0
DRAIN_LINE  = {"dp": (2.1, 3.1), "dn": (3.5, 4.5)}
TAIL_SHEET  = (4.9, 10.2)
TAP_BAR     = (7.5, 8.1)
TAIL_Y      = 8.6
VSS_LINE    = (10.6, 13.5)
VTB_LINE    = (14.6, 15.4)
RING_Y      = 15.9

# ----------------------------------------------------------------------------
# Horizontal plan (um)
# ----------------------------------------------------------------------------
DRAIN_COLUMN = (-38.6, -37.4)  # dp on the left; dn is its twin on the right
VTB_COLUMN   = (-40.6, -39.4)
TAIL_COLUMN  = (-35.8, -33.8)  # and its twin on the right
RING_X       = 41.5
VSS_COLUMN   = (-43.1, -41.5)  # over the ring, and its twin on the right

STUB = 0.29
STUB_OFFSET = 0.4
VTB_STUB_PITCH = 4.0



# ----------------------------------------------------------------------------
# Local primitives
# ----------------------------------------------------------------------------
def mcon(cell, x, y):
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def pair_island():
    """ABBA units of the upper pair row, a dummy at each end.

    The dummies have gate, source and drain on tail, so LVS drops them.
    """
    sd, gates = ["tail", "tail"], ["tail"]
    for index in range(PAIR_UNITS):
        half = "p" if index % 4 in (0, 3) else "n"
        gates += ["g" + half, "g" + half]
        sd += ["d" + half, "tail"]
    gates.append("tail")
    sd.append("tail")
    return [Island(sd, gates)]


def tail_island():
    sd, gates = ["vss", "vss"], ["vss"]
    for index in range(TAIL_FINGERS):
        gates.append("vtb")
        sd.append("tail" if index % 2 == 0 else "vss")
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
    """Bars of the end dummies to the ring (vss) or to the row's end strips."""
    for _, gate, box in row.gates:
        if gate != net:
            continue
        left = box[0] < 0
        if net == "vss":
            x_ring = -RING_X - RING / 2 if left else RING_X + RING / 2
            rect(cell, "li", min(box[0], x_ring), box[1], max(box[2], x_ring), box[3])
            continue
        tie_dummy_gate(cell, row, end, box, left)


# ----------------------------------------------------------------------------
# Upper half
# ----------------------------------------------------------------------------
def upper_half():
    cell = gdstk.Cell("half")

    # Pair row, gates towards the axis
    pair_x = -island_length(pair_island()[0], L, SD) / 2
    pair = mos_row(cell, pair_x, PAIR_Y, pair_island(), W, L, SD, 0.0, gate_ends=("bottom",))
    tip_implant(cell, pair.box)
    dummy_gates(cell, pair, "bottom", "tail")

    # Gate stubs: to gp just below the row, or across it to the twin gn line
    gn_line = (-GATE_LINE[1], -GATE_LINE[0])
    rect(cell, "met2", pair.box[0], GATE_LINE[0], pair.box[2], GATE_LINE[1])
    for _, net, box in pair.gates:
        if net == "tail":
            continue
        x = snap((box[0] + box[2]) / 2 + STUB_OFFSET)
        y = (box[1] + box[3]) / 2
        mcon(cell, x, y)
        line = GATE_LINE if net == "gp" else gn_line
        stub = (x - STUB / 2, line[0], x + STUB / 2, y + 0.145)
        rect(cell, "met1", *stub)
        cuts(cell, "via1", (stub[0], line[0], stub[2], line[1]))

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
    tail = mos_row(cell, tail_x, TAIL_Y, tail_island(), W, L, SD, 0.0, gate_ends=("top",))
    tip_implant(cell, tail.box)
    dummy_gates(cell, tail, "top", "vss")

    # A met2 sheet joins the pair sources and the tail drains of each half,
    # and a met3 column beside the pair joins the two sheets
    rect(cell, "met2", tail.box[0], TAIL_SHEET[0], tail.box[2], TAIL_SHEET[1])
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

    # vtb: stubs up to its line, a column at the left joins both lines
    rect(cell, "met2", VTB_COLUMN[0], VTB_LINE[0], -VTB_COLUMN[0], VTB_LINE[1])
    for _, net, box in tail.gates:
        if net != "vtb":
            continue
        count = int((box[2] - box[0] - 1.0) / VTB_STUB_PITCH) + 1
        first = (box[0] + box[2]) / 2 - (count - 1) * VTB_STUB_PITCH / 2
        y = (box[1] + box[3]) / 2
        for index in range(count):
            x = snap(first + index * VTB_STUB_PITCH)
            mcon(cell, x, y)
            stub = (x - STUB / 2, y - 0.145, x + STUB / 2, VTB_LINE[1])
            rect(cell, "met1", *stub)
            cuts(cell, "via1", (stub[0], VTB_LINE[0], stub[2], VTB_LINE[1]))
    rect(cell, "met3", VTB_COLUMN[0], -VTB_LINE[1], VTB_COLUMN[1], VTB_LINE[1])
    for low, high in (VTB_LINE, (-VTB_LINE[1], -VTB_LINE[0])):
        cuts(cell, "via2", (VTB_COLUMN[0], low, VTB_COLUMN[1], high))
    return cell


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def build():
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
    label(cell, "met3", "vtb", sum(VTB_COLUMN) / 2, 0.0)
    label(cell, "met2", "tail", 0.0, sum(TAIL_SHEET) / 2)
    label(cell, "met3", "vss", sum(VSS_COLUMN) / 2, 0.0)
    label(cell, "met3", "vss", -sum(VSS_COLUMN) / 2, 0.0)
    return cell


def main():
    write_gds(build(), sys.argv[1] if len(sys.argv) > 1 else "build/gds")


if __name__ == "__main__":
    main()
