#!/usr/bin/env python3
# ============================================================================
# tramp19_output_stage.py    Layout of the stacked output pair
# ============================================================================
import sys

import gdstk

from devices import (CUT, Island, cut_array, cuts, island_length, label, mos_row, poly_resistor, rect, tap_ring,
                     tie_dummy_gate, tip_implant, via_stack, write_gds)

CELL = "tramp19_output_stage"

# ----------------------------------------------------------------------------
# Devices (spice/tramp19_output_stage.spice)
# ----------------------------------------------------------------------------
# Fingers come in units of two around one drain. Per half, M1 is 40 units
# and M2 (two instances of 60 fingers) is 60 units over four rows.
W1, L1, SD1, UNITS1 = 5.0, 0.15, 0.29, 40
W2, L2, SD2, UNITS2 = 10.0, 0.50, 0.50, 60
M2_ROWS = 4

# ----------------------------------------------------------------------------
# Substrate taps in the rows
# ----------------------------------------------------------------------------
# Every break between diffusions holds a p-tap column to vss, kept 0.27 um
# from thin and 0.37 um from thick-oxide diffusion (diff/tap.3, diff/tap.15b).
# The cascode breaks are 1.1 um wide so that the tip implants of the two
# sides stay 0.7 um apart (hvntm.2). The thin row breaks every ten units, at
# boundaries between halves that mirror about the row's centre, so each half
# gets the same number of fingers beside a break.
CASCODE_BREAK, CASCODE_TAP_SPACE = 1.1, 0.37
THIN_BREAK, THIN_TAP_SPACE = 0.8, 0.27
THIN_BREAKS = (5, 15, 25, 35, 45, 55, 65, 75)

HALF = {
    "p": {"gate": "gp", "mid": "midp", "cas": "cgp", "drain": "dp"},
    "n": {"gate": "gn", "mid": "midn", "cas": "cgn", "drain": "dn"},
}

# ----------------------------------------------------------------------------
# Cascode gate resistance
# ----------------------------------------------------------------------------
# The kit's models carry no gate resistance, so the drawn poly and wiring
# add to the resistor body. The resistor is drawn w=30 l=0.65 (1.0 ohm), since
# at the schematic's first w=4 the licons of the heads alone would come to
# about 15 ohm. Magic's rc extraction reads 12.9 ohm from the vcg port to the
# cascode gates of one half (spice/tramp19_output_stage.spice names the run),
# 8.2 ohm of it in the gate fingers, against the hand estimate of 3.9 ohm
# of wiring that took each finger's poly as R/12.
RES_W, RES_L = 30.0, 0.65
VCG_REACH = 3.0

# ----------------------------------------------------------------------------
# Current density
# ----------------------------------------------------------------------------
# Each drain carries half-sine pulses of up to 120 mA peak: 38 mA average and
# 60 mA rms. The thin sources carry both halves, 76 mA average. Limits at
# Tj = 90 C from the kit's technology LEF of sky130_fd_sc_hd (nominal):
#   met1, met2   DCCURRENTDENSITY AVERAGE 2.8 mA/um,   ACCURRENTDENSITY RMS 6.1 mA/um
#   met3, met4   DCCURRENTDENSITY AVERAGE 6.8 mA/um,   ACCURRENTDENSITY RMS 14.9 mA/um
#   met5         DCCURRENTDENSITY AVERAGE 10.17 mA/um, ACCURRENTDENSITY RMS 22.34 mA/um
#   mcon 0.36, via 0.29, via2 0.48, via3 0.48, via4 2.49 mA per cut (DCCURRENTDENSITY AVERAGE)
# layout/current_density.py reads them from the same LEF and checks the drawn
# cell against them.
#
# Drain: each row track carries a quarter of a half, 9.5 mA on 1.6 um of met3.
# The trunks are 6 um of met4 under 6 um of met5, labelled on met5.
TRUNK = 6.0
TRACK = 1.6

# Thin row: every source and drain strip carries 0.95 mA, more than a 0.30 um
# met1 strap takes, so a met2 strap runs over it with via1 along its length.
# Over the row lie four met3 bands: vss at both edges, midp and midn between.
# Each source strap reaches a vss band through two via2 at each end, and each
# drain strap its own band through three.
THIN_STRAP = 0.30
THIN_BANDS = {"vss_low": (None, 0.75), "midp": (1.15, 2.35), "midn": (2.65, 3.85), "vss_high": (4.25, None)}
SOURCE_OVERHANG = 0.2

# The vss bands reach out over the gate lines, and met4 pads between the mid
# straps take them up to a met5 plate over the whole thin ring, labelled vss.
# A pad 3.75 um tall holds two rows of via4.
VSS_BAND_REACH = 3.0

# The cascode's finger straps face the other net's diffusion along every
# finger, which puts about 160 fF between each drain and its mid node. Narrow
# straps and tracks spaced 1.13 um apart keep it there (199 fF with 0.4 um
# straps and 0.4 um spaces).
TRACK_SPACE = 1.13
CASCODE_STRAP = 0.26

# Neutralization MIM, one a half (spice/tramp19_output_stage.spice)
NEUTRAL_W, NEUTRAL_L = 1.92, 24.0
NEUTRAL_CLEAR = 1.5

# Mid straps: met4 columns join the thin row's mid bands to the cascode rows'
# mid tracks. Each meets its band through 30 via3, 14 mA against the 10.8 mA
# that the worst of them carries in the check.
MID_STRAPS = 8
MID_STRAP = 4.0
MET4_WIDE_SPACE = 0.4


def abba(units, first):
    other = "n" if first == "p" else "p"
    pattern = [first, other, other, first]
    return [pattern[index % 4] for index in range(units)]


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def thin_islands():
    islands = [Island(["vss", "vss"], ["vss"])]
    for index, half in enumerate(abba(2 * UNITS1, "p")):
        if index in THIN_BREAKS:
            islands.append(Island(["vss"], []))
        net = HALF[half]
        islands[-1].gates += [net["gate"], net["gate"]]
        islands[-1].sd += [net["mid"], "vss"]
    islands[-1].gates.append("vss")
    islands[-1].sd.append("vss")
    return islands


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
# Thin row
# ----------------------------------------------------------------------------
def thin_bands(row):
    """met3 band of every net over the thin row, vss at both edges."""
    bands = {}
    for name, (low, high) in THIN_BANDS.items():
        low = row.y0 - VSS_BAND_REACH if low is None else row.y0 + low
        high = row.y1 + VSS_BAND_REACH if high is None else row.y0 + high
        bands[name] = (low, high)
    return bands


def thin_straps(cell, row, bands):
    """met2 over every met1 strap and tap column, via1 along it, via2 into its own bands."""
    for net, left, right in row.strips + [("vss", tap[0], tap[2]) for tap in row.taps]:
        middle = (left + right) / 2
        x0, x1 = middle - THIN_STRAP / 2, middle + THIN_STRAP / 2
        if net == "vss":
            low, high = row.y0 - SOURCE_OVERHANG, row.y1 + SOURCE_OVERHANG
            targets = [bands["vss_low"], bands["vss_high"]]
        else:
            low, high = row.y0 + 0.1, row.y1 - 0.1
            targets = [bands[net]]
        rect(cell, "met2", x0, low, x1, high)
        cut_array(cell, "via1", (x0, row.y0 + 0.1, x1, row.y1 - 0.1), *CUT["via1"][:2], CUT["via1"][2])
        for band_low, band_high in targets:
            # The band encloses via2 by 0.065 and the strap's end by 0.085
            box = (x0, max(low, band_low - 0.02), x1, min(high, band_high + 0.02))
            cut_array(cell, "via2", box, *CUT["via2"][:2], CUT["via2"][2])


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------
def build():
    cell = gdstk.Cell(CELL)
    ring_width = 0.6
    margin_x = 1.5
    top_of = {"midp": "met3", "midn": "met3", "dp": "met3", "dn": "met3"}

    # Rows, bottom to top: two cascode rows, a MIM band, the thin row, a MIM
    # band, two cascode rows
    gate_area = 2.9
    thin_gate_area = 3.2
    cascode_first = ["p", "n", "n", "p"]
    cascode_order = ["midp", "dp", "dn", "midn"]
    row_pitch = W2 + 2 * gate_area + ring_width
    group_height = 2 * W2 + 4 * gate_area + ring_width

    def cascode_pair(y0, firsts):
        return [mos_row(cell, 0.0, y0 + gate_area + index * row_pitch, cascode_islands(first), W2, L2, SD2,
                        CASCODE_BREAK, gate_ends=("bottom", "top"), strap=CASCODE_STRAP,
                        tap_space=CASCODE_TAP_SPACE)
                for index, first in enumerate(firsts)]

    lower = cascode_pair(0.0, cascode_first[:2])
    low_band = (group_height + ring_width + NEUTRAL_CLEAR, group_height + ring_width + NEUTRAL_CLEAR + NEUTRAL_W)
    thin_ring_bottom = low_band[1] + NEUTRAL_CLEAR + ring_width
    y_thin = thin_ring_bottom + thin_gate_area
    thin_length = sum(island_length(island, L1, SD1) for island in thin_islands()) + THIN_BREAK * len(THIN_BREAKS)
    x_thin = (lower[0].box[0] + lower[0].box[2] - thin_length) / 2
    thin_ring_top = y_thin + W1 + thin_gate_area
    thin = mos_row(cell, x_thin, y_thin, thin_islands(), W1, L1, SD1, THIN_BREAK, gate_ends=("bottom", "top"),
                   strap=THIN_STRAP, tap_space=THIN_TAP_SPACE)
    high_band = (thin_ring_top + ring_width + NEUTRAL_CLEAR, thin_ring_top + ring_width + NEUTRAL_CLEAR + NEUTRAL_W)
    y_upper = high_band[1] + NEUTRAL_CLEAR + ring_width
    upper = cascode_pair(y_upper, cascode_first[2:])
    cascode_rows = lower + upper
    for row in cascode_rows:
        for left, right in row.islands:
            tip_implant(cell, (left, row.y0, right, row.y1))
    x_left = min(row.box[0] for row in cascode_rows + [thin]) - margin_x
    x_right = max(row.box[2] for row in cascode_rows + [thin]) + margin_x

    # Substrate rings, vss only, joined by met1 sheets across the MIM bands
    lower_ring = tap_ring(cell, (x_left, 0.0, x_right, group_height), ring_width, thick=True,
                          bars=[(lower[0].y1 + gate_area, lower[0].y1 + gate_area + ring_width)])
    thin_ring = tap_ring(cell, (x_left, thin_ring_bottom, x_right, thin_ring_top), ring_width)
    upper_ring = tap_ring(cell, (x_left, y_upper, x_right, y_upper + group_height), ring_width, thick=True,
                          bars=[(upper[0].y1 + gate_area, upper[0].y1 + gate_area + ring_width)])
    rect(cell, "met1", x_left - ring_width, lower_ring[3] - ring_width, x_right + ring_width, thin_ring[1] + ring_width)
    rect(cell, "met1", x_left - ring_width, thin_ring[3] - ring_width, x_right + ring_width, upper_ring[1] + ring_width)

    # Cascode tap columns run on met1 between the gate bars to the ring and the bar
    for row in cascode_rows:
        for tap in row.taps:
            rect(cell, "met1", tap[0], row.y0 - gate_area - ring_width / 2, tap[2], row.y1 + gate_area + ring_width / 2)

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

    # Cascode rows: met3 tracks over the fingers, gate lines above and below
    for row in cascode_rows:
        track_of = tracks(row.y0, cascode_order)
        drain_stacks(cell, row, track_of, CASCODE_STRAP, top_of)
        for net, (low, high) in track_of.items():
            side = "p" if net in ("midp", "dp") else "n"
            column = trunk[net]
            x0, x1 = (column[0], row.box[2]) if side == "p" else (row.box[0], column[1])
            rect(cell, "met3", x0, low, x1, high)
            if net in ("dp", "dn"):
                cuts(cell, "via3", (column[0], low, column[1], high))
        for end, nets in (("bottom", ["cgp", "cgn"]), ("top", ["cgn", "cgp"])):
            lines = gate_lines(row, end, nets)
            ring = lower_ring if row in lower else upper_ring
            connect_gates(cell, row, end, lines, (ring[0] + ring_width, 0, ring[2] - ring_width, 0))
            for net, (low, high) in lines.items():
                if net == "cgp":
                    rect(cell, "met2", trunk["cgp"][0], low, row.box[2], high)
                else:
                    rect(cell, "met2", row.box[0], low, trunk["cgn"][1], high)

    # Thin row: bands over the fingers, the mid bands out to their trunks
    bands = thin_bands(thin)
    thin_straps(cell, thin, bands)
    for name, (low, high) in bands.items():
        if name.startswith("vss"):
            rect(cell, "met3", x_left - ring_width, low, x_right + ring_width, high)
            for x0 in (x_left - ring_width, x_right):
                via_stack(cell, (x0, low, x0 + ring_width, high), "met1", "met3")
        else:
            column = trunk[name]
            x0, x1 = (column[0], thin.box[2]) if name == "midp" else (thin.box[0], column[1])
            rect(cell, "met3", x0, low, x1, high)

    # Thin gates contacted at both ends. The lines are mirror images about
    # the row's axis with the halves swapped: gp nearest below, gn nearest above.
    thin_lines = {"bottom": gate_lines(thin, "bottom", ["gp", "gn"]), "top": gate_lines(thin, "top", ["gn", "gp"])}
    line_reach = 2.6
    for end, lines in thin_lines.items():
        connect_gates(cell, thin, end, lines, (thin_ring[0] + ring_width, 0, thin_ring[2] - ring_width, 0))
        for net, (low, high) in lines.items():
            rect(cell, "met2", thin.box[0] - line_reach, low, thin.box[2] + line_reach, high)

    # Lines of one gate joined at both row ends by met1 under the other gate's lines
    joins = {"gp": (thin.box[0] - 1.2, thin.box[2] + 2.2), "gn": (thin.box[0] - 2.2, thin.box[2] + 1.2)}
    for net, xs in joins.items():
        low_line, high_line = thin_lines["bottom"][net], thin_lines["top"][net]
        for x in xs:
            rect(cell, "met1", x - 0.4, low_line[0], x + 0.4, high_line[1])
            for line in (low_line, high_line):
                cuts(cell, "via1", (x - 0.4, line[0], x + 0.4, line[1]))
    label(cell, "met2", "gp", thin.box[0] + 2.0, sum(thin_lines["bottom"]["gp"]) / 2)
    label(cell, "met2", "gn", thin.box[0] + 2.0, sum(thin_lines["top"]["gn"]) / 2)

    # Mid straps: met4 columns from the thin row's mid bands to the cascode
    # rows' mid tracks. They alternate p and n, so the pattern mirrors onto
    # itself with the halves swapped.
    mid_tracks = [tracks(row.y0, cascode_order) for row in cascode_rows]
    pitch = (x_right - x_left) / MID_STRAPS
    straps = []
    for index in range(MID_STRAPS):
        net = "midp" if index % 2 == 0 else "midn"
        center = x_left + (index + 0.5) * pitch
        x0, x1 = center - MID_STRAP / 2, center + MID_STRAP / 2
        straps.append((x0, x1))
        spans = [row_tracks[net] for row_tracks in mid_tracks] + [bands[net]]
        for low, high in spans:
            cuts(cell, "via3", (x0, low, x1, high))
        rect(cell, "met4", x0, min(low for low, _ in spans), x1, max(high for _, high in spans))

    # vss: met4 pads between the mid straps take both bands up to a met5 plate
    gaps = [(x_left, straps[0][0])] + [(a[1], b[0]) for a, b in zip(straps, straps[1:])] + [(straps[-1][1], x_right)]
    for gap_low, gap_high in gaps:
        x0, x1 = gap_low + MET4_WIDE_SPACE, gap_high - MET4_WIDE_SPACE
        for name in ("vss_low", "vss_high"):
            low, high = bands[name]
            rect(cell, "met4", x0, low, x1, high)
            cuts(cell, "via3", (x0, low, x1, high))
            cuts(cell, "via4", (x0, low, x1, high))
    plate = (x_left + 0.1, bands["vss_low"][0], x_right - 0.1, bands["vss_high"][1])
    rect(cell, "met5", *plate)
    label(cell, "met5", "vss", (plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2)

    # Neutralization: a MIM from each gate to the other half's mid node, gp's
    # in the band above the thin ring and gn's, mirrored, in the band below.
    # The bottom plate runs out to the mid trunk, and the top plate is
    # contacted in one gap between mid straps and drops on met2 to the far line.
    for gate, mid, band, gap, sign in (("gp", "midn", high_band, 1, 1), ("gn", "midp", low_band, MID_STRAPS - 1, -1)):
        gap_low, gap_high = gaps[gap]
        contact = (gap_low + MET4_WIDE_SPACE, gap_high - MET4_WIDE_SPACE)
        # The drop's met3 keeps 1.34 um from the MIM (capm.11)
        if sign > 0:
            capm = rect(cell, "capm", contact[0] + 3.0, band[0], contact[0] + 3.0 + NEUTRAL_L, band[1])
        else:
            capm = rect(cell, "capm", contact[1] - 3.0 - NEUTRAL_L, band[0], contact[1] - 3.0, band[1])
        column = trunk[mid]
        rect(cell, "met3", min(capm[0] - 0.14, column[0]), band[0] - 0.14, max(capm[2] + 0.14, column[1]),
             band[1] + 0.14)
        top = (max(capm[0], contact[0]), capm[1], min(capm[2], contact[1]), capm[3])
        cut_array(cell, "via3", top, 0.2, 0.2, (0.14, 0.14))
        drop_x = (contact[0], contact[0] + 1.5) if sign > 0 else (contact[1] - 1.5, contact[1])
        pad = (drop_x[0], band[0], drop_x[1], band[1])
        rect(cell, "met4", min(pad[0], top[0]), band[0], max(pad[2], top[2]), band[1])
        line = thin_lines["top" if sign > 0 else "bottom"][gate]
        via_stack(cell, pad, "met2", "met4")
        rect(cell, "met2", pad[0], min(line[0], pad[1]), pad[2], max(line[1], pad[3]))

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
        label(cell, "met5", net, sum(trunk[net]) / 2, y_exit - 1.0)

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
    # vcg is a virtual ground at its middle, so half the line lies in each
    # cascode gate's path. The rc extraction read 4.7 ohm in that half of a
    # head-high met2 line, and reads 2.5 ohm with the line 3 um taller on met2
    # and met3.
    vcg = (heads["cgp"][0], heads["cgp"][1], heads["cgn"][2], heads["cgp"][3] + VCG_REACH)
    via_stack(cell, vcg, "met2", "met3")
    label(cell, "met2", "vcg", (vcg[0] + vcg[2]) / 2, (vcg[1] + vcg[3]) / 2)
    return cell


def main():
    write_gds(build(), sys.argv[1] if len(sys.argv) > 1 else "build/gds")


if __name__ == "__main__":
    main()
