# ============================================================================
# devices.py    gdstk drawing primitives of the drawn core
# ============================================================================
import datetime
import math
from pathlib import Path
from dataclasses import dataclass, field

import gdstk

# ----------------------------------------------------------------------------
# Layers (sky130A.lyp)
# ----------------------------------------------------------------------------
LAYER = {
    "diff":    (65, 20),
    "tap":     (65, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "hvi":     (75, 20),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "npc":     (95, 20),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "via4":    (71, 44),
    "met5":    (72, 20),
    "capm":    (89, 44),
    "hvntm":   (125, 20),
}
LABEL = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# ----------------------------------------------------------------------------
# Rules (sky130A.tech, sky130A_mr.drc)
# ----------------------------------------------------------------------------
# Cut between METALS[i] and METALS[i + 1]: size, space, enclosure by the
# lower and the upper metal as (all sides, one pair of opposite sides).
CUT = {
    "mcon": (0.17, 0.19, (0.0, 0.0),     (0.03, 0.06)),
    "via1": (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, 0.20, (0.04, 0.085),  (0.065, 0.065)),
    "via3": (0.20, 0.20, (0.06, 0.09),   (0.065, 0.065)),
    "via4": (0.80, 0.80, (0.19, 0.19),   (0.31, 0.31)),
}
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

LICON        = 0.17
LICON_SPACE  = 0.17
LICON_DIFF   = (0.04, 0.06)
LICON_TAP    = (0.04, 0.12)
LICON_POLY   = (0.05, 0.08)
LICON_LI     = (0.0, 0.08)
LICON_NPC    = 0.10
POLY_ENDCAP  = 0.13
IMPLANT      = 0.125
HVI_ENCLOSE  = 0.18
GRID         = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYER[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, metal, text, x, y):
    layer_number, texttype = LABEL[metal]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def cut_array(cell, layer, box, size, space, enclosure):
    """Fill box with square cuts, enclosure as (all sides, long axis)."""
    x0, y0, x1, y1 = box
    narrow, wide = enclosure
    if x1 - x0 <= y1 - y0:
        ex, ey = narrow, wide
    else:
        ex, ey = wide, narrow
    pitch = size + space
    counts = []
    for low, high, margin in ((x0, x1, ex), (y0, y1, ey)):
        span = high - low - 2 * margin
        counts.append(int(math.floor((span - size) / pitch + 1e-6)) + 1 if span >= size - 1e-9 else 0)
    nx, ny = counts
    if nx < 1 or ny < 1:
        raise ValueError(f"no {layer} fits in {box}")
    start_x = snap((x0 + x1) / 2 - (nx * size + (nx - 1) * space) / 2)
    start_y = snap((y0 + y1) / 2 - (ny * size + (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x = start_x + i * pitch
            y = start_y + j * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return nx * ny


def cuts(cell, cut, box):
    """Fill box with one via layer, enclosed for both metals it joins."""
    size, space, lower, upper = CUT[cut]
    enclosure = (max(lower[0], upper[0]), max(lower[1], upper[1]))
    return cut_array(cell, cut, box, size, space, enclosure)


def via_stack(cell, box, bottom, top):
    """Metal plates equal to box on every level from bottom to top, cuts between."""
    low, high = METALS.index(bottom), METALS.index(top)
    for metal in METALS[low:high + 1]:
        rect(cell, metal, *box)
    for metal in METALS[low:high]:
        cuts(cell, CUT_ABOVE[metal], box)


# The tip implant is drawn as Magic writes it to GDS, every MV n-diffusion
# grown by 0.185 um.
def tip_implant(cell, box):
    rect(cell, "hvntm", *grow(box, 0.185))


def tie_dummy_gate(cell, row, end, box, left):
    """li1 from a row-end dummy's gate bar to the end strip of its row."""
    _, strip_left, strip_right = row.strips[0] if left else row.strips[-1]
    middle = (strip_left + strip_right) / 2
    x0, x1 = middle - LICON / 2, middle + LICON / 2
    rect(cell, "li", min(box[0], x0), box[1], max(box[2], x1), box[3])
    if end == "bottom":
        rect(cell, "li", x0, box[3], x1, row.y0 + 0.2)
    else:
        rect(cell, "li", x0, row.y1 - 0.2, x1, box[1])


# ----------------------------------------------------------------------------
# Multi-finger MOS row
# ----------------------------------------------------------------------------
@dataclass
class Island:
    """One diffusion: len(sd) = len(gates) + 1 nets, left to right."""
    sd: list
    gates: list


@dataclass
class Row:
    strips: list = field(default_factory=list)   # (net, x0, x1) of every source/drain
    groups: list = field(default_factory=list)   # (net, x0, x1) of every run of same-gate fingers
    islands: list = field(default_factory=list)  # (x0, x1) of every diffusion
    taps: list = field(default_factory=list)     # tap box in every break between diffusions
    gates: list = field(default_factory=list)    # (end, net, li1 box) of every gate bar
    box: tuple = ()                              # diffusion extent
    y0: float = 0.0
    y1: float = 0.0


def island_length(island, length, sd):
    """Length of one diffusion along the row."""
    return len(island.sd) * sd + len(island.gates) * length


def mos_row(cell, x0, y0, islands, width, length, sd, gap, gate_ends=("bottom",), bar=0.5, strap=0.26,
            strap_extend=None, tap_space=None):
    """Draw the fingers of one row and return where every net sits.

    Every source and drain gets a licon column, an li1 strip and a met1 strap
    over the diffusion. Runs of adjacent fingers on one gate net are joined
    by a poly bar, contacted to li1, at each end named in gate_ends.
    strap_extend maps a net to (y_low, y_high) for straps that run on past
    the diffusion. With tap_space, every break between diffusions holds a
    p-tap column that far from both, with li1 and met1 over it.
    """
    row = Row(y0=snap(y0), y1=snap(y0 + width))
    top = y0 + width
    x = x0
    for island in islands:
        start = x
        for index, net in enumerate(island.sd):
            row.strips.append((net, x, x + sd))
            x += sd
            if index < len(island.gates):
                gate_net = island.gates[index]
                if row.groups and row.groups[-1][0] == gate_net and row.groups[-1][3] == len(row.islands) \
                        and abs(row.groups[-1][2] + sd - x) < 1e-9:
                    row.groups[-1] = (gate_net, row.groups[-1][1], x + length, len(row.islands))
                else:
                    row.groups.append((gate_net, x, x + length, len(row.islands)))
                rect(cell, "poly", x, y0 - POLY_ENDCAP, x + length, top + POLY_ENDCAP)
                x += length
        rect(cell, "diff", start, y0, x, top)
        row.islands.append((start, x))
        x += gap
    row.groups = [group[:3] for group in row.groups]
    row.box = (x0, y0, x - gap, top)
    if tap_space is None:
        rect(cell, "nsdm", *grow(row.box, IMPLANT))
    else:
        for (_, left), (right, _) in zip(row.islands, row.islands[1:]):
            row.taps.append(substrate_column(cell, (left + tap_space, y0, right - tap_space, top)))
        for left, right in row.islands:
            rect(cell, "nsdm", *grow((left, y0, right, top), IMPLANT))

    # Source and drain contacts
    inset = 0.1
    previous, last_middle = None, 0.0
    for net, left, right in row.strips:
        middle = (left + right) / 2
        contact = (middle - LICON / 2 - LICON_DIFF[0], y0 + inset, middle + LICON / 2 + LICON_DIFF[0], top - inset)
        cut_array(cell, "licon", contact, LICON, LICON_SPACE, LICON_DIFF)
        rect(cell, "li", middle - LICON / 2, y0 + inset, middle + LICON / 2, top - inset)
        low, high = y0 + inset, top - inset
        if strap_extend and net in strap_extend:
            low, high = strap_extend[net]
        strip = (middle - LICON / 2, y0 + inset, middle + LICON / 2, top - inset)
        cut_array(cell, "mcon", strip, *CUT["mcon"][:2], (0.0, 0.06))
        rect(cell, "met1", middle - strap / 2, low, middle + strap / 2, high)
        if strap_extend and net in strap_extend and previous == net:
            # Adjacent straps into the same wide metal merge, since a gap between them is a notch
            rect(cell, "met1", last_middle - strap / 2, low, middle + strap / 2, high)
        previous, last_middle = (net if strap_extend and net in strap_extend else None), middle

    # Gate bars, widened outward at the row ends to take a licon
    need = LICON + 2 * LICON_POLY[1]
    for end in gate_ends:
        bars = []
        for index, (net, left, right) in enumerate(row.groups):
            if right - left < need:
                if index == 0:
                    left = right - need
                elif index == len(row.groups) - 1:
                    right = left + need
                else:
                    middle = (left + right) / 2
                    left, right = middle - need / 2, middle + need / 2
            if end == "bottom":
                bar_box = (left, y0 - POLY_ENDCAP - bar, right, y0 - POLY_ENDCAP)
            else:
                bar_box = (left, top + POLY_ENDCAP, right, top + POLY_ENDCAP + bar)
            rect(cell, "poly", *bar_box)
            cut_array(cell, "licon", bar_box, LICON, LICON_SPACE, LICON_POLY)
            li_box = (bar_box[0] + LICON_POLY[1], bar_box[1], bar_box[2] - LICON_POLY[1], bar_box[3])
            rect(cell, "li", *li_box)
            row.gates.append((end, net, li_box))
            bars.append(bar_box)

        # One npc band over every bar of this end, since separate ones would sit too close
        rect(cell, "npc", min(b[0] for b in bars) - LICON_NPC, bars[0][1], max(b[2] for b in bars) + LICON_NPC,
             bars[0][3])
    return row


# ----------------------------------------------------------------------------
# Substrate contacts
# ----------------------------------------------------------------------------
def substrate_column(cell, box):
    """p-tap column in a diffusion break, li1 and met1 over its whole length."""
    rect(cell, "tap", *box)
    rect(cell, "psdm", *grow(box, IMPLANT))
    cut_array(cell, "licon", box, LICON, LICON_SPACE, LICON_TAP)
    rect(cell, "li", *box)
    cut_array(cell, "mcon", box, *CUT["mcon"][:2], (0.03, 0.06))
    rect(cell, "met1", *box)
    return box


def tap_ring(cell, box, width=0.5, metal_width=None, thick=False, bars=()):
    """p-tap ring whose inner edge is box, with li1 and met1 over it.

    bars are the y ranges of extra horizontal tap strips across the ring.
    """
    x0, y0, x1, y1 = box
    metal_width = metal_width or width
    sides = [
        (x0 - width, y0 - width, x0, y1 + width),
        (x1, y0 - width, x1 + width, y1 + width),
        (x0, y0 - width, x1, y0),
        (x0, y1, x1, y1 + width),
    ]
    sides += [(x0, low, x1, high) for low, high in bars]
    for side in sides:
        rect(cell, "tap", *side)
        rect(cell, "psdm", *grow(side, IMPLANT))
        cut_array(cell, "licon", side, LICON, LICON_SPACE, LICON_TAP)
        rect(cell, "li", *side)
        cut_array(cell, "mcon", side, *CUT["mcon"][:2], (0.03, 0.06))
        rect(cell, "met1", *side)
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    if thick:
        rect(cell, "hvi", *grow(outer, HVI_ENCLOSE))
    return outer


# ----------------------------------------------------------------------------
# Poly resistor (res_generic_po)
# ----------------------------------------------------------------------------
def poly_resistor(cell, x0, y0, width, length, head=1.2):
    """Vertical res_generic_po, body from y0 to y0 + length, li1 heads above and below.

    Returns the li1 boxes of the bottom and top heads.
    """
    body = (x0, y0, x0 + width, y0 + length)
    bottom = (x0, y0 - head, x0 + width, y0)
    top = (x0, y0 + length, x0 + width, y0 + length + head)
    rect(cell, "poly", x0, y0 - head, x0 + width, y0 + length + head)
    rect(cell, "polyres", *body)
    heads = []
    for box in (bottom, top):
        cut_array(cell, "licon", box, LICON, LICON_SPACE, (0.15, 0.15))
        rect(cell, "npc", *box)
        li_box = grow(box, -0.07)
        rect(cell, "li", *li_box)
        heads.append(li_box)
    return heads


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def write_gds(cell, folder):
    """One-cell GDS under folder, with a fixed stamp so that builds are equal."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(folder / f"{cell.name}.gds", timestamp=datetime.datetime(2000, 1, 1))
