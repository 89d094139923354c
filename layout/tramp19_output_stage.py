#!/usr/bin/env python3
# ============================================================================
# tramp19_output_stage.py    Layout of the stacked output pair
# ============================================================================
import sys

import gdstk

from devices import (Island, cut_array, island_length, label, mos_row, poly_resistor, rect, tap_ring, tie_dummy_gate,
                     tip_implant, via_stack, write_gds)

CELL = "tramp19_output_stage"

# ----------------------------------------------------------------------------
# Devices (spice/tramp19_output_stage.spice)
# ----------------------------------------------------------------------------
# Fingers come in units of two around one drain. Per half, M1 is 40 units
# and M2 (two instances of 60 fingers) is 60 units over four rows.
W1, L1, SD1, UNITS1 = 5.0, 0.15, 0.29, 40
W2, L2, SD2, UNITS2 = 10.0, 0.50, 0.50, 60
M2_ROWS = 4
ISLAND_GAP = 0.6

HALF = {
    "p": {"gate": "gp", "mid": "midp", "cas": "cgp", "drain": "dp"},
    "n": {"gate": "gn", "mid": "midn", "cas": "cgn", "drain": "dn"},
}

# ----------------------------------------------------------------------------
# Cascode gate resistance
# ----------------------------------------------------------------------------
# The kit's models carry no gate resistance, so the drawn poly and wiring
# count inside the 5 ohm that each cascode gate needs. Estimate per half,
# from the kit's typical values (rp1 48.2 ohm/sq poly, rcp1 145 ohm per poly
# licon, rm1 0.125 ohm/sq metal):
#   finger, contacted at both ends:  48.2 x (10/0.5) / 12              80 ohm
#   bar licons, about 3 a finger end: 145 / 3 / 2                      24 ohm
#   120 fingers in parallel:          104 / 120                       0.9 ohm
#   eight 0.8 um met2 gate lines, 80 um, fed from one end:            0.5 ohm
#   4 um met1 and met2 trunk, 95 um, tapped along its length:         0.5 ohm
#   resistor heads, 3 rows of 87 licons and the poly to them:     2 x 1.0 ohm
# That is 3.9 ohm before the resistor body, which is drawn w=30 l=0.65
# (1.0 ohm) so that the total stays near 5 ohm. At the schematic's first
# w=4 the licons of the heads alone would come to about 15 ohm.
RES_W, RES_L = 30.0, 0.65

# ----------------------------------------------------------------------------
# Current density
# ----------------------------------------------------------------------------
# Each drain carries half-sine pulses of up to 120 mA peak: 38 mA average and
# 60 mA rms. The kit's technology LEF (sky130_fd_sc_hd__nom.tlef, LAYER met3
# and met4, DCCURRENTDENSITY AVERAGE 6.8 mA/um and ACCURRENTDENSITY RMS
# 14.9 mA/um at Tj = 90 C) asks for 5.6 um of met4 in the trunk. Each row
# track carries a quarter of that, 1.4 um, on met3 and met4.
TRUNK = 6.0
TRACK = 1.6
THIN_TRACK_SPACE = 0.4

# The cascode's finger straps face the other net's diffusion along every
# finger, which puts about 160 fF between each drain and its mid node. Narrow
# straps and tracks spaced 1.13 um apart keep it there (199 fF with 0.4 um
# straps and 0.4 um spaces).
TRACK_SPACE = 1.13
CASCODE_STRAP = 0.26

# Neutralization MIM, one a half (spice/tramp19_output_stage.spice)
NEUTRAL_W, NEUTRAL_L = 1.92, 24.0
NEUTRAL_CLEAR = 1.5
MID_STRAPS = 8
MID_STRAP = 3.0


def abba(units, first):
    other = "n" if first == "p" else "p"
    pattern = [first, other, other, first]
    return [pattern[index % 4] for index in range(units)]


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def thin_islands():
    sd, gates = ["vss", "vss"], ["vss"]
    for half in abba(2 * UNITS1, "p"):
        net = HALF[half]
        gates += [net["gate"], net["gate"]]
        sd += [net["mid"], "vss"]
    gates.append("vss")
    sd.append("vss")
    return [Island(sd, gates)]


def cascode_islands(first):
    runs = []
    for half in abba(2 * UNITS2 // M2_ROWS, first):
        if runs and runs[-1][0] == half:
            runs[-1][1] += 1
        else:
            runs.append([half, 1])
    islands = []
    for half, units in runs:
        net = HALF[half]
        islands.append(Island([net["mid"]] + [net["drain"], net["mid"]] * units, [net["cas"]] * (2 * units)))
    # Row-end dummies with every terminal but the body on the island's source
    islands[0].sd.insert(0, islands[0].sd[0])
    islands[0].gates.insert(0, islands[0].sd[0])
    islands[-1].sd.append(islands[-1].sd[-1])
    islands[-1].gates.append(islands[-1].sd[-1])
    return islands


def tracks(y0, nets):
    return {net: (y0 + 0.1 + index * (TRACK + TRACK_SPACE), y0 + 0.1 + index * (TRACK + TRACK_SPACE) + TRACK)
            for index, net in enumerate(nets)}


def gate_lines(row, end, nets):
    """met2 line ranges below (or above) a row, the first net nearest."""
    lines = {}
    for index, net in enumerate(nets):
        if end == "bottom":
            high = row.y0 - 0.40 - index * 1.1
            lines[net] = (high - 0.8, high)
        else:
            low = row.y1 + 0.40 + index * 1.1
            lines[net] = (low, low + 0.8)
    return lines


def connect_gates(cell, row, end, lines, ring):
    """Gate bars to their met2 lines, dummy bars to the ring or to their own diffusion."""
    far = min(low for low, _ in lines.values()) if end == "bottom" else max(high for _, high in lines.values())
    for bar_end, net, box in row.gates:
        if bar_end != end:
            continue
        left_end = box[0] < (row.box[0] + row.box[2]) / 2
        if net == "vss":
            x_ring = ring[0] if left_end else ring[2]
            rect(cell, "li", min(box[0], x_ring), box[1], max(box[2], x_ring), box[3])
            continue
        if net not in lines:
            tie_dummy_gate(cell, row, end, box, left_end)
            continue
        low, high = (far - 0.1, box[3]) if end == "bottom" else (box[1], far + 0.1)
        via_stack(cell, box, "li", "met1")
        rect(cell, "met1", box[0], low, box[2], high)
        line = lines[net]
        via_stack(cell, (box[0], line[0], box[2], line[1]), "met1", "met2")


def drain_stacks(cell, row, track_of, strap, top_of):
    """Via stacks from every source and drain strap up to its track."""
    for net, left, right in row.strips:
        if net not in track_of:
            continue
        middle = (left + right) / 2
        low, high = track_of[net]
        via_stack(cell, (middle - strap / 2, low, middle + strap / 2, high), "met1", "met2")
        wide = max(strap, 0.34)
        via_stack(cell, (middle - wide / 2, low, middle + wide / 2, high), "met2", top_of[net])


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def build():
    cell = gdstk.Cell(CELL)
    ring_width = 0.6
    margin_x = 1.5
    top_of = {"midp": "met3", "midn": "met3", "dp": "met4", "dn": "met4"}

    # Rows, bottom to top: two cascode rows, the thin row, two cascode rows
    gate_area = 2.9
    cascode_first = ["p", "n", "n", "p"]
    cascode_order = ["midp", "dp", "dn", "midn"]
    row_pitch = W2 + 2 * gate_area + ring_width
    group_height = 2 * W2 + 4 * gate_area + ring_width

    def cascode_pair(y0, firsts):
        return [mos_row(cell, 0.0, y0 + gate_area + index * row_pitch, cascode_islands(first), W2, L2, SD2,
                        ISLAND_GAP, gate_ends=("bottom", "top"), strap=CASCODE_STRAP)
                for index, first in enumerate(firsts)]

    lower = cascode_pair(0.0, cascode_first[:2])
    y_thin = group_height + 2 * ring_width + 2.0 + 3.2
    thin_island = thin_islands()[0]
    thin_length = island_length(thin_island, L1, SD1)
    x_thin = (lower[0].box[0] + lower[0].box[2] - thin_length) / 2
    thin_ring_top = y_thin + W1 + 0.7
    thin = mos_row(cell, x_thin, y_thin, thin_islands(), W1, L1, SD1, 0.0,
                   strap_extend={"vss": (y_thin + 0.1, thin_ring_top + ring_width / 2)})
    band = (thin_ring_top + ring_width + NEUTRAL_CLEAR, thin_ring_top + ring_width + NEUTRAL_CLEAR + NEUTRAL_W)
    y_upper = band[1] + NEUTRAL_CLEAR + ring_width
    upper = cascode_pair(y_upper, cascode_first[2:])
    cascode_rows = lower + upper
    for row in cascode_rows:
        tip_implant(cell, row.box)
    x_left = min(row.box[0] for row in cascode_rows + [thin]) - margin_x
    x_right = max(row.box[2] for row in cascode_rows + [thin]) + margin_x

    # Substrate rings, vss only
    lower_ring = tap_ring(cell, (x_left, 0.0, x_right, group_height), ring_width, thick=True,
                          bars=[(lower[0].y1 + gate_area, lower[0].y1 + gate_area + ring_width)])
    thin_ring = tap_ring(cell, (x_left, y_thin - 3.2, x_right, thin_ring_top), ring_width)
    upper_ring = tap_ring(cell, (x_left, y_upper, x_right, y_upper + group_height), ring_width, thick=True,
                          bars=[(upper[0].y1 + gate_area, upper[0].y1 + gate_area + ring_width)])
    rect(cell, "met1", x_left - ring_width, lower_ring[3] - ring_width, x_right + ring_width, thin_ring[1] + ring_width)
    rect(cell, "met1", x_left - ring_width, thin_ring[3] - ring_width, x_right + ring_width, upper_ring[1] + ring_width)
    label(cell, "met1", "vss", (x_left + x_right) / 2, (lower_ring[3] + thin_ring[1]) / 2)

    # Trunks: the positive half on the left, the negative half mirrored on the right
    space = 1.0
    trunk = {}
    edge_left, edge_right = x_left - ring_width - space, x_right + ring_width + space
    for side, sign, edge in (("p", -1, edge_left), ("n", 1, edge_right)):
        net = HALF[side]
        drain = (edge, edge + sign * TRUNK)
        mid = (drain[1] + sign * space, drain[1] + sign * (space + TRUNK))
        cas = (mid[1] + sign * space, mid[1] + sign * (space + 4.0))
        trunk[net["drain"]] = tuple(sorted(drain))
        trunk[net["mid"]] = tuple(sorted(mid))
        trunk[net["cas"]] = tuple(sorted(cas))

    # Cascode rows: tracks over the fingers, gate lines above and below
    for row in cascode_rows:
        track_of = tracks(row.y0, cascode_order)
        drain_stacks(cell, row, track_of, CASCODE_STRAP, top_of)
        for net, (low, high) in track_of.items():
            side = "p" if net in ("midp", "dp") else "n"
            column = trunk[net]
            x0, x1 = (column[0], row.box[2]) if side == "p" else (row.box[0], column[1])
            rect(cell, "met3", x0, low, x1, high)
            if net in ("dp", "dn"):
                rect(cell, "met4", x0, low, x1, high)
        for end, nets in (("bottom", ["cgp", "cgn"]), ("top", ["cgn", "cgp"])):
            lines = gate_lines(row, end, nets)
            ring = lower_ring if row in lower else upper_ring
            connect_gates(cell, row, end, lines, (ring[0] + ring_width, 0, ring[2] - ring_width, 0))
            for net, (low, high) in lines.items():
                if net == "cgp":
                    rect(cell, "met2", trunk["cgp"][0], low, row.box[2], high)
                else:
                    rect(cell, "met2", row.box[0], low, trunk["cgn"][1], high)

    # Thin row: drains to their tracks, sources up into the ring, gates below
    half_track = (W1 - 0.2 - THIN_TRACK_SPACE) / 2
    track_of = {"midp": (thin.y0 + 0.1, thin.y0 + 0.1 + half_track),
                "midn": (thin.y1 - 0.1 - half_track, thin.y1 - 0.1)}
    drain_stacks(cell, thin, track_of, 0.26, top_of)
    for net, (low, high) in track_of.items():
        column = trunk[net]
        x0, x1 = (column[0], thin.box[2]) if net == "midp" else (thin.box[0], column[1])
        rect(cell, "met3", x0, low, x1, high)
    lines = gate_lines(thin, "bottom", ["gp", "gn"])
    connect_gates(cell, thin, "bottom", lines, (thin_ring[0] + ring_width, 0, thin_ring[2] - ring_width, 0))
    for net, (low, high) in lines.items():
        rect(cell, "met2", thin.box[0], low, thin.box[2], high)
    label(cell, "met2", "gp", thin.box[0] + 2.0, sum(lines["gp"]) / 2)
    label(cell, "met2", "gn", thin.box[2] - 2.0, sum(lines["gn"]) / 2)

    # Mid straps: met5 columns join the thin row's drain tracks to the cascode
    # rows' source tracks along the whole width, not only through the trunks.
    # They alternate p and n, so the pattern mirrors onto itself with the halves swapped.
    mid_tracks = [tracks(row.y0, cascode_order) for row in cascode_rows] + [track_of]
    pitch = (x_right - x_left) / MID_STRAPS
    for index in range(MID_STRAPS):
        net = "midp" if index % 2 == 0 else "midn"
        center = x_left + (index + 0.5) * pitch
        x0, x1 = center - MID_STRAP / 2, center + MID_STRAP / 2
        spans = [row_tracks[net] for row_tracks in mid_tracks]
        for low, high in spans:
            via_stack(cell, (x0, low, x1, high), "met3", "met5")
        rect(cell, "met5", x0, min(low for low, _ in spans), x1, max(high for _, high in spans))

    # Neutralization: a MIM from each gate to the other half's mid node, in
    # the band above the thin ring. The bottom plate runs out to the mid trunk
    # and the top plate drops to the gate line in a gap between mid straps.
    for gate, mid, gap in (("gp", "midn", MID_STRAPS - 2), ("gn", "midp", 2)):
        centre = x_left + gap * pitch
        capm = rect(cell, "capm", centre - NEUTRAL_L / 2, band[0], centre + NEUTRAL_L / 2, band[1])
        column = trunk[mid]
        rect(cell, "met3", min(capm[0] - 0.14, column[0]), band[0] - 0.14,
             max(capm[2] + 0.14, column[1]), band[1] + 0.14)
        cut_array(cell, "via3", capm, 0.2, 0.2, (0.14, 0.14))
        rect(cell, "met4", *capm)
        line = lines[gate]
        rect(cell, "met4", centre - 0.75, line[0], centre + 0.75, band[1])
        via_stack(cell, (centre - 0.75, line[0], centre + 0.75, line[1]), "met2", "met4")

    # Trunk columns
    y_bottom = lower_ring[1]
    y_top = upper_ring[3]
    for net in ("midp", "midn"):
        rect(cell, "met3", trunk[net][0], y_bottom + ring_width, trunk[net][1], y_top - ring_width)
        label(cell, "met3", net, sum(trunk[net]) / 2, (thin.y0 + thin.y1) / 2)
    y_exit = y_top + 12.0
    for net in ("dp", "dn"):
        box = (trunk[net][0], y_bottom + ring_width, trunk[net][1], y_exit)
        via_stack(cell, box, "met4", "met5")
        label(cell, "met4", net, sum(trunk[net]) / 2, y_exit - 1.0)

    # Cascode gate resistors and the vcg line above the upper group
    y_res = y_top + 3.0
    heads = {}
    for net, x0 in (("cgp", trunk["dp"][1] + 1.0), ("cgn", trunk["dn"][0] - 1.0 - RES_W)):
        bottom, top = poly_resistor(cell, x0, y_res + 1.2, RES_W, RES_L)
        via_stack(cell, bottom, "li", "met2")
        via_stack(cell, top, "li", "met2")
        column = trunk[net]
        via_stack(cell, (column[0], y_bottom + ring_width, column[1], bottom[3]), "met1", "met2")
        rect(cell, "met2", min(column[0], bottom[0]), bottom[1], max(column[1], bottom[2]), bottom[3])
        label(cell, "met2", net, sum(column) / 2, (y_bottom + y_top) / 2)
        heads[net] = top
    vcg = (heads["cgp"][0], heads["cgp"][1], heads["cgn"][2], heads["cgp"][3])
    rect(cell, "met2", *vcg)
    label(cell, "met2", "vcg", (vcg[0] + vcg[2]) / 2, (vcg[1] + vcg[3]) / 2)
    return cell


def main():
    write_gds(build(), sys.argv[1] if len(sys.argv) > 1 else "build/gds")


if __name__ == "__main__":
    main()
