# ---------------------------------------------------------------------------
# layout/ns_layout.py  bit cells and split column slice in gdstk
# ---------------------------------------------------------------------------
"""Draws ns_cell, ns_conv6t and ns_column into build/gds.

Run as ``python3 layout/ns_layout.py [FOLDER]``. Every coordinate is in um.
"""

import sys
from pathlib import Path
from typing import NamedTuple

import gdstk

# ---------------------------------------------------------------------------
# Device widths (um), the schematics' sizes
# ---------------------------------------------------------------------------

WIDTHS = {
    "ns_cell":   {"N1": 0.52, "NA": 0.39, "P1": 0.15, "P2": 0.15, "N2": 0.22, "NR": 0.38},
    "ns_conv6t": {"PD": 0.45, "PG": 0.30, "PU": 0.15},
    "ns_sense":  {"MT": 1.2, "MI1": 1.6, "MI2": 1.6, "MN1": 0.8, "MN2": 0.8, "MP1": 0.6, "MP2": 0.6,
                  "MR1": 0.3, "MR2": 0.3, "MR3": 0.3, "MR4": 0.3},
    "ns_column": {"PT": 0.6, "PB": 0.6, "PE": 0.3},
}
BITLINE_CAP = {"w": 3.14, "l": 13.40}
LENGTH = 0.13
LENGTHS = {"MI1": 0.2, "MI2": 0.2, "MN1": 0.3, "MN2": 0.3, "MP1": 0.3, "MP2": 0.3}
CROSSING = -0.265
ISLAND_BEYOND = 0.19   # top-plate tap beyond the array's outer end

# ---------------------------------------------------------------------------
# Layers (sg13g2.lyp)
# ---------------------------------------------------------------------------

ACTIV, GATPOLY, NWELL, PSD, CONT = (1, 0), (5, 0), (31, 0), (14, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
BOUNDARY = (189, 4)
TEXT = {METAL1: 25, METAL2: 25, METAL3: 25, METAL4: 25, TOPMETAL1: 25}

# ---------------------------------------------------------------------------
# Rules (SG13G2 layout rules, logic values)
# ---------------------------------------------------------------------------

GRID = 0.005
CNT = 0.16           # Cnt.a
CNT_SPACE = 0.18     # Cnt.b
CNT_ACT = 0.07       # Cnt.c
CNT_POLY = 0.07      # Cnt.d
CNT_GATE = 0.11      # Cnt.f
ACT_SPACE = 0.21     # Act.b
ACT_EXTENSION = 0.23 # Act.c
GATE_END = 0.18      # Gat.c
POLY_SPACE = 0.18    # Gat.b
POLY_ACT = 0.07      # Gat.d
WELL_ACT = 0.31      # NW.c, NW.d
PSD_GATE = 0.30      # pSD.i, pSD.j
PSD_ACT = 0.18       # pSD.c, pSD.d
PSD_TIE = 0.03       # pSD.c1, pSD.d1
PSD_AREA = 0.25      # pSD.k
ACT_AREA = 0.122     # Act.d
CNT_PSD = 0.09       # Cnt.g1, Cnt.g2
M1_END = 0.05        # M1.c1
VIA = 0.19           # V1.a, Vn.a
VIA_M1 = 0.01        # V1.c
VIA_END = 0.05       # V1.c1, M2.c1
MN_WIDTH = 0.20      # Mn.a
MN_SPACE = 0.21      # Mn.b
MN_AREA = 0.144      # M2.d
MIM_SPACE = 0.60     # MIM.b
MIM_METAL = 0.60     # MIM.c
MIM_VIA = 0.36       # MIM.d
TOP_VIA = 0.42       # TV1.a
TOP_VIA_M5 = 0.10    # TV1.c
TOP_VIA_TM1 = 0.42   # TV1.d
TM1_SPACE = 1.64     # TM1.b
MN_WIDE_SPACE = 0.24 # Mn.e

PAD = round(CNT + 2 * CNT_POLY, 4)
REGION = round(CNT + 2 * CNT_ACT, 4)
HALF = CNT / 2


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    return round(-(-round(value, 6) // GRID) * GRID, 4)


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

class Sheet:
    """A gdstk cell with the primitives shared by every block."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(self, x, y):
        self.square(CONT, x, y, CNT)

    def via(self, layer, x, y):
        self.square(layer, x, y, VIA)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT[layer]))

    def place(self, other, x=0, y=0, mirror=False):
        self.cell.add(gdstk.Reference(other.cell, (snap(x), snap(y)), x_reflection=mirror))


# ---------------------------------------------------------------------------
# Bit cell
# ---------------------------------------------------------------------------
# Devices are vertical Activ stripes under horizontal gates, so the cell's
# width follows the width sum. From left to right: access and pull-down of
# the left half, the two pull-ups in the NWell, pull-down and access of the
# right half. Word-line contacts sit on the left and right edges, bitline,
# supply and tie contacts on the top and bottom edges, each shared with the
# mirrored neighbour.

def cell_roles(name):
    """Widths by place: access and pull-down left, pull-ups, pull-down and access right."""
    if name == "ns_conv6t":
        size = WIDTHS[name]
        return {"AL": size["PG"], "DL": size["PD"], "PL": size["PU"],
                "PR": size["PU"], "DR": size["PD"], "AR": size["PG"]}
    size = WIDTHS[name]
    return {"AL": size["NA"], "DL": size["N1"], "PL": size["P1"],
            "PR": size["P2"], "DR": size["N2"], "AR": size["NR"]}


def region(width):
    return max(width, REGION)


def cell_frame(roles):
    """Band heights and column positions of a bit cell."""
    narrow = min(roles.values()) < REGION
    gap = max(CNT_GATE, CNT_ACT + POLY_ACT) if narrow else CNT_GATE
    low = (HALF + gap, HALF + gap + LENGTH)
    mid = low[1] + gap + HALF
    up = (mid + HALF + gap, mid + HALF + gap + LENGTH)
    frame = {"low": low, "mid": mid, "up": up, "height": up[1] + gap + HALF,
             "edge": HALF + CNT_ACT, "mid_span": (low[1] + POLY_ACT, up[0] - POLY_ACT)}
    frame["low_pad"] = (sum(low) / 2 - PAD / 2, sum(low) / 2 + PAD / 2)
    frame["up_pad"] = (sum(up) / 2 - PAD / 2, sum(up) / 2 + PAD / 2)
    clear = PAD / 2 + POLY_ACT

    # Left stripe, right-aligned on x = left
    mid_left = max(roles["AL"], roles["DL"], REGION)
    left = max(clear + max(region(roles["AL"]), mid_left),
               POLY_SPACE / 2 + GATE_END + roles["DL"],
               ACT_SPACE / 2 + max(region(roles["DL"]), mid_left))

    # Pull-ups, with the Q pad beyond the word-line gate's end cap
    q_pad = left + GATE_END + POLY_SPACE
    up_left = q_pad + PAD + POLY_ACT
    up_right = up_left + max(region(roles["PL"]) + ACT_SPACE, roles["PL"] + PSD_GATE + CNT_PSD - CNT_ACT)
    qb_pad = up_right + region(roles["PR"]) + POLY_ACT
    right = qb_pad + PAD + POLY_SPACE + GATE_END

    # Right edge: word-line pad, end caps, substrate tie at the corner
    mid_right = max(roles["DR"], roles["AR"], REGION)
    tie = (REGION / 2, snap_up(ACT_AREA / REGION / 2))
    tie_psd = (tie[0] + PSD_TIE, snap_up(PSD_AREA / (2 * (tie[0] + PSD_TIE)) / 2))
    below = frame["mid_span"][0]
    width = max(right + max(region(roles["AR"]), mid_right) + clear,
                right + roles["DR"] + GATE_END + POLY_SPACE / 2,
                right + region(roles["DR"]) + ACT_SPACE + tie[0],
                right + roles["DR"] + GATE_END + POLY_ACT + tie[0],
                right + mid_right + max(0.0, ACT_SPACE ** 2 - (below - tie[1]) ** 2) ** 0.5 + tie[0],
                right + roles["DR"] + PSD_GATE + tie_psd[0],
                right + region(roles["DR"]) + PSD_ACT + tie_psd[0],
                right + mid_right + max(0.0, PSD_ACT ** 2 - (below - tie_psd[1]) ** 2) ** 0.5 + tie_psd[0])
    frame.update(left=snap(left), mid_left=mid_left, q_pad=snap(q_pad), up_left=snap(up_left),
                 up_right=snap(up_right), qb_pad=snap(qb_pad), right=snap(right), mid_right=mid_right,
                 tie=tie, tie_psd=tie_psd, width=round(-(-round(width, 4) // 0.01) * 0.01, 2))
    return frame


def landing(sheet, x0, x1, y, half=HALF + M1_END):
    """Metal1 across x0..x1 at y, tall enough for the minimum area (M1.d)."""
    half = snap_up(max(half, 0.09 / (2 * (snap(x1) - snap(x0)))))
    sheet.box(METAL1, x0, y - half, x1, y + half)


def bitcell(name, nets):
    """One bit cell. nets names BL, the right bitline, both word lines and the supplies."""
    roles = cell_roles(name)
    frame = cell_frame(roles)
    sheet = Sheet(name)
    width, height, edge = frame["width"], frame["height"], frame["edge"]
    low, up, mid = frame["low"], frame["up"], frame["mid"]
    below, above = frame["mid_span"]
    low_top, up_bottom = low[0] - POLY_ACT, up[1] + POLY_ACT
    left, right = frame["left"], frame["right"]
    up_left, up_right = frame["up_left"], frame["up_right"]
    q_pad, qb_pad = frame["q_pad"], frame["qb_pad"]
    low_centre, up_centre = sum(low) / 2, sum(up) / 2
    a_left, d_left, p_left = roles["AL"], roles["DL"], roles["PL"]
    p_right, d_right, a_right = roles["PR"], roles["DR"], roles["AR"]
    mid_left, mid_right = frame["mid_left"], frame["mid_right"]
    tie, tie_psd = frame["tie"], frame["tie_psd"]

    # Left stripe: access under WL, pull-down under QB
    sheet.box(ACTIV, left - region(a_left), -edge, left, low_top)
    sheet.box(ACTIV, left - a_left, low_top, left, below)
    sheet.box(ACTIV, left - mid_left, below, left, above)
    sheet.box(ACTIV, left - d_left, above, left, up_bottom)
    sheet.box(ACTIV, left - region(d_left), up_bottom, left, height + edge)

    # Pull-ups, the left one's source abutting the well tie
    well_tie = up_right
    sheet.box(ACTIV, up_left, below, up_left + region(p_left), above)
    sheet.box(ACTIV, up_left, above, up_left + p_left, up_bottom)
    sheet.box(ACTIV, up_left, up_bottom, well_tie + REGION, height + edge)
    sheet.box(ACTIV, up_right, -edge, up_right + region(p_right), low_top)
    sheet.box(ACTIV, up_right, low_top, up_right + p_right, below)
    sheet.box(ACTIV, up_right, below, up_right + region(p_right), above)

    # Right stripe: pull-down under Q, access under WLR
    sheet.box(ACTIV, right, -edge, right + region(d_right), low_top)
    sheet.box(ACTIV, right, low_top, right + d_right, below)
    sheet.box(ACTIV, right, below, right + mid_right, above)
    sheet.box(ACTIV, right, above, right + a_right, up_bottom)
    sheet.box(ACTIV, right, up_bottom, right + region(a_right), height + edge)

    # Substrate tie on the corner shared by four cells
    sheet.box(ACTIV, width - tie[0], -tie[1], width + tie[0], tie[1])
    sheet.box(PSD, width - tie_psd[0], -tie_psd[1], width + tie_psd[0], tie_psd[1])

    # NWell and pSD over the pull-ups, with the well tie left out of pSD
    well = (up_left - WELL_ACT, up_right + region(p_right) + WELL_ACT)
    sheet.box(NWELL, well[0], -edge - WELL_ACT, well[1], height + edge + WELL_ACT)
    notch = up_bottom - PSD_TIE - 0.015
    sheet.box(PSD, well[0], -edge - PSD_ACT, well[1], notch)
    sheet.box(PSD, well[0], notch, well_tie - (CNT_PSD - CNT_ACT), height + edge + PSD_ACT)

    # Gates and their pads
    sheet.box(GATPOLY, -PAD / 2, frame["low_pad"][0], PAD / 2, frame["low_pad"][1])
    sheet.box(GATPOLY, 0, low[0], left + GATE_END, low[1])
    sheet.box(GATPOLY, q_pad, frame["low_pad"][0], q_pad + PAD, frame["low_pad"][1])
    sheet.box(GATPOLY, q_pad, low[0], right + d_right + GATE_END, low[1])
    sheet.box(GATPOLY, left - d_left - GATE_END, up[0], qb_pad + PAD, up[1])
    sheet.box(GATPOLY, qb_pad, frame["up_pad"][0], qb_pad + PAD, frame["up_pad"][1])
    sheet.box(GATPOLY, right - GATE_END, up[0], width, up[1])
    sheet.box(GATPOLY, width - PAD / 2, frame["up_pad"][0], width + PAD / 2, frame["up_pad"][1])

    # Contacts
    bl_x = left - region(a_left) / 2
    q_x = left - mid_left / 2
    vss_left_x = left - region(d_left) / 2
    p_left_x = up_left + region(p_left) / 2
    p_right_x = up_right + REGION / 2
    vss_right_x = right + region(d_right) / 2
    qb_x = right + mid_right / 2
    br_x = right + region(a_right) / 2
    for x, y in [(bl_x, 0), (q_x, mid), (vss_left_x, height), (p_left_x, mid), (p_left_x, height),
                 (p_right_x, height), (p_right_x, 0), (p_right_x, mid), (vss_right_x, 0), (qb_x, mid),
                 (br_x, height), (width, 0), (0, low_centre), (q_pad + PAD / 2, low_centre),
                 (qb_pad + PAD / 2, up_centre), (width, up_centre)]:
        sheet.contact(x, y)

    # Column tracks on Metal2
    tracks = {"bl": 0.46, "vss_left": 0.87, "vdd": p_right_x, "vss_right": width - 0.87, "br": width - 0.46}
    for x in tracks.values():
        sheet.box(METAL2, x - MN_WIDTH / 2, -VIA / 2 - VIA_END, x + MN_WIDTH / 2, height + VIA / 2 + VIA_END)

    # Metal1: edge landings with their vias
    end = HALF + M1_END
    via_end = VIA / 2 + VIA_END
    landing(sheet, min(bl_x - end, tracks["bl"] - via_end), max(bl_x + end, tracks["bl"] + via_end), 0)
    landing(sheet, vss_left_x - end, tracks["vss_left"] + via_end, height)
    landing(sheet, min(br_x - end, tracks["br"] - via_end), max(br_x + end, tracks["br"] + via_end), height)
    landing(sheet, tracks["vss_right"] - via_end, width + end, 0)
    sheet.box(METAL1, p_right_x - VIA / 2 - VIA_M1, -0.23, p_right_x + VIA / 2 + VIA_M1, 0.23)
    sheet.box(METAL1, p_left_x - end, height - HALF, p_right_x + HALF, height + HALF)
    sheet.box(METAL1, p_right_x - VIA / 2 - VIA_M1, height - via_end, p_right_x + VIA / 2 + VIA_M1, height + via_end)
    for x, y, key in [(tracks["bl"], 0, "bl"), (tracks["vss_left"], height, "vss_left"),
                      (tracks["br"], height, "br"), (tracks["vss_right"], 0, "vss_right"),
                      (p_right_x, 0, "vdd"), (p_right_x, height, "vdd")]:
        sheet.via(VIA1, x, y)

    # Metal1: storage-node straps and the cross-coupling stubs
    strap = VIA / 2 + VIA_M1
    sheet.box(METAL1, q_x - end, mid - strap, p_left_x + end, mid + strap)
    sheet.box(METAL1, q_pad + CNT_POLY, low_centre - end, q_pad + CNT_POLY + CNT, mid)
    sheet.box(METAL1, p_right_x - VIA / 2 - VIA_END, mid - strap, qb_x + end, mid + strap)
    sheet.box(METAL1, qb_pad + CNT_POLY, mid, qb_pad + CNT_POLY + CNT, up_centre + end)

    # Word lines: pad, Via1, Metal2 landing, Via2, Metal3 track
    wide = VIA / 2 + VIA_M1
    for x, y, reach in [(0, low_centre, 1), (width, up_centre, -1)]:
        y0, y1 = sorted((y - via_end * reach, y + (0.09 / (2 * wide) - via_end) * reach))
        sheet.box(METAL1, x - wide, y0, x + wide, y1)
        y0, y1 = sorted((y - via_end * reach, y + (MN_AREA / MN_WIDTH - via_end) * reach))
        sheet.box(METAL2, x - MN_WIDTH / 2, y0, x + MN_WIDTH / 2, y1)
        sheet.via(VIA1, x, y)
        sheet.via(VIA2, x, y)
    for y in (low_centre, up_centre):
        sheet.box(METAL3, -via_end, y - MN_WIDTH / 2, width + via_end, y + MN_WIDTH / 2)
    if nets["wl_left"] == nets["wl_right"]:
        sheet.box(METAL3, -MN_WIDTH / 2, low_centre - MN_WIDTH / 2, MN_WIDTH / 2, up_centre + MN_WIDTH / 2)

    sheet.box(BOUNDARY, 0, 0, width, height)
    sheet.frame, sheet.tracks = frame, tracks
    sheet.nodes = {"mid": mid, "low": low_centre, "up": up_centre, "vdd_x": p_right_x}
    return sheet


def label_bitcell(sheet, nets):
    frame, tracks = sheet.frame, sheet.tracks
    half = frame["height"] / 2
    sheet.label(METAL2, nets["bl"], tracks["bl"], half)
    sheet.label(METAL2, nets["br"], tracks["br"], half)
    sheet.label(METAL2, "VDD", tracks["vdd"], half)
    sheet.label(METAL2, "VSS", tracks["vss_left"], half)
    sheet.label(METAL2, "VSS", tracks["vss_right"], half)
    sheet.label(METAL3, nets["wl_left"], frame["width"] / 2, sheet.nodes["low"])
    if nets["wl_right"] != nets["wl_left"]:
        sheet.label(METAL3, nets["wl_right"], frame["width"] / 2, sheet.nodes["up"])


# ---------------------------------------------------------------------------
# Device stacks
# ---------------------------------------------------------------------------

class G(NamedTuple):
    net: str
    width: float
    length: float = LENGTH


class D(NamedTuple):
    net: str
    below: float = 0.0
    above: float = 0.0


def flipped(items):
    """The same stack read from the other end."""
    return [D(item.net, item.above, item.below) if isinstance(item, D) else item for item in items[::-1]]


class Stack:
    """A vertical Activ stripe crossed by horizontal gates, centred on x.

    items run from bottom to top and alternate diffusions D and gates G,
    whose widths lie along x. A diffusion between a wide and a narrow gate
    keeps the wide width only for the drain extension (Act.c), and its
    contacts stay inside the narrow width. below and above add space between
    a diffusion's contacts and its gates.
    """

    def __init__(self, sheet, x, items, anchor, y):
        self.x, self.diffusions, self.gates = x, [], []
        items = [D(item) if isinstance(item, str) else item for item in items]
        if min(item.width for item in items if isinstance(item, G)) < REGION - 1e-9:
            raise ValueError("a stack device narrower than a contact region")
        places, at = [], 0.0
        for index, item in enumerate(items):
            if isinstance(item, G):
                places.append((at, at + item.length))
                at += item.length
                continue
            start = CNT_ACT if index == 0 else CNT_GATE + item.below
            places.append(at + start + HALF)
            at += start + CNT + (CNT_ACT if index == len(items) - 1 else CNT_GATE + item.above)
        middle = places[anchor]
        shift = y - (sum(middle) / 2 if isinstance(middle, tuple) else middle)
        self.bottom, self.top = snap(shift), snap(shift + at)
        for index, item in enumerate(items):
            if isinstance(item, G):
                y0, y1 = (value + shift for value in places[index])
                half = item.width / 2
                sheet.box(GATPOLY, x - half - GATE_END, y0, x + half + GATE_END, y1)
                sheet.box(ACTIV, x - half, y0, x + half, y1)
                self.gates.append((item.net, snap(y0), snap(y1), snap(x - half), snap(x + half)))
                continue
            centre = places[index] + shift
            below = items[index - 1] if index > 0 else None
            above = items[index + 1] if index < len(items) - 1 else None
            narrow = min(gate.width for gate in (below, above) if gate)
            y0 = self.bottom if below is None else places[index - 1][1] + shift
            y1 = self.top if above is None else places[index + 1][0] + shift
            sheet.box(ACTIV, x - narrow / 2, y0, x + narrow / 2, y1)
            if below and below.width > narrow:
                sheet.box(ACTIV, x - below.width / 2, y0, x + below.width / 2, y0 + ACT_EXTENSION)
            if above and above.width > narrow:
                sheet.box(ACTIV, x - above.width / 2, y1 - ACT_EXTENSION, x + above.width / 2, y1)
            count = max(1, int((narrow - 2 * CNT_ACT + CNT_SPACE) / (CNT + CNT_SPACE) + 1e-6))
            pitch = CNT + CNT_SPACE
            xs = [snap(x + (k - (count - 1) / 2) * pitch) for k in range(count)]
            for cx in xs:
                sheet.contact(cx, centre)
            self.diffusions.append((item.net, snap(centre), xs))

    def at(self, net, which=0):
        """Centre y and contact xs of the which-th diffusion on net."""
        found = [entry for entry in self.diffusions if entry[0] == net]
        return found[which][1], found[which][2]

    def gate(self, net, which=0):
        """y0, y1, x0, x1 of the which-th gate on net."""
        return [entry for entry in self.gates if entry[0] == net][which][1:]


def pad(sheet, xs, y, left=M1_END, right=M1_END):
    """Metal1 over a row of contacts, with end caps along x."""
    sheet.box(METAL1, min(xs) - HALF - left, y - HALF, max(xs) + HALF + right, y + HALF)


# ---------------------------------------------------------------------------
# Sense amplifier, precharge and equaliser
# ---------------------------------------------------------------------------
# The two halves mirror each other about the axis: the BLT side above, the
# BLB side below. Left, under the bitline track, a PMOS stripe holds XPB, XPE
# and XPT, and beyond it each half's latch PMOS and resets. Right, an NMOS
# stripe holds the tail (one finger each side) and the input pair (two
# fingers each side), and beyond it each half's latch NMOS, whose gate poly
# it shares with the latch PMOS. The cross-coupling lines swap tracks at
# the axis, so each output sees the same wiring on its way.

class Mirror:
    """Drawing in a half's own y, measured from the axis towards its array."""

    def __init__(self, sheet, axis, sign):
        self.sheet, self.axis, self.sign = sheet, axis, sign

    def y(self, value):
        return self.axis + self.sign * value

    def box(self, layer, x0, y0, x1, y1):
        self.sheet.box(layer, x0, self.y(y0), x1, self.y(y1))

    def contact(self, x, y):
        self.sheet.contact(x, self.y(y))

    def via(self, layer, x, y):
        self.sheet.via(layer, x, self.y(y))


def periphery(sheet, axis, width):
    """Precharge, equaliser and sense amplifier between the two array halves."""
    sense, column = WIDTHS["ns_sense"], WIDTHS["ns_column"]
    finger = sense["MI1"] / 2
    # Columns: PMOS stripe, reset-gate track, cross-coupling tracks, then the
    # internal-node strap, input-gate via and NMOS stripe, which keep to the
    # right edge
    x_bl = 0.46
    x_p = x_bl + 0.11
    x_sae = x_p + column["PT"] / 2 + POLY_ACT + PAD / 2
    x_cross = {-1: x_sae + 0.45, 1: x_sae + 0.45 + MN_WIDTH + MN_SPACE}
    bridge = MN_WIDTH / 2 + MN_SPACE + VIA / 2 + VIA_END
    x_n = width - POLY_SPACE / 2 - GATE_END - finger / 2
    x_tail, x_node, x_in = x_n, x_n - 0.62, x_n - finger / 2 - GATE_END - PAD / 2 + 0.10
    if x_n - 1.04 < x_cross[1] - 1e-6:
        raise ValueError(f"the sense amplifier needs a pitch of {x_cross[1] + 1.04 + width - x_n:.2f} um or more")
    via_end = VIA / 2 + VIA_END
    wide = VIA / 2 + VIA_M1

    pre = Stack(sheet, x_p, ["VDD", G("PCHB", column["PB"]), "BLB", G("PCHB", column["PE"]), "BLT",
                             G("PCHB", column["PT"]), "VDD"], 3, axis)
    nmos = Stack(sheet, x_n, ["TAIL", G("INB", finger, LENGTHS["MI2"]), "X2", G("INB", finger, LENGTHS["MI2"]),
                              "TAIL", G("SAE", sense["MT"] / 2), "VSS", G("SAE", sense["MT"] / 2), "TAIL",
                              G("INT", finger, LENGTHS["MI1"]), "X1", G("INT", finger, LENGTHS["MI1"]),
                              "TAIL"], 6, axis)

    # Precharge gates joined beside the stripe, one contact on the axis
    comb = x_p + column["PT"] / 2 + POLY_ACT
    sheet.box(GATPOLY, x_p, axis - LENGTH / 2, comb, axis + LENGTH / 2)
    sheet.box(GATPOLY, comb, pre.gate("PCHB", 0)[0], comb + LENGTH, pre.gate("PCHB", 2)[1])
    sheet.box(GATPOLY, comb, axis - PAD / 2, comb + PAD, axis + PAD / 2)
    sheet.contact(x_sae, axis)
    sheet.box(METAL1, x_sae - HALF - M1_END, axis - 0.175, x_sae + HALF + M1_END, axis + 0.175)
    sheet.via(VIA1, x_sae, axis)
    sheet.box(METAL2, x_sae - MN_WIDTH / 2, axis - 0.41 - via_end, x_sae + MN_WIDTH / 2, axis + 0.41 + via_end)

    # Tail gates joined on the left, one contact on the axis
    tail_gate = nmos.gate("SAE", 1)
    strip = tail_gate[2] - GATE_END - LENGTH
    sheet.box(GATPOLY, strip, 2 * axis - tail_gate[1], strip + LENGTH, tail_gate[1])
    sheet.box(GATPOLY, strip + LENGTH - PAD, axis - PAD / 2, strip + LENGTH, axis + PAD / 2)
    x_tail_gate = strip + LENGTH - PAD / 2
    sheet.contact(x_tail_gate, axis)
    sheet.box(METAL1, x_tail_gate - HALF - M1_END, axis - 0.175, x_tail_gate + HALF + M1_END, axis + 0.175)
    sheet.via(VIA1, x_tail_gate, axis)
    sheet.via(VIA2, x_tail_gate, axis)
    sheet.box(METAL2, x_tail_gate - 0.10, axis - 0.29, x_tail_gate + 0.15, axis + 0.29)

    # Tail node on Metal2 over the stripe, ground out to the right edge
    sheet.box(METAL2, x_tail - MN_WIDTH / 2, nmos.at("TAIL", 0)[0] - via_end, x_tail + MN_WIDTH / 2,
              nmos.at("TAIL", 3)[0] + via_end)
    for k in range(4):
        y, xs = nmos.at("TAIL", k)
        sheet.box(METAL1, min(min(xs) - HALF - M1_END, x_tail - 0.215), y - wide,
                  max(max(xs) + HALF + M1_END, x_tail + 0.215), y + wide)
        sheet.via(VIA1, x_tail, y)
    pad(sheet, [x_n], axis, right=width + 0.145 - x_n - HALF)
    sheet.box(METAL1, width - wide, axis - via_end, width + wide, axis + via_end)
    sheet.via(VIA1, width, axis)

    # Enable lines: SAE on the axis, PCHB either side of it
    sheet.box(METAL3, -via_end, axis - MN_WIDTH / 2, width + via_end, axis + MN_WIDTH / 2)
    sheet.via(VIA3, x_sae, axis)
    for sign in (1, -1):
        sheet.box(METAL3, -via_end, axis + sign * 0.41 - MN_WIDTH / 2, width + via_end, axis + sign * 0.41 + MN_WIDTH / 2)
        sheet.via(VIA2, x_sae, axis + sign * 0.41)

    reach = 0.0
    for sign, ends in ((1, ("X1", "INT", "OUTT", "OUTB", "MR3", "MP1", "MR1", "MN1", "BLT")),
                       (-1, ("X2", "INB", "OUTB", "OUTT", "MR4", "MP2", "MR2", "MN2", "BLB"))):
        half = Mirror(sheet, axis, sign)
        node, gate_in, out, out_bar = ends[:4]

        def local(value):
            return round(sign * (value - axis), 4)

        # Latch and resets, a dummy gate's room beyond the input pair. The
        # latch gate is one poly across both stripes, and the reset pad below
        # it needs 0.14 um more than the internal node's contact gives.
        row_end = local(nmos.top if sign > 0 else nmos.bottom)
        dummy = (row_end + POLY_ACT, row_end + POLY_ACT + LENGTHS["MI1"])
        end_region = CNT_ACT + CNT + CNT_GATE
        clear = 0.14
        latch_at = dummy[1] + POLY_ACT + end_region
        start = latch_at - (end_region + clear + LENGTH + CNT_GATE + CNT + CNT_GATE)
        start = max(local(pre.top if sign > 0 else pre.bottom) + ACT_SPACE, start)
        items = [D(node, above=clear), G("SAE", sense[ends[4]]), "VDD", G(out_bar, sense[ends[5]], LENGTHS[ends[5]]), out,
                 G("SAE", sense[ends[6]]), "VDD"]
        upper = Stack(sheet, x_p, items if sign > 0 else flipped(items), 0 if sign > 0 else 6,
                      half.y(start + CNT_ACT + HALF))
        latch = sorted(local(value) for value in upper.gate(out_bar)[:2])
        lower_start = latch[0] - end_region
        items = [node, G(out_bar, sense[ends[7]], LENGTHS[ends[7]]), out]
        if lower_start < dummy[1] + POLY_ACT - 1e-6:
            raise ValueError("the latch row overlaps the input pair's dummy gate")
        lower = Stack(sheet, x_n, items if sign > 0 else flipped(items), 0 if sign > 0 else 2,
                      half.y(lower_start + CNT_ACT + HALF))
        reach = max(reach, local(upper.top if sign > 0 else upper.bottom))
        half.box(GATPOLY, x_p - sense[ends[5]] / 2 - GATE_END, latch[0], x_n + sense[ends[7]] / 2 + GATE_END, latch[1])

        # Dummy gates at the row ends: beyond the input pair and the latch rows
        half.box(GATPOLY, x_n - finger / 2 - GATE_END, dummy[0], x_n + finger / 2 + GATE_END, dummy[1])
        for stack, size in ((lower, sense[ends[7]]), (upper, sense[ends[5]])):
            end = local(stack.top if sign > 0 else stack.bottom) + POLY_ACT
            half.box(GATPOLY, stack.x - size / 2 - GATE_END, end, stack.x + size / 2 + GATE_END, end + LENGTH)

        # Bitline
        y_bl = local(pre.at(ends[8])[0])
        half.box(METAL1, x_bl - wide - M1_END + VIA_M1, y_bl - 0.12, x_p + HALF + M1_END, y_bl + 0.12)
        half.via(VIA1, x_bl, y_bl)
        half.box(METAL2, x_bl - MN_WIDTH / 2, y_bl - via_end, x_bl + MN_WIDTH / 2, reach + 1.0)

        # Supplies: VDD out to the left edge
        for y in [local(pre.at("VDD", 1 if sign > 0 else 0)[0])] + [local(y) for net, y, _ in upper.diffusions if net == "VDD"]:
            half.box(METAL1, -via_end, y - wide, x_p + HALF + M1_END, y + wide)
            half.via(VIA1, 0, y)

        # Internal node: the reset stripe, both input fingers' middle and the latch NMOS
        y_p = local(upper.at(node)[0])
        y_a = local(nmos.at(node)[0])
        y_b = local(lower.at(node)[0])
        half.box(METAL1, x_p - HALF - M1_END, y_p - HALF, x_node + HALF, y_p + HALF)
        pad(sheet, nmos.at(node)[1], nmos.at(node)[0])
        half.box(METAL1, x_node - HALF, y_a - HALF, x_n + HALF, y_a + HALF)
        half.box(METAL1, x_node - HALF, y_b - HALF, max(lower.at(node)[1]) + HALF + M1_END, y_b + HALF)
        half.box(METAL1, x_node - HALF, y_a - HALF, x_node + HALF, y_b + HALF)

        # Output: latch drains and the output reset
        y_out = local(upper.at(out)[0])
        half.box(METAL1, x_p - HALF - M1_END, y_out - HALF, max(lower.at(out)[1]) + HALF + M1_END, y_out + HALF)

        # Input gate: both fingers joined on the left, tapped from the bitline on Metal3
        fingers = sorted(tuple(sorted((local(a), local(b)))) for a, b in [nmos.gate(gate_in, 0)[:2], nmos.gate(gate_in, 1)[:2]])
        left = nmos.gate(gate_in)[2] - GATE_END
        half.box(GATPOLY, left - LENGTH, fingers[0][0], left, fingers[1][1])
        x_pad = left - PAD / 2
        y_pad = fingers[0][1] - 0.25
        half.box(GATPOLY, left - PAD, y_pad - 0.15, left, fingers[0][1])
        half.contact(x_pad, y_pad)
        half.box(METAL1, x_pad - HALF - M1_END - 0.02, y_pad - via_end, x_in + wide, y_pad + via_end)
        half.via(VIA1, x_in, y_pad)
        half.box(METAL2, x_in - MN_WIDTH / 2, y_pad - via_end, x_in + MN_WIDTH / 2, y_pad - via_end + 0.72)
        half.via(VIA2, x_in, 0.82)
        half.box(METAL3, x_bl - via_end, 0.72, x_in + via_end, 0.92)
        half.via(VIA2, x_bl, 0.82)

        # Reset gates to the SAE line on Metal4
        for which, lift in ((0, -1), (1, 1)):
            gate = sorted(local(value) for value in upper.gate("SAE", which if sign > 0 else 1 - which)[:2])
            half.box(GATPOLY, x_p, gate[0], x_sae + PAD / 2, gate[1])
            y0 = gate[0] - 0.02 if lift < 0 else gate[0]
            half.box(GATPOLY, x_sae - PAD / 2, y0, x_sae + PAD / 2, y0 + PAD)
            yc = y0 + PAD / 2
            half.contact(x_sae, yc)
            yv = yc if lift < 0 else yc + 0.10
            if lift < 0:
                half.box(METAL1, x_sae - HALF - M1_END, yc - 0.175, x_sae + HALF + M1_END, yc + 0.175)
            else:
                half.box(METAL1, x_sae - HALF - M1_END, yc - HALF, x_sae + HALF + M1_END, yv + via_end + 0.025)
            half.via(VIA1, x_sae, yv)
            half.via(VIA2, x_sae, yv)
            half.via(VIA3, x_sae, yv)
            # The outer landing reaches inwards, clear of the supply rails
            span = MN_AREA / MN_WIDTH
            y0 = yv - span / 2 if lift < 0 else max(landing_top + MN_SPACE, yv + via_end - span)
            landing_top = y0 + span
            half.box(METAL2, x_sae - MN_WIDTH / 2, y0, x_sae + MN_WIDTH / 2, landing_top)
            half.box(METAL3, x_sae - MN_WIDTH / 2, y0, x_sae + MN_WIDTH / 2, landing_top)
        half.box(METAL4, x_sae - MN_WIDTH / 2, -via_end, x_sae + MN_WIDTH / 2, yv + via_end)

        # Latch gate contact on track B, output tap on track A, alike in both
        # halves. The output's own line leaves on A and reaches the other
        # half's gate on B, so the two lines cross at the axis.
        x_a, x_b = x_cross[-1], x_cross[1]
        half.box(GATPOLY, x_b - PAD / 2, latch[1] - PAD, x_b + PAD / 2, latch[1])
        y_gate = latch[1] - PAD / 2
        half.contact(x_b, y_gate)
        half.box(METAL1, x_b - 0.155, y_gate - 0.215, x_b + 0.155, y_gate + HALF)
        half.via(VIA1, x_b, y_gate - 0.07)
        tap = y_out + 0.10
        half.box(METAL1, x_a - wide, y_out - HALF, x_a + wide + M1_END - VIA_M1, tap + via_end)
        half.via(VIA1, x_a, tap)
        reach_tap, reach_gate = tap + via_end, y_gate - 0.07 + via_end

    # Crossing: OUTT turns from A to B on Metal2, and OUTB passes under it on
    # Metal1 as a Z about the same centre
    x_a, x_b = x_cross[-1], x_cross[1]
    y_turn = axis + CROSSING
    w = MN_WIDTH / 2
    sheet.box(METAL2, x_a - w, y_turn - w, x_a + w, axis + reach_tap)
    sheet.box(METAL2, x_a - w, y_turn - w, x_b + w, y_turn + w)
    sheet.box(METAL2, x_b - w, axis - reach_gate, x_b + w, y_turn + w)
    sheet.box(METAL2, x_a - w, axis - reach_tap, x_a + w, y_turn - bridge + via_end)
    sheet.box(METAL2, x_b - w, y_turn + bridge - via_end, x_b + w, axis + reach_gate)
    rail = VIA / 2 + VIA_M1
    sheet.via(VIA1, x_a, y_turn - bridge)
    sheet.via(VIA1, x_b, y_turn + bridge)
    sheet.box(METAL1, x_a - rail, y_turn - bridge - via_end, x_a + rail, y_turn + rail)
    sheet.box(METAL1, x_a - rail, y_turn - rail, x_b + rail, y_turn + rail)
    sheet.box(METAL1, x_b - rail, y_turn - rail, x_b + rail, y_turn + bridge + via_end)
    return {"pre": pre, "nmos": nmos, "reach": reach, "x_p": x_p, "x_n": x_n, "x_a": x_a, "x_b": x_b}


# ---------------------------------------------------------------------------
# Reference cell and column slice
# ---------------------------------------------------------------------------

def refcell(cell):
    """The data cell with QB strapped to VDD and the reset gate tied to VSS."""
    sheet = Sheet("ns_refcell")
    sheet.place(cell)
    nodes, tracks = cell.nodes, cell.tracks
    sheet.via(VIA1, tracks["vdd"], nodes["mid"])
    sheet.via(VIA2, tracks["vss_right"], nodes["up"])
    sheet.frame, sheet.tracks, sheet.nodes = cell.frame, tracks, nodes
    return sheet


def column(cell, reference):
    """Two halves of eight cells and a reference cell around the sense amplifier."""
    sheet = Sheet("ns_column")
    frame, tracks, nodes = cell.frame, cell.tracks, cell.nodes
    width, height = frame["width"], frame["height"]
    rows = 9
    edge = 4.60
    axis = rows * height + edge
    top = 2 * axis
    via_end = VIA / 2 + VIA_END

    # Arrays: reference cell outermost, rows mirrored in turn
    labels = []
    for r in range(rows):
        mirrored = r % 2 == 1
        origin = (r + 1) * height if mirrored else r * height
        sign = -1 if mirrored else 1
        for half, base, flip in (("B", origin, mirrored), ("T", 2 * axis - origin, not mirrored)):
            placed = reference if r == 0 else cell
            sheet.place(placed, 0, base, flip)
            word = sign if half == "B" else -sign
            if r == 0:
                labels.append(("RWL" + half, base + word * nodes["low"]))
            else:
                index = 16 - r if half == "B" else 8 - r
                labels.append((f"WL{index}", base + word * nodes["low"]))
                labels.append((f"WLR{index}", base + word * nodes["up"]))
    for text, y in labels:
        sheet.label(METAL3, text, width / 2, y)

    # Periphery between the halves
    core = periphery(sheet, axis, width)

    # Wells of the periphery meet the arrays' NWell column
    well_reach = edge - frame["edge"] - WELL_ACT
    psd_reach = edge - frame["edge"] - PSD_ACT
    sheet.box(NWELL, -0.15, axis - well_reach, 1.90, axis + well_reach)
    sheet.box(PSD, -0.15, axis - psd_reach, 1.90, axis + psd_reach)

    # Supply lines of the periphery and their rails next to each array
    for sign in (1, -1):
        half = Mirror(sheet, axis, sign)
        rail_vss, rail_vdd = edge - 0.55, edge - 0.14
        for y in (rail_vss, rail_vdd):
            half.box(METAL3, -via_end, y - MN_WIDTH / 2, width + via_end, y + MN_WIDTH / 2)
        for x in (tracks["vss_left"], tracks["vss_right"]):
            half.box(METAL2, x - MN_WIDTH / 2, rail_vss - via_end, x + MN_WIDTH / 2, edge)
            half.via(VIA2, x, rail_vss)
        half.box(METAL2, tracks["vdd"] - MN_WIDTH / 2, rail_vdd - via_end, tracks["vdd"] + MN_WIDTH / 2, edge)
        half.via(VIA2, tracks["vdd"], rail_vdd)
        half.box(METAL2, -MN_WIDTH / 2, 0, MN_WIDTH / 2, rail_vdd + via_end)
        half.via(VIA2, 0, rail_vdd)
        half.box(METAL2, width - MN_WIDTH / 2, 0, width + MN_WIDTH / 2, rail_vss + via_end)
        half.via(VIA2, width, rail_vss)

        # Bitline on to the array
        half.box(METAL2, tracks["bl"] - MN_WIDTH / 2, 1.0, tracks["bl"] + MN_WIDTH / 2, edge)

        # BLR over the periphery on Metal4
        low = edge - 0.55 - MN_WIDTH / 2 - MN_SPACE - 0.19
        half.box(METAL2, tracks["br"] - MN_WIDTH / 2, low - via_end, tracks["br"] + MN_WIDTH / 2, edge)
        half.via(VIA2, tracks["br"], low)
        half.via(VIA3, tracks["br"], low)
        half.box(METAL3, tracks["br"] - 0.19, low - 0.19, tracks["br"] + 0.19, low + 0.19)
    low = edge - 0.55 - MN_WIDTH / 2 - MN_SPACE - 0.19
    sheet.box(METAL4, tracks["br"] - MN_WIDTH / 2, axis - low - via_end, tracks["br"] + MN_WIDTH / 2, axis + low + via_end)

    # Bitline capacitors over each half: MIM on a Metal5 ground plate, the
    # top plate on TopMetal1 taken down to the bitline beyond the array's end
    cap_w, cap_l = BITLINE_CAP["w"], BITLINE_CAP["l"]
    x_cap = (width - cap_w) / 2
    plate = MIM_SPACE / 2 + cap_l + MIM_METAL
    sheet.box(METAL5, x_cap - MIM_METAL, axis - plate, x_cap + cap_w + MIM_METAL, axis + plate)
    top_width = min(2.0, width - TM1_SPACE)
    x_top = (width - top_width) / 2
    for sign in (1, -1):
        half = Mirror(sheet, axis, sign)
        near = MIM_SPACE / 2
        half.box(MIM, x_cap, near, x_cap + cap_w, near + cap_l)
        start = TM1_SPACE / 2
        y = start + TOP_VIA_TM1 + TOP_VIA / 2
        while y + TOP_VIA / 2 + MIM_VIA <= near + cap_l + 1e-6:
            half.sheet.square(VMIM, width / 2, half.y(y), TOP_VIA)
            y += TOP_VIA + 0.84
        island = edge + rows * height + ISLAND_BEYOND
        x_island = x_top + TOP_VIA_TM1 + TOP_VIA / 2
        half.box(TOPMETAL1, x_top, start, x_top + top_width, island + TOP_VIA / 2 + TOP_VIA_TM1)
        half.box(METAL5, x_island - TOP_VIA / 2 - TOP_VIA_M5, island - TOP_VIA / 2 - TOP_VIA_M5,
                 x_island + TOP_VIA / 2 + TOP_VIA_M5, island + TOP_VIA / 2 + TOP_VIA_M5)
        half.sheet.square(TOPVIA1, x_island, half.y(island), TOP_VIA)
        half.via(VIA4, x_island, island)
        half.box(METAL4, tracks["bl"] - via_end, island - MN_WIDTH / 2, x_island + via_end, island + MN_WIDTH / 2)
        half.via(VIA3, tracks["bl"], island)
        half.via(VIA2, tracks["bl"], island)
        half.box(METAL3, tracks["bl"] - MN_WIDTH / 2, island - via_end, tracks["bl"] + MN_WIDTH / 2, island - via_end + 0.72)
        half.box(METAL2, tracks["bl"] - MN_WIDTH / 2, edge + rows * height, tracks["bl"] + MN_WIDTH / 2, island + via_end)

        # Ground plate down to the VSS rail
        x_ground = 2.5
        half.via(VIA3, x_ground, edge - 0.55)
        half.via(VIA4, x_ground, edge - 0.55)
        half.box(METAL4, x_ground - 0.19, edge - 0.55 - 0.19, x_ground + 0.19, edge - 0.55 + 0.19)

    # Ports
    sheet.label(METAL2, "BLT", tracks["bl"], axis + edge + 4.5 * height)
    sheet.label(METAL2, "BLB", tracks["bl"], axis - edge - 4.5 * height)
    sheet.label(METAL2, "BLR", tracks["br"], axis + edge + 4.5 * height)
    sheet.label(METAL3, "SAE", width / 2, axis)
    sheet.label(METAL3, "PCHB", width / 2, axis + 0.41)
    sheet.label(METAL2, "OUTT", (core["x_a"] + core["x_b"]) / 2, axis + CROSSING)
    sheet.label(METAL1, "OUTB", (core["x_a"] + core["x_b"]) / 2, axis + CROSSING)
    sheet.label(METAL3, "VDD", width / 2, axis + edge - 0.14)
    sheet.label(METAL3, "VSS", width / 2, axis + edge - 0.55)
    sheet.box(BOUNDARY, 0, 0, width, top)
    return sheet


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def write(sheet, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(sheet.cell, *sheet.cell.dependencies(True))
    library.write_gds(str(folder / f"{sheet.cell.name}.gds"))


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    cell_nets = {"bl": "BL", "br": "BLR", "wl_left": "WL", "wl_right": "WLR"}
    conv_nets = {"bl": "BL", "br": "BLB", "wl_left": "WL", "wl_right": "WL"}
    cell = bitcell("ns_cell", cell_nets)
    label_bitcell(cell, cell_nets)
    conv = bitcell("ns_conv6t", conv_nets)
    label_bitcell(conv, conv_nets)
    write(cell, folder)
    write(conv, folder)
    write(column(cell, refcell(cell)), folder)


if __name__ == "__main__":
    main(sys.argv)
