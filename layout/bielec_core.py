#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# bielec_core.py: draws the bielec core in SKY130 layers
# -----------------------------------------------------------------------------
"""Usage: bielec_core.py OUT.gds, or klayout -zz -rd out=OUT.gds -r bielec_core.py"""

import sys
from collections import namedtuple

import klayout.db as db

# R1: segments in series and the body length of each, as in the schematic
R1_SEGMENTS = 25
R1_BODY = 0.51

# -----------------------------------------------------------------------------
# Layers and rules (um)
# -----------------------------------------------------------------------------

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44),
}
LABEL_PURPOSE = 5
PIN_PURPOSE = 16

# cut: (size, space, enclosure below, enclosure above)
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
STACK = ["li", "mcon", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5"]

LICON = 0.17
LICON_SPACE = 0.17

# MIM unit and array
UNIT = 31.47            # capm side, 2 pF
PLATE_MARGIN = 0.14     # m3 beyond capm
TOP_PAD = 4.0           # m4 over the top plate's via3 array
TAB_WIDTH = 2.0
TAB_LENGTH = 2.4        # from capm edge
COLUMN_GAP = 2.0
CHANNEL = 6.0           # capm to capm between rows
LINE_INSET = (1.2, 2.2) # bottom-plate line from the capm edge its tabs leave

# active 4 x 2 centre, top row first; rows 0 and 3 are the P side
PATTERN = [
    ["AP", "BP"],
    ["AN", "BN"],
    ["BN", "AN"],
    ["BP", "AP"],
]
ROWS = len(PATTERN) + 2
COLUMNS = len(PATTERN[0]) + 2
BOTTOM_NET = {"AP": "FP", "BP": "XP", "AN": "FN", "BN": "XN"}

# F tabs point down in the upper two rows and up in the lower two, X tabs the
# other way, so no channel holds an F and an X line of one side
F_DOWN = {1: True, 2: True, 3: False, 4: False}

# input pair: 20 fingers a device, ABBA by drain-sharing pairs, one dummy each end
PAIR_FINGER_W = 5.0
PAIR_L = 2.0
PAIR_FINGERS = 40
SD_GAP = 0.29

# range switches
SWITCH_W = 1.0
SWITCH_L = 0.15
SWITCH_SD = 0.45        # wider than minimum so that three m1 columns with vias fit

# R1
R1_WIDTH = 0.69
R1_HEAD = 2.08
R1_PITCH = 1.5


Unit = namedtuple("Unit", "kind down tab pad x y")


def nm(value):
    """um to nm on the 5 nm grid"""
    return int(round(value * 200)) * 5


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        left, right = sorted((nm(x0), nm(x1)))
        bottom, top = sorted((nm(y0), nm(y1)))
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def cuts(self, layer, x0, y0, x1, y1, size, space, pitch=None):
        """a centred array of square cuts inside the box"""
        pitch = pitch or size + space
        count = []
        for low, high in ((x0, x1), (y0, y1)):
            count.append(int((high - low - size) / pitch + 1e-6) + 1)
        if min(count) < 1 or x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            raise ValueError(f"no {layer} fits in ({x0}, {y0}, {x1}, {y1})")
        start_x = x0 + (x1 - x0 - (count[0] - 1) * pitch - size) / 2
        start_y = y0 + (y1 - y0 - (count[1] - 1) * pitch - size) / 2
        start_x, start_y = nm(start_x) / 1000, nm(start_y) / 1000
        for i in range(count[0]):
            for j in range(count[1]):
                x, y = start_x + i * pitch, start_y + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def via(self, name, x0, y0, x1, y1):
        """cuts of one via layer with both metals drawn on the same box"""
        size, space, below, above = CUTS[name]
        margin = max(below, above)
        at = STACK.index(name)
        self.box(STACK[at - 1], x0, y0, x1, y1)
        self.box(STACK[at + 1], x0, y0, x1, y1)
        self.cuts(name, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)

    def stack(self, bottom, top, x0, y0, x1, y1):
        """vias from metal bottom up to metal top on one box"""
        for at in range(STACK.index(bottom) + 1, STACK.index(top), 2):
            self.via(STACK[at], x0, y0, x1, y1)

    def licons(self, x0, y0, x1, y1):
        self.cuts("licon", x0, y0, x1, y1, LICON, LICON_SPACE)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(db.Text(text, nm(x), nm(y)))
        pin = self.layout.layer(number, PIN_PURPOSE)
        self.cell.shapes(pin).insert(db.Box(nm(x) - 100, nm(y) - 100, nm(x) + 100, nm(y) + 100))


# -----------------------------------------------------------------------------
# Devices and rings
# -----------------------------------------------------------------------------

def p_tap_ring(d, x0, y0, x1, y1):
    """p+ tap ring on li, centred on the box outline"""
    half = 0.185
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
        d.box("tap", bx0 - half, by0 - half, bx1 + half, by1 + half)
        d.box("psdm", bx0 - half - 0.125, by0 - half - 0.125, bx1 + half + 0.125, by1 + half + 0.125)
        d.box("li", bx0 - 0.085, by0 - 0.085, bx1 + 0.085, by1 + 0.085)
    for bx0, by0, bx1, by1 in ((x0 + 0.3, y0, x1 - 0.3, y0), (x0 + 0.3, y1, x1 - 0.3, y1),
                               (x0, y0 + 0.3, x0, y1 - 0.3), (x1, y0 + 0.3, x1, y1 - 0.3)):
        d.licons(bx0 - 0.085, by0 - 0.085, bx1 + 0.085, by1 + 0.085)


def deep_nwell(d, x0, y0, x1, y1):
    """deep n-well with its n-well ring and n+ tap ring on li"""
    d.box("dnwell", x0, y0, x1, y1)
    outer, inner = 0.4, 1.03
    d.box("nwell", x0 - outer, y0 - outer, x1 + outer, y0 + inner)
    d.box("nwell", x0 - outer, y1 - inner, x1 + outer, y1 + outer)
    d.box("nwell", x0 - outer, y0 + inner, x0 + inner, y1 - inner)
    d.box("nwell", x1 - inner, y0 + inner, x1 + outer, y1 - inner)
    # tap ring on the dnwell edge, as the kit's generator places it
    rx0, ry0, rx1, ry1 = x0 + 0.03, y0 + 0.03, x1 - 0.03, y1 - 0.03
    for bx0, by0, bx1, by1 in ((rx0, ry0, rx1, ry0), (rx0, ry1, rx1, ry1), (rx0, ry0, rx0, ry1), (rx1, ry0, rx1, ry1)):
        d.box("tap", bx0 - 0.185, by0 - 0.185, bx1 + 0.185, by1 + 0.185)
        d.box("nsdm", bx0 - 0.31, by0 - 0.31, bx1 + 0.31, by1 + 0.31)
        d.box("li", bx0 - 0.085, by0 - 0.085, bx1 + 0.085, by1 + 0.085)
    for bx0, by0, bx1, by1 in ((rx0 + 0.3, ry0, rx1 - 0.3, ry0), (rx0 + 0.3, ry1, rx1 - 0.3, ry1),
                               (rx0, ry0 + 0.3, rx0, ry1 - 0.3), (rx1, ry0 + 0.3, rx1, ry1 - 0.3)):
        d.licons(bx0 - 0.085, by0 - 0.085, bx1 + 0.085, by1 + 0.085)
    return rx0, ry0, rx1, ry1


def sd_contact(d, x0, x1, y0, y1):
    """licons, li and mcons on one source or drain strip; m1 is left to the caller"""
    centre = (x0 + x1) / 2
    d.licons(centre - 0.085, y0 + 0.06, centre + 0.085, y1 - 0.06)
    d.box("li", centre - 0.085, y0 - 0.02, centre + 0.085, y1 + 0.02)
    d.cuts("mcon", centre - 0.085, y0 + 0.06, centre + 0.085, y1 - 0.06, 0.17, 0.19)


def gate_head(d, x0, x1, y_edge, down):
    """poly contact beyond the diffusion edge at y_edge on a gate from x0 to x1"""
    sign = -1 if down else 1
    inner, outer = y_edge + sign * 0.19, y_edge + sign * 0.36
    if x1 - x0 < 0.33:
        centre = (x0 + x1) / 2
        x0, x1 = centre - 0.165, centre + 0.165
        d.box("poly", x0, y_edge + sign * 0.11, x1, y_edge + sign * 0.44)
    d.licons(x0 + 0.08, min(inner, outer), x1 - 0.08, max(inner, outer))
    d.box("npc", x0 - 0.02, min(inner, outer) - 0.1, x1 + 0.02, max(inner, outer) + 0.1)
    return x0, x1, min(inner, outer), max(inner, outer)


# -----------------------------------------------------------------------------
# Input pair
# -----------------------------------------------------------------------------

def input_pair(d, x0, y0):
    """M1P (A) and M1N (B) in one row; returns its right end, its m2 and m1 buses and its ring"""
    width, length, gap = PAIR_FINGER_W, PAIR_L, SD_GAP
    pitch = length + gap
    gates = PAIR_FINGERS + 2
    x1 = x0 + gates * length + (gates + 1) * gap
    y1 = y0 + width

    d.box("diff", x0, y0, x1, y1)
    d.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.box("lvtn", x0 + gap - 0.18, y0 - 0.18, x1 - gap + 0.18, y1 + 0.18)

    # gates
    kinds = []
    for k in range(gates):
        gx = x0 + gap + k * pitch
        d.box("poly", gx, y0 - 0.44, gx + length, y1 + 0.44)
        if k in (0, gates - 1):
            kinds.append("dummy")
        else:
            kinds.append("A" if ((k - 1) // 2) % 4 in (0, 3) else "B")

    # gate buses: A on top (INP), B at the bottom (INN)
    heads = {"A": [], "B": []}
    for k, kind in enumerate(kinds):
        gx = x0 + gap + k * pitch
        if kind == "A":
            heads["A"].append(gate_head(d, gx, gx + length, y1, down=False))
        elif kind == "B":
            heads["B"].append(gate_head(d, gx, gx + length, y0, down=True))
    buses = {}
    for kind, y_edge in (("A", y1), ("B", y0)):
        first, last = heads[kind][0], heads[kind][-1]
        lo, hi = first[2], first[3]
        d.box("li", first[0], lo, last[1], hi)
        d.box("npc", first[0] - 0.02, lo - 0.1, last[1] + 0.02, hi + 0.1)
        for hx0, hx1, _, _ in heads[kind]:
            d.cuts("mcon", hx0 + 0.06, lo, hx1 - 0.06, hi, 0.17, 0.19)
        buses[kind] = (lo - 0.03, hi + 0.03)

    # dummies: gate contacted at the bottom and tied by li to the outer strip
    for k in (0, gates - 1):
        gx = x0 + gap + k * pitch
        hx0, hx1, lo, hi = gate_head(d, gx, gx + length, y0, down=True)
        strip = x0 if k == 0 else x1 - gap
        d.box("li", min(hx0, strip + 0.06), lo, max(hx1, strip + gap - 0.06), hi)
        d.box("li", strip + 0.06, lo, strip + gap - 0.06, y0)

    # source and drain strips: VSS, D1P or D1N
    bus_rows = {"D1P": (y0 + 0.15, y0 + 1.35), "VSS": (y0 + 1.9, y0 + 3.1), "D1N": (y0 + 3.65, y0 + 4.85)}
    for j in range(gates + 1):
        sx = x0 + j * pitch
        if j % 2 == 1 or j in (0, gates):
            net = "VSS"
        else:
            net = "D1P" if ((j - 2) // 2) % 4 in (0, 3) else "D1N"
        sd_contact(d, sx, sx + gap, y0, y1)
        centre = sx + gap / 2
        d.box("m1", centre - 0.16, y0, centre + 0.16, y1)
        lo, hi = bus_rows[net]
        d.cuts("via1", centre - 0.075, lo + 0.1, centre + 0.075, hi - 0.1, 0.15, 0.17)

    # m1 gate buses
    gate_buses = {}
    for kind, (lo, hi) in buses.items():
        first, last = heads[kind][0], heads[kind][-1]
        d.box("m1", first[0] + 0.03, lo, last[1] - 0.03, hi)
        gate_buses[kind] = (lo, hi, first[0], last[1])
    ring = (x0 - 1.2, y0 - 1.3, x1 + 1.2, y1 + 1.3)
    return x1, bus_rows, gate_buses, ring


# -----------------------------------------------------------------------------
# Range switches in one isolated p-well
# -----------------------------------------------------------------------------

def switch_pair(d, x0, y0):
    """two nfets on one diffusion, X in the middle strip; returns the strip centres and gate heads"""
    sd, length, width = SWITCH_SD, SWITCH_L, SWITCH_W
    x1 = x0 + 3 * sd + 2 * length
    d.box("diff", x0, y0, x1, y0 + width)
    d.box("nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    strips, heads = [], []
    for j in range(3):
        sx = x0 + j * (sd + length)
        sd_contact(d, sx, sx + sd, y0, y0 + width)
        strips.append(sx + sd / 2)
    for j in range(2):
        gx = x0 + sd + j * (sd + length)
        d.box("poly", gx, y0 - 0.13, gx + length, y0 + width + 0.13)
        heads.append(gate_head(d, gx, gx + length, y0, down=True))
    # one npc over both heads, which sit closer than its spacing
    d.box("npc", heads[0][0] - 0.02, heads[0][2] - 0.1, heads[1][1] + 0.02, heads[0][3] + 0.1)
    for hx0, hx1, lo, hi in heads:
        d.box("li", hx0, lo, hx1, hi)
        d.cuts("mcon", hx0 + 0.06, lo, hx1 - 0.06, hi, 0.17, 0.19)
        d.box("m1", hx0 + 0.02, lo - 0.03, hx1 - 0.02, hi + 0.03)
    return strips, heads


# -----------------------------------------------------------------------------
# MIM unit
# -----------------------------------------------------------------------------

def mim_unit(d, x0, y0, down, dummy):
    """one 1 pF unit with capm from (x0, y0); returns its m3 tab and m4 pad"""
    s = UNIT
    d.box("capm", x0, y0, x0 + s, y0 + s)
    d.box("m3", x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x0 + s + PLATE_MARGIN, y0 + s + PLATE_MARGIN)
    tx0, tx1 = x0 + s / 2 - TAB_WIDTH / 2, x0 + s / 2 + TAB_WIDTH / 2
    tab = (tx0, y0 - TAB_LENGTH, tx1, y0) if down else (tx0, y0 + s, tx1, y0 + s + TAB_LENGTH)
    d.box("m3", *tab)

    # Only a central pad of m4 contacts the top plate. Magic counts m4 over capm
    # as m4 to m3 overlap, which the top plate shields in silicon.
    pad = (x0 + s / 2 - TOP_PAD / 2, y0 + s / 2 - TOP_PAD / 2, x0 + s / 2 + TOP_PAD / 2, y0 + s / 2 + TOP_PAD / 2)
    d.box("m4", *pad)
    d.cuts("via3", pad[0] + 0.065, pad[1] + 0.065, pad[2] - 0.065, pad[3] - 0.065, 0.2, 0.2)
    if dummy:
        # both plates together: m4 from the pad over the tab to a via3 array on it
        if down:
            d.box("m4", tx0, tab[1], tx1, pad[1])
            d.cuts("via3", tx0 + 0.09, tab[1] + 0.09, tx1 - 0.09, y0 - 0.5, 0.2, 0.2)
        else:
            d.box("m4", tx0, pad[3], tx1, tab[3])
            d.cuts("via3", tx0 + 0.09, y0 + s + 0.5, tx1 - 0.09, tab[3] - 0.09, 0.2, 0.2)
    return tab, pad


# -----------------------------------------------------------------------------
# R1
# -----------------------------------------------------------------------------

def r1_serpentine(d, x0, y0):
    """R1_SEGMENTS vertical res_high_po strips from (x0, y0), joined head to head on li;
    returns the m1 boxes of the first strip's bottom head and the last strip's far head"""
    w, head, body = R1_WIDTH, R1_HEAD, R1_BODY
    y1 = y0 + 2 * head + body
    x_last = x0 + (R1_SEGMENTS - 1) * R1_PITCH
    d.box("rpm", x0 - 0.2, y0 - 0.2, x_last + w + 0.2, y1 + 0.2)
    d.box("psdm", x0 - 0.2, y0 - 0.2, x_last + w + 0.2, y1 + 0.2)
    d.box("npc", x0 - 0.095, y0 - 0.095, x_last + w + 0.095, y1 + 0.095)

    # the kit's contact: one 0.19 x 2.0 licon along each head
    heads = []
    for k in range(R1_SEGMENTS):
        sx = x0 + k * R1_PITCH
        xc = sx + w / 2
        d.box("poly", sx, y0, sx + w, y1)
        d.box("polyres", sx, y0 + head, sx + w, y1 - head)
        bottom = (sx, y0, sx + w, y0 + head + 0.08)
        top = (sx, y1 - head - 0.08, sx + w, y1)
        for hx0, hy0, hx1, hy1 in (bottom, top):
            d.box("licon", xc - 0.095, hy0 + 0.08, xc + 0.095, hy0 + 2.08)
            d.box("li", hx0, hy0, hx1, hy1)
        heads.append((bottom, top))

    # series joins: top heads of strips 0-1, 2-3, ..., bottom heads of 1-2, 3-4, ...
    for k in range(R1_SEGMENTS - 1):
        end = 1 if k % 2 == 0 else 0
        a, b = heads[k][end], heads[k + 1][end]
        d.box("li", a[0], a[1] + 0.4, b[2], a[3] - 0.4)

    # terminals on m1: the first strip's bottom head, the last strip's free head
    last_end = 1 if R1_SEGMENTS % 2 == 1 else 0
    terminals = []
    for hx0, hy0, hx1, hy1 in (heads[0][0], heads[-1][last_end]):
        d.cuts("mcon", hx0 + 0.08, hy0 + 0.08, hx1 - 0.08, hy1 - 0.08, 0.17, 0.19)
        d.box("m1", hx0, hy0 + 0.05, hx1, hy1 - 0.05)
        terminals.append((hx0, hy0 + 0.05, hx1, hy1 - 0.05))
    return terminals


# -----------------------------------------------------------------------------
# Core
# -----------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("bielec_core")
    d = Drawing(layout, cell)

    # floorplan: lines at the bottom, pair and wells, R1, array on top
    margin = 16.0
    xa = margin                                   # left capm edge of column 0
    xb = xa + COLUMNS * UNIT + (COLUMNS - 1) * COLUMN_GAP   # right capm edge of the last column
    centre = (xa + xb) / 2
    width = xb + margin
    y_lines = {"VDD": (2.0, 3.0), "SELA": (3.8, 4.8), "SELB": (5.6, 6.6)}
    pair_y = 9.6
    r1_y = 18.6                                   # bottom of the R1 strips
    ya = 28.0                                     # bottom capm edge of the bottom row
    row_pitch = UNIT + CHANNEL
    col_pitch = UNIT + COLUMN_GAP
    top = ya + (ROWS - 1) * row_pitch + UNIT
    height = top + 5.0

    # trunks beside the array: F on m3, IN on m5, X on m2, outward in that order
    trunks = {"FP": ("m3", xa - 4.0, xa - 2.0), "INP": ("m5", xa - 9.2, xa - 6.0), "XP": ("m2", xa - 13.0, xa - 11.0),
              "FN": ("m3", xb + 2.0, xb + 4.0), "INN": ("m5", xb + 6.0, xb + 9.2), "XN": ("m2", xb + 11.0, xb + 13.0)}
    reach = {net: [] for net in trunks}           # y spans that each trunk must cover

    # ---- cap array ----
    units = {}
    for row in range(ROWS):
        for col in range(COLUMNS):
            ux = xa + col * col_pitch
            uy = ya + (ROWS - 1 - row) * row_pitch
            if 1 <= row <= ROWS - 2 and 1 <= col <= COLUMNS - 2:
                kind = PATTERN[row - 1][col - 1]
                down = F_DOWN[row] == (kind[0] == "A")
            else:
                kind, down = None, row != 0
            tab, pad = mim_unit(d, ux, uy, down, dummy=kind is None)
            units[row, col] = Unit(kind, down, tab, pad, ux, uy)

    # dummy plates joined around the ring, and to VSS at the top edge
    for (row, col), unit in units.items():
        if unit.kind:
            continue
        if row in (0, ROWS - 1) and col < COLUMNS - 1:
            d.box("m4", unit.pad[2], unit.pad[1] + 1.0, units[row, col + 1].pad[0], unit.pad[3] - 1.0)
        if col in (0, COLUMNS - 1) and row < ROWS - 1:
            d.box("m4", unit.tab[0], units[row + 1, col].pad[3], unit.tab[2], unit.pad[1])
    pad = units[0, 0].pad
    ring_top = height - 0.6
    d.box("m4", pad[0] + 1.0, pad[3], pad[2] - 1.0, ring_top + 0.8)
    d.stack("li", "m4", pad[0] + 1.0, ring_top - 0.8, pad[2] - 1.0, ring_top + 0.8)

    # bottom-plate lines: each tab lands on a line in the channel it points into
    lines = {}
    for row in range(1, ROWS - 1):
        for col in range(1, COLUMNS - 1):
            unit = units[row, col]
            if unit.down:
                lo, hi = unit.y - LINE_INSET[1], unit.y - LINE_INSET[0]
            else:
                lo, hi = unit.y + UNIT + LINE_INSET[0], unit.y + UNIT + LINE_INSET[1]
            lines.setdefault((BOTTOM_NET[unit.kind], lo, hi), []).append(unit.tab)
            d.via("via2", unit.tab[0], lo, unit.tab[2], hi)
    for (net, lo, hi), landed in lines.items():
        layer, tx0, tx1 = trunks[net]
        if net.endswith("P"):
            d.box("m2", tx0, lo, max(tab[2] for tab in landed), hi)
        else:
            d.box("m2", min(tab[0] for tab in landed), lo, tx1, hi)
        if layer == "m3":
            d.via("via2", tx0, lo, tx1, hi)
        reach[net].append((lo, hi))

    # top-plate bars on m5, INP rows to the left and INN rows to the right
    for row in range(1, ROWS - 1):
        net = "INP" if PATTERN[row - 1][0][1] == "P" else "INN"
        yc = units[row, 1].y + UNIT / 2
        if net == "INP":
            bx0, bx1 = trunks[net][1], units[row, COLUMNS - 2].pad[2]
        else:
            bx0, bx1 = units[row, 1].pad[0], trunks[net][2]
        d.box("m5", bx0, yc - 1.6, bx1, yc + 1.6)
        for col in range(1, COLUMNS - 1):
            pad = units[row, col].pad
            d.cuts("via4", pad[0] + 0.6, yc - 1.29, pad[2] - 0.6, yc + 1.29, 0.8, 0.8)
        reach[net].append((yc - 1.6, yc + 1.6))

    # ---- input pair ----
    pair_w = (PAIR_FINGERS + 2) * PAIR_L + (PAIR_FINGERS + 3) * SD_GAP
    px0 = centre - pair_w / 2
    px1, bus_rows, ends, pair_ring = input_pair(d, px0, pair_y)
    p_tap_ring(d, *pair_ring)
    for net, (lo, hi) in bus_rows.items():
        left = pair_ring[0] - 1.0 if net in ("VSS", "D1P") else px0
        right = pair_ring[2] + 1.0 if net in ("VSS", "D1N") else px1
        d.box("m2", left, lo, right, hi)
    lo, hi = bus_rows["VSS"]
    for x in (pair_ring[0], pair_ring[2]):
        d.box("m1", x - 0.3, lo, x + 0.3, hi)
        d.cuts("mcon", x - 0.085, lo + 0.1, x + 0.085, hi - 0.1, 0.17, 0.19)
        d.via("via1", x - 0.3, lo, x + 0.3, hi)
    d.label("m2", "D1P", pair_ring[0] - 0.6, sum(bus_rows["D1P"]) / 2)
    d.label("m2", "D1N", pair_ring[2] + 0.6, sum(bus_rows["D1N"]) / 2)
    d.label("m2", "VSS", pair_ring[0] - 0.6, sum(bus_rows["VSS"]) / 2)

    # outer ring, tied to the pair's ring
    outer = (0.6, 0.6, width - 0.6, height - 0.6)
    p_tap_ring(d, *outer)
    for x in (centre - 30.0, centre + 30.0):
        d.box("m1", x - 0.3, outer[1] - 0.3, x + 0.3, pair_ring[1] + 0.3)
        for y in (outer[1], pair_ring[1]):
            d.cuts("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085, 0.17, 0.19)

    # gate buses up to m5 and across to the IN trunks
    lo, hi, first, last = ends["A"]
    sx = pair_ring[0] - 3.5
    d.box("m1", sx, lo, first + 0.5, hi)
    d.stack("m1", "m5", sx, hi - 1.8, sx + 1.8, hi)
    d.box("m5", trunks["INP"][1], hi - 1.8, sx + 1.8, hi)
    reach["INP"].append((hi - 1.8, hi))
    lo, hi, first, last = ends["B"]
    sx = pair_ring[2] + 3.5
    d.box("m1", last - 0.5, lo, sx, hi)
    d.stack("m1", "m5", sx - 1.8, lo, sx, lo + 1.8)
    d.box("m5", sx - 1.8, lo, trunks["INN"][2], lo + 1.8)
    reach["INN"].append((lo, lo + 1.8))

    # ---- R1: a serpentine of short strips, FP at the left end, FN at the right ----
    r1_x0 = centre - ((R1_SEGMENTS - 1) * R1_PITCH + R1_WIDTH) / 2
    for head, net in zip(r1_serpentine(d, r1_x0, r1_y), ("FP", "FN")):
        _, tx0, tx1 = trunks[net]
        d.via("via1", *head)
        d.box("m2", min(tx0, head[0]), head[1], max(tx1, head[2]), head[3])
        d.via("via2", tx0, head[1], tx1, head[3])
        reach[net].append((head[1], head[3]))

    # ---- range switches, one isolated p-well a side ----
    sw_w = 3 * SWITCH_SD + 2 * SWITCH_L
    sy0 = 10.7
    for side in ("P", "N"):
        f_net, x_net, in_net = "F" + side, "X" + side, "IN" + side
        xc = (xa - 6.0) if side == "P" else (xb + 6.0)
        sx0 = xc - sw_w / 2
        tap = (sx0 - 0.785, sy0 - 1.185, sx0 + sw_w + 0.785, sy0 + SWITCH_W + 0.785)
        dx0, dy0, dx1, dy1 = tap[0] - 1.45, tap[1] - 1.45, tap[2] + 1.45, tap[3] + 1.45
        ry0 = deep_nwell(d, dx0, dy0, dx1, dy1)[1]
        p_tap_ring(d, *tap)
        strips, heads = switch_pair(d, sx0, sy0)
        in_x, x_x, f_x = (strips[0], strips[1], strips[2]) if side == "P" else (strips[2], strips[1], strips[0])

        # F strip taps the well ring on its way up
        d.cuts("mcon", f_x - 0.085, tap[3] - 0.085, f_x + 0.085, tap[3] + 0.085, 0.17, 0.19)

        # IN: up, across to a stack under the m5 trunk
        _, tx0, tx1 = trunks[in_net]
        px0, px1 = (tx0, tx0 + 1.8) if side == "P" else (tx1 - 1.8, tx1)
        d.box("m1", in_x - 0.16, sy0, in_x + 0.16, dy1 + 2.2)
        d.box("m1", min(in_x - 0.16, px0), dy1 + 1.6, max(in_x + 0.16, px1), dy1 + 2.2)
        d.stack("m1", "m5", px0, dy1 + 0.4, px1, dy1 + 2.2)
        reach[in_net].append((dy1 + 0.4, dy1 + 2.2))

        # X: up, across on m2 to its trunk
        _, tx0, tx1 = trunks[x_net]
        d.box("m1", x_x - 0.16, sy0, x_x + 0.16, dy1 + 3.4)
        d.via("via1", x_x - 0.16, dy1 + 2.8, x_x + 0.16, dy1 + 3.4)
        d.box("m2", min(tx0, x_x - 0.16), dy1 + 2.8, max(tx1, x_x + 0.16), dy1 + 3.4)
        reach[x_net].append((dy1 + 2.8, dy1 + 3.4))

        # F: up, across to a stack under the m3 trunk
        _, tx0, tx1 = trunks[f_net]
        d.box("m1", f_x - 0.16, sy0, f_x + 0.16, dy1 + 2.2)
        d.box("m1", min(f_x - 0.16, tx0), dy1 + 1.6, max(f_x + 0.16, tx1), dy1 + 2.2)
        d.stack("m1", "m3", tx0, dy1 + 1.6, tx1, dy1 + 2.2)
        reach[f_net].append((dy1 + 1.6, dy1 + 2.2))

        # gates down to SELA and SELB, the n-well ring down to VDD
        gate_nets = ["SELA", "SELB"] if side == "P" else ["SELB", "SELA"]
        for (hx0, hx1, hlo, hhi), net in zip(heads, gate_nets):
            gx = (hx0 + hx1) / 2
            lo, hi = y_lines[net]
            d.box("m1", gx - 0.16, lo, gx + 0.16, hhi + 0.03)
            d.via("via1", gx - 0.16, lo, gx + 0.16, hi)
        vx = dx0 + 0.8 if side == "P" else dx1 - 0.8
        lo, hi = y_lines["VDD"]
        d.box("m1", vx - 0.16, lo, vx + 0.16, ry0 + 0.145)
        d.cuts("mcon", vx - 0.085, ry0 - 0.085, vx + 0.085, ry0 + 0.085, 0.17, 0.19)
        d.via("via1", vx - 0.16, lo, vx + 0.16, hi)

    # trunks, long enough for everything that lands on them
    for net, (layer, tx0, tx1) in trunks.items():
        lo = min(lo for lo, _ in reach[net])
        hi = max(hi for _, hi in reach[net])
        d.box(layer, tx0, lo, tx1, hi)
        d.label(layer, net, (tx0 + tx1) / 2, (lo + hi) / 2)

    # control and supply lines across the bottom
    for net, (lo, hi) in y_lines.items():
        d.box("m2", xa - 14.0, lo, xb + 14.0, hi)
        d.label("m2", net, xa - 13.5, (lo + hi) / 2)
    return cell


def main(argv):
    out = globals().get("out") or (argv[1] if len(argv) > 1 else "build/bielec_core.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(out, options)


if __name__ == "__main__" or "out" in globals():
    main(sys.argv)
