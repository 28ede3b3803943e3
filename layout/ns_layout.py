# ---------------------------------------------------------------------------
# layout/ns_layout.py  bit cells and split column slice in gdstk
# ---------------------------------------------------------------------------
"""Draws ns_cell, ns_conv6t and ns_column into build/gds.

Run as ``python3 layout/ns_layout.py [FOLDER]``. Every coordinate is in um.
"""

import sys
from pathlib import Path

import gdstk

# ---------------------------------------------------------------------------
# Device widths (um), the schematics' sizes
# ---------------------------------------------------------------------------

WIDTHS = {
    "ns_cell":   {"N1": 0.48, "NA": 0.42, "P1": 0.15, "P2": 0.20, "N2": 0.15, "NR": 0.37},
    "ns_conv6t": {"PD": 0.45, "PG": 0.30, "PU": 0.15},
}
LENGTH = 0.13

# ---------------------------------------------------------------------------
# Layers (sg13g2.lyp)
# ---------------------------------------------------------------------------

ACTIV, GATPOLY, NWELL, PSD, CONT = (1, 0), (5, 0), (31, 0), (14, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPMETAL1 = (36, 0), (129, 0), (126, 0)
BOUNDARY = (189, 0)
TEXT = {METAL1: 25, METAL2: 25, METAL3: 25, METAL4: 25, TOPMETAL1: 25}

# ---------------------------------------------------------------------------
# Rules (SG13G2 layout rules, logic values)
# ---------------------------------------------------------------------------

GRID = 0.005
CNT = 0.16           # Cnt.a
CNT_SPACE = 0.18     # Cnt.b
CNT_ACT = 0.07       # Cnt.c
CNT_POLY = 0.07      # Cnt.d
PCNT_ACT = 0.14      # Cnt.e
CNT_GATE = 0.11      # Cnt.f
ACT_SPACE = 0.21     # Act.b
GATE_END = 0.18      # Gat.c
POLY_SPACE = 0.18    # Gat.b
POLY_ACT = 0.07      # Gat.d
WELL_ACT = 0.31      # NW.c, NW.d
WELL_TIE = 0.24      # NW.e, NW.f
PSD_GATE = 0.30      # pSD.i, pSD.j
PSD_ACT = 0.18       # pSD.c, pSD.d
PSD_TIE = 0.03       # pSD.c1, pSD.d1
CNT_PSD = 0.09       # Cnt.g1, Cnt.g2
PSD_AREA = 0.25      # pSD.k
ACT_AREA = 0.122     # Act.d
M1_END = 0.05        # M1.c1
M1_SPACE = 0.18      # M1.b
VIA = 0.19           # V1.a, Vn.a
VIA_M1 = 0.01        # V1.c
VIA_MN = 0.005       # M2.c, Vn.c
VIA_END = 0.05       # V1.c1, M2.c1
MN_WIDTH = 0.20      # Mn.a
MN_SPACE = 0.21      # Mn.b
MN_AREA = 0.144      # M2.d

PAD = CNT + 2 * CNT_POLY
REGION = CNT + 2 * CNT_ACT
HALF = CNT / 2


def snap(value):
    return round(round(value / GRID) * GRID, 4)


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
    tie = (REGION / 2, 0.25)
    tie_psd = (tie[0] + PSD_TIE, 0.35)
    below = frame["mid_span"][0]
    width = max(right + max(region(roles["AR"]), mid_right) + clear,
                right + roles["DR"] + GATE_END + POLY_SPACE / 2,
                right + region(roles["DR"]) + ACT_SPACE + tie[0],
                right + roles["DR"] + GATE_END + POLY_ACT + tie[0],
                right + mid_right + (ACT_SPACE ** 2 - (below - tie[1]) ** 2) ** 0.5 + tie[0],
                right + roles["DR"] + PSD_GATE + tie_psd[0],
                right + region(roles["DR"]) + PSD_ACT + tie_psd[0],
                right + mid_right + (PSD_ACT ** 2 - (below - tie_psd[1]) ** 2) ** 0.5 + tie_psd[0])
    frame.update(left=snap(left), mid_left=mid_left, q_pad=snap(q_pad), up_left=snap(up_left),
                 up_right=snap(up_right), qb_pad=snap(qb_pad), right=snap(right), mid_right=mid_right,
                 tie=tie, tie_psd=tie_psd, width=round(-(-round(width, 4) // 0.01) * 0.01, 2))
    return frame


def landing(sheet, x0, x1, y, half=HALF + M1_END):
    """Metal1 across x0..x1 at y, tall enough for the minimum area (M1.d)."""
    half = max(half, 0.09 / (2 * (x1 - x0)))
    sheet.box(METAL1, x0, y - half, x1, y + half)


def via_stack(sheet, x, y, top):
    """Via1 (and Via2) at x, y with their metal landings, up to Metal2 or Metal3."""
    sheet.via(VIA1, x, y)
    if top == METAL3:
        sheet.via(VIA2, x, y)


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

    sheet.box((189, 4), 0, 0, width, height)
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


if __name__ == "__main__":
    main(sys.argv)
