#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# qvco.py : the qvco cell drawn with klayout.db
# -----------------------------------------------------------------------------
"""The QVCO core with its banks, drawn for sky130A.

Run as `make layout` (or `$PYTHON_EXE layout/qvco.py OUT.gds [PNG]`). The
devices are drawn here from the kit's layer rules (periphery rules of the
SKY130 design rules: licon, li, mcon, via, capm, rpm); the placements, the
channel tracks of each net and the stubs to them are written out below.

Floorplan, bottom to top (ROWS below): the tails (XTI and XTQ interdigitated,
common centroid) with the bias and power-down MIMs; the transistor row (cross
pairs, feet, well switches; bias and bank drivers in the middle; beyond the
pairs, towards the coil-side edge, the bank and varactor MIMs, so that they
hang on the tank's channel-2 track beside the pair drains, where the tank
ports are labelled at the cell's edge); the resistor and bank-switch row
(each bank switch above its MIMs, each varactor above its MIM with its gate
resistor beside it, each coupling resistor above its own well); the top row
(the coupling MIMs, above the tank's risers, and the tuning filter's MIM).
The I half is on the left, its mirror image, the Q half, on the right. Every
pin reaches its net's track in the channel beside its row by one straight
met2 stub; tracks are met3, risers between channels met4. The pins on a DC
net (DC_NETS) leave by wide bars and stubs as wide as the bars, with via
arrays; each back-gated well is tapped in two rows and two columns; a p-tap
guard ring runs round the cell. The wiring's resistance and current density
are computed by layout/wiring.py from what this script draws.
"""

import sys
from pathlib import Path

import klayout.db as db

DBU = 0.001

# GDS layers (layer, datatype)
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "bound": (235, 4),
    "m1pin": (68, 16), "m2pin": (69, 16), "m3pin": (70, 16), "m4pin": (71, 16),
    "m1lbl": (68, 5), "m2lbl": (69, 5), "m3lbl": (70, 5), "m4lbl": (71, 5),
}

# rules used below (um)
LICON = 0.17
MCON = 0.17
VIA1 = 0.15
VIA2 = 0.20
VIA3 = 0.20
GATE_LICON = 0.085      # licon to gate, above licon.11's 0.055
SD_IN = LICON + 2 * GATE_LICON
SD_END = 0.06 + LICON + GATE_LICON
STRIP = 0.26            # met1 on a source or drain: holds via1 with 0.055
ENDCAP = 0.13           # poly.8
IMPLANT = 0.125         # nsdm/psdm around diff and tap
WELL = 0.18             # nwell around pdiff and ntap


def snap(v):
    return round(v / 0.005) * 0.005


def to_dbu(v):
    return int(round(v / DBU))


class Cell:
    """A klayout cell with shapes by layer name, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}          # name -> list of (x, y, side, net-width hint)

    def box(self, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        idx = self.layout.layer(*L[layer])
        box = db.Box(*(to_dbu(snap(v)) for v in (x1, y1, x2, y2)))
        self.cell.shapes(idx).insert(box)

    def label(self, layer, x, y, text):
        idx = self.layout.layer(*L[layer])
        self.cell.shapes(idx).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))

    def pin(self, name, x, y, side):
        self.pins.setdefault(name, []).append((x, y, side))

    def bbox(self):
        b = self.cell.dbbox()
        return b.left, b.bottom, b.right, b.top


# -----------------------------------------------------------------------------
# cuts
# -----------------------------------------------------------------------------
def cut_array(c, layer, size, space, x1, y1, x2, y2):
    """Cuts of one size, centred in the box, as many as fit."""
    nx = max(1, int((x2 - x1 + space + 1e-9) // (size + space)))
    ny = max(1, int((y2 - y1 + space + 1e-9) // (size + space)))
    wx = nx * size + (nx - 1) * space
    wy = ny * size + (ny - 1) * space
    x0 = snap(x1 + (x2 - x1 - wx) / 2)
    y0 = snap(y1 + (y2 - y1 - wy) / 2)
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            c.box(layer, x, y, x + size, y + size)


def cuts_line(c, layer, size, space, x1, x2, y):
    """A row of cuts along x, centred in [x1, x2], bottom at y."""
    n = max(1, int((x2 - x1 + space + 1e-9) // (size + space)))
    w = n * size + (n - 1) * space
    x0 = snap(x1 + (x2 - x1 - w) / 2)
    return [x0 + i * (size + space) for i in range(n)], y


def via1_at(c, x, y1, y2, m1=True):
    """via1 cuts in a column at x from y1 to y2, met2 around, met1 optional."""
    cut_array(c, "via1", VIA1, 0.17, x - 0.075, y1 + 0.055, x + 0.075, y2 - 0.055)
    c.box("m2", x - 0.16, y1, x + 0.16, y2)
    if m1:
        c.box("m1", x - 0.13, y1 - 0.03, x + 0.13, y2 + 0.03)


# -----------------------------------------------------------------------------
# transistor: vertical fingers, drain bar and gate bar above, source bar and
# body tap below. Pins: D and G at the top edge, S and B at the bottom edge.
# -----------------------------------------------------------------------------
def mos(layout, name, kind, wf, l, nf, bar_s=0.32, bar_d=0.32, tap=True, wide=(), taps=1,
        over=None, strip=STRIP, edge_strip=None):
    """wide: the pins ("D", "S") whose stubs leave the whole bar; taps: 2
    draws a second body tap above the gate bar, joined to the first by a
    met1 strap beside the device, so that a well is tapped on both sides.
    over: the pins whose strips get met2 over them (default: the wide ones);
    strip: the met1 strips' width; edge_strip: the two end strips' (next to
    the tap columns), if narrower."""
    c = Cell(layout, name)
    inner = strip
    over = wide if over is None else over
    pch = kind.startswith("p")
    pitch = l + SD_IN
    centres = [0.06 + LICON / 2]
    for k in range(1, nf + 1):
        centres.append(SD_END + (k - 1) * pitch + l + GATE_LICON + LICON / 2)
    X = centres[-1] + LICON / 2 + 0.06
    gates = [SD_END + i * pitch for i in range(nf)]
    c.box("diff", 0, 0, X, wf)
    c.box("psdm" if pch else "nsdm", -IMPLANT, -IMPLANT, X + IMPLANT, wf + IMPLANT)
    # source/drain columns
    n = max(1, int((wf - 0.12 + 0.17 + 1e-9) // 0.34))
    yl = snap((wf - (n * 0.17 + (n - 1) * 0.17)) / 2)
    y_d1 = wf + 0.25
    y_d2 = y_d1 + bar_d
    y_s2 = -0.25
    y_s1 = y_s2 - bar_s
    for k, x in enumerate(centres):
        strip = inner if edge_strip is None or 0 < k < len(centres) - 1 else edge_strip
        for j in range(n):
            y = yl + j * 0.34
            c.box("licon", x - 0.085, y, x + 0.085, y + 0.17)
        ly1, ly2 = yl - 0.08, yl + (n - 1) * 0.34 + 0.17 + 0.08
        c.box("li", x - 0.085, ly1, x + 0.085, ly2)
        nm = max(1, int((ly2 - ly1 + 0.19 + 1e-9) // 0.36))
        ym = snap(ly1 + (ly2 - ly1 - (nm * 0.17 + (nm - 1) * 0.19)) / 2)
        for j in range(nm):
            c.box("mcon", x - 0.085, ym + j * 0.36, x + 0.085, ym + j * 0.36 + 0.17)
        if k % 2:       # drain: up to the drain bar
            c.box("m1", x - strip / 2, min(ly1, ym - 0.06), x + strip / 2, y_d2)
            via1_at(c, x, y_d1, y_d2)
            if "D" in over:     # met2 over the strip, via1 along it
                lo = max(min(ly1, ym - 0.06), 0.05)
                c.box("m2", x - 0.13, lo, x + 0.13, y_d1)
                cut_array(c, "via1", VIA1, 0.17, x - 0.075, lo + 0.085, x + 0.075, y_d1 - 0.12)
        else:           # source: down to the source bar
            top_s = max(ly2, ym + (nm - 1) * 0.36 + 0.23)
            c.box("m1", x - strip / 2, y_s1, x + strip / 2, top_s)
            via1_at(c, x, y_s1, y_s2)
            if "S" in over:
                hi = min(top_s, wf - 0.05)
                c.box("m2", x - 0.13, y_s2, x + 0.13, hi)
                cut_array(c, "via1", VIA1, 0.17, x - 0.075, y_s2 + 0.12, x + 0.075, hi - 0.085)
    dx = [x for k, x in enumerate(centres) if k % 2]
    sx = [x for k, x in enumerate(centres) if not k % 2]
    c.box("m2", dx[0] - 0.16, y_d1, dx[-1] + 0.16, y_d2)
    c.box("m2", sx[0] - 0.16, y_s1, sx[-1] + 0.16, y_s2)
    # gates and the gate bar
    y_g = y_d2 + 0.25
    for g in gates:
        c.box("poly", g, -ENDCAP, g + l, y_g)
    gx1, gx2 = gates[0], gates[-1] + l
    if gx2 - gx1 < 0.33:
        m = (gx1 + gx2) / 2
        gx1, gx2 = m - 0.165, m + 0.165
    c.box("poly", gx1, y_g, gx2, y_g + 0.33)
    xs, _ = cuts_line(c, "licon", 0.17, 0.17, gx1 + 0.05, gx2 - 0.05, 0)
    for x in xs:
        c.box("licon", x, y_g + 0.08, x + 0.17, y_g + 0.25)
    c.box("npc", xs[0] - 0.1, y_g - 0.02, xs[-1] + 0.27, y_g + 0.35)
    c.box("li", xs[0] - 0.08, y_g + 0.08, xs[-1] + 0.25, y_g + 0.25)
    ms, _ = cuts_line(c, "mcon", 0.17, 0.19, xs[0] - 0.08, xs[-1] + 0.25, 0)
    for x in ms:
        c.box("mcon", x, y_g + 0.08, x + 0.17, y_g + 0.25)
    gm1 = (ms[0] - 0.06, y_g + 0.035, ms[-1] + 0.23, y_g + 0.295)
    if gm1[2] - gm1[0] < 0.6:
        m = (gm1[0] + gm1[2]) / 2
        gm1 = (m - 0.3, gm1[1], m + 0.3, gm1[3])
    c.box("m1", *gm1)
    c.gate_bar = gm1
    # threshold implant
    if kind.endswith("lvt"):
        c.box("lvtn", gates[0] - 0.18, -0.18, gates[-1] + l + 0.18, wf + 0.18)
    # body tap
    y_t2 = y_s1 - 0.3
    y_t1 = y_t2 - 0.41
    if tap:
        c.box("tap", 0, y_t1, X, y_t2)
        c.box("nsdm" if pch else "psdm", -IMPLANT, y_t1 - IMPLANT, X + IMPLANT, y_t2 + IMPLANT)
        xs, _ = cuts_line(c, "licon", 0.17, 0.17, 0.12, X - 0.12, 0)
        for x in xs:
            c.box("licon", x, y_t1 + 0.12, x + 0.17, y_t1 + 0.29)
        c.box("li", xs[0] - 0.08, y_t1 + 0.12, xs[-1] + 0.25, y_t1 + 0.29)
        ms, _ = cuts_line(c, "mcon", 0.17, 0.19, xs[0] - 0.08, xs[-1] + 0.25, 0)
        for x in ms:
            c.box("mcon", x, y_t1 + 0.12, x + 0.17, y_t1 + 0.29)
        c.box("m1", ms[0] - 0.06, y_t1 + 0.075, ms[-1] + 0.23, y_t1 + 0.335)
        c.tap_bar = (ms[0] - 0.06, y_t1 + 0.075, ms[-1] + 0.23, y_t1 + 0.335)
    well_top = wf + WELL
    c.y_top = y_g + 0.33
    # the well's extent does not depend on its taps being drawn, so that a
    # device without them (the layout fault) keeps its place
    u1 = y_g + 0.33 + 0.3
    u2 = u1 + 0.41
    if taps == 2:
        well_top = u2 + WELL
    if tap and taps == 2:
        # the second tap above the gate bar, and the strap on the right
        c.box("tap", 0, u1, X, u2)
        c.box("nsdm" if pch else "psdm", -IMPLANT, u1 - IMPLANT, X + IMPLANT, u2 + IMPLANT)
        xs, _ = cuts_line(c, "licon", 0.17, 0.17, 0.12, X - 0.12, 0)
        for x in xs:
            c.box("licon", x, u1 + 0.12, x + 0.17, u1 + 0.29)
        c.box("li", xs[0] - 0.08, u1 + 0.12, xs[-1] + 0.25, u1 + 0.29)
        ms, _ = cuts_line(c, "mcon", 0.17, 0.19, xs[0] - 0.08, xs[-1] + 0.25, 0)
        for x in ms:
            c.box("mcon", x, u1 + 0.12, x + 0.17, u1 + 0.29)
        c.box("m1", ms[0] - 0.06, u1 + 0.075, X + 0.65, u1 + 0.335)
        c.box("m1", X + 0.17, y_t1 + 0.075, X + 0.65, u1 + 0.335)
        c.box("m1", ms[0] - 0.06, y_t1 + 0.075, X + 0.65, y_t1 + 0.335)
        # tap columns beside the diffusion, on the left under the tap bar's
        # met1, on the right under the strap
        s1, s2 = y_t1 + 0.41 + 0.3, wf
        for a in (-0.68, X + 0.27):
            c.box("tap", a, s1, a + 0.41, s2)
            # the implant runs down to the lower tap row's, up to the diffusion's
            left = a < 0
            c.box("nsdm" if pch else "psdm", a - IMPLANT if left else X + IMPLANT,
                  y_t1 - IMPLANT, -IMPLANT if left else a + 0.41 + IMPLANT, s2 + IMPLANT)
            cut_array(c, "licon", LICON, 0.17, a + 0.12, s1 + 0.12, a + 0.29, s2 - 0.12)
            c.box("li", a + 0.04, s1 + 0.04, a + 0.37, s2 - 0.04)
            cut_array(c, "mcon", MCON, 0.19, a + 0.12, s1 + 0.1, a + 0.29, s2 - 0.1)
        c.box("m1", -0.68, y_t1 + 0.075, -0.27, s2)
        c.tap_rows = (y_t1, u1)
        c.tap_cols = (s1, s2)
        c.y_top = u2
    if pch:
        side = 0.68 if taps == 2 else 0.0
        c.box("nwell", -WELL - side, (y_t1 if tap or taps == 2 else 0) - WELL, X + WELL + side,
              well_top)
    # pins: stubs leave the bars at these points; a wide pin's stub is as
    # wide as its bar, so that its via2 array at the track spans the bar
    span = {"D": (dx[0] - 0.16, dx[-1] + 0.16), "S": (sx[0] - 0.16, sx[-1] + 0.16)}
    width = {k: (b - a if k in wide else 0.32) for k, (a, b) in span.items()}
    c.pins = {"D": [((dx[0] + dx[-1]) / 2, y_d2, "up", width["D"])],
              "S": [((sx[0] + sx[-1]) / 2, y_s1, "down", width["S"])]}
    c.geometry = {"X": X, "wf": wf, "nf": nf, "n_d": len(dx), "n_s": len(sx), "bar_d": bar_d,
                  "bar_s": bar_s, "y_d2": y_d2, "y_s1": y_s1, "y_t1": y_t1, "y_g": y_g,
                  "taps": taps if tap else 0, "strip": inner, "over": tuple(over)}
    c.s_bar = (y_s1, y_s2)
    c.xs = {"D": (dx[0] - 0.16, dx[-1] + 0.16), "S": (sx[0] - 0.16, sx[-1] + 0.16)}
    return c


def pin_via1(c, x, y1, y2):
    """A met1-to-met2 landing at x on a horizontal met1 bar from y1 to y2."""
    cut_array(c, "via1", VIA1, 0.17, x - 0.075, y1 + 0.055, x + 0.075, y2 - 0.055)
    c.box("m2", x - 0.16, y1, x + 0.16, y2)
    c.box("m1", x - 0.16, y1, x + 0.16, y2)


def mos_pins(c, s_up=False, b_up=False):
    """Gate pin left of the device on the gate bar; body pin left on the tap
    bar (b_up: up, on the upper tap bar at the right-hand strap, of a device
    tapped on both sides); the source pin up at the left end strip when s_up."""
    x1, y1, x2, y2 = c.gate_bar
    g = -0.6            # met2.3b: 0.28 um from a wide source bar
    c.box("m1", g - 0.16, y1, x2, y2)
    pin_via1(c, g, y1, y2)
    c.pins["G"] = [(g, y2, "up", 0.32)]
    if b_up and hasattr(c, "tap_rows"):
        u1 = c.tap_rows[1]
        # via1 on the strap, and a 0.8 um stub beside it (the back-gate drive)
        # (0.3 um from a wide drain stub that ends at the strip beside it)
        x = c.geometry["X"] + 0.47
        pin_via1(c, x, u1 + 0.075, u1 + 0.335)
        c.box("m2", x - 0.16, u1 + 0.075, x + 0.64, u1 + 0.335)
        c.pins["B"] = [(x + 0.24, u1 + 0.335, "up", 0.8)]
    elif hasattr(c, "tap_bar"):
        x1, y1, x2, y2 = c.tap_bar
        c.box("m1", g - 0.16, y1, x2, y2)
        pin_via1(c, g, y1, y2)
        c.pins["B"] = [(g, y1, "down", 0.32)]
    if s_up:
        x = c.xs["S"][0] + 0.16
        c.pins["S"] = [(x, c.y_top, "up", 0.32)]
        c.box("m2", x - 0.16, c.s_bar[1], x + 0.16, c.y_top)
    return c


# -----------------------------------------------------------------------------
# MIM (cap_mim_m3_1): capm on met3, via3 to the met4 top plate. Pins at the
# bottom edge: T (top plate, the netlist's first terminal) and B (met3).
# -----------------------------------------------------------------------------
def mim(layout, name, w, l):
    c = Cell(layout, name)
    w, l = snap(w), snap(l)
    c.box("capm", 0, 0, w, l)
    c.box("m3", -0.2, -0.2, w + 0.2, l + 0.2)
    cut_array(c, "via3", VIA3, 0.20, 0.3, 0.3, w - 0.3, l - 0.3)
    c.box("m4", 0.2, 0.2, w - 0.2, l - 0.2)
    # bottom plate tab, left
    tb = min(1.0, w / 3)
    c.box("m3", 0.1, -0.9, 0.1 + tb, -0.2)
    cut_array(c, "via2", VIA2, 0.2, 0.1 + 0.065, -0.9 + 0.065, 0.1 + tb - 0.065, -0.2 - 0.065)
    c.box("m2", 0.1, -0.9, 0.1 + tb, -0.2)
    # top plate strip down to a met3 island, right
    x2 = w - 0.2
    x1 = x2 - max(0.6, min(1.0, w / 3))
    # the island 1.5 um tall: three rows of via2 and via3, for the tank's
    # series resistance (layout/wiring.py)
    y0 = -3.7
    c.box("m4", x1, y0, x2, 0.6)
    c.box("m3", x1, y0, x2, -2.2)
    cut_array(c, "via3", VIA3, 0.2, x1 + 0.065, y0 + 0.065, x2 - 0.065, -2.2 - 0.065)
    cut_array(c, "via2", VIA2, 0.2, x1 + 0.065, y0 + 0.065, x2 - 0.065, -2.2 - 0.065)
    c.box("m2", x1, y0, x2, -2.2)
    c.pins = {"B": [(0.1 + tb / 2, -0.9, "down", tb)], "T": [((x1 + x2) / 2, y0, "down", x2 - x1)]}
    c.tab = (x2 - x1, -2.2 - y0)
    return c


# -----------------------------------------------------------------------------
# res_high_po: body along x, heads at both ends. Pins A (left) and B (right)
# on the heads' met1, leaving up or down.
# -----------------------------------------------------------------------------
def res(layout, name, w, l):
    c = Cell(layout, name)
    c.head_m1 = res_body(c, w, l)
    c.l = snap(l)
    return c


def res_body(c, w, l):
    """The resistor's layers, body along x; returns the heads' met1 y range."""
    w, l = snap(w), snap(l)
    c.box("poly", -2.08, 0, l + 2.08, w)
    c.box("polyres", 0, 0, l, w)
    g = 0.46            # rpm.1a's 1.27 um at w = 0.35; overlaps its neighbours in a stack
    c.box("rpm", -2.28, -g, l + 2.28, w + g)
    c.box("psdm", -2.19, -0.11, l + 2.19, w + 0.11)
    c.box("npc", -2.175, -0.095, l + 2.175, w + 0.095)
    n = max(1, int((w - 0.16 + 0.52 + 1e-9) // 0.71))
    y0 = snap((w - (n * 0.19 + (n - 1) * 0.52)) / 2)
    for hx in (-2.0, l):
        for j in range(n):
            c.box("licon", hx, y0 + j * 0.71, hx + 2.0, y0 + j * 0.71 + 0.19)
        c.box("li", hx - 0.08, 0, hx + 2.08, w)
        nm = max(1, int((w + 0.19 + 1e-9) // 0.36))
        ym = snap((w - (nm * 0.17 + (nm - 1) * 0.19)) / 2)
        for j in range(nm):
            for i in range(6):
                x = hx + 0.01 + i * 0.36
                c.box("mcon", x, ym + j * 0.36, x + 0.17, ym + j * 0.36 + 0.17)
        my1 = min(ym - 0.06, w / 2 - 0.145)
        my2 = max(ym + (nm - 1) * 0.36 + 0.23, w / 2 + 0.145)
        c.box("m1", hx + 0.01 - 0.06, my1, hx + 0.01 + 5 * 0.36 + 0.23, my2)
    return (my1, my2)


class Transposed:
    """Draws into a cell with x and y exchanged."""

    def __init__(self, cell):
        self.c = cell

    def box(self, layer, x1, y1, x2, y2):
        self.c.box(layer, y1, x1, y2, x2)


def res_v(layout, name, w, l):
    """res_high_po with its body along y: A's head below, B's above; pins
    leave the heads' outer ends (A down, B up)."""
    c = Cell(layout, name)
    t = Transposed(c)
    res_body(t, w, l)
    w, l = snap(w), snap(l)
    for end, y1, y2, side in (("A", -2.05, -1.65, "down"), ("B", l + 1.65, l + 2.05, "up")):
        cut_array(c, "via1", VIA1, 0.17, w / 2 - 0.075, y1 + 0.085, w / 2 + 0.075, y2 - 0.085)
        c.box("m2", w / 2 - 0.16, y1, w / 2 + 0.16, y2)
        c.pins[end] = [(w / 2, y1 if side == "down" else y2, side, 0.32)]
    return c


def res_pin(c, end, side, wide=0.32):
    """Via1 on a head: end 'A' (left) or 'B' (right); stub leaves up or down,
    wide um wide, with via1 across it."""
    my1, my2 = c.head_m1
    hx = -1.0 if end == "A" else c.l + 1.0
    px = hx
    h = min(my2 - my1, 1.5)     # up to four via1 cuts on a wide head
    if my2 - my1 < 0.5:
        y1, y2 = my1, my2
    else:
        y1, y2 = (my2 - h, my2) if side == "up" else (my1, my1 + h)
    a = max(0.075, wide / 2 - 0.085)
    cut_array(c, "via1", VIA1, 0.17, px - a, y1 + 0.055, px + a, y2 - 0.055)
    c.box("m2", px - wide / 2, y1, px + wide / 2, y2)
    c.pins[end] = [(px, y2 if side == "up" else y1, side, wide)]
    return c


# -----------------------------------------------------------------------------
# the two tails, interdigitated: ROWS rows of pairs of fingers sharing a drain,
# ABBA along a row and BAAB in the next (common centroid). Sources on a met2
# bar below each row, the drains on two met2 bars above it, one gate bar;
# met3 spines gather them at the sides, the same on both: topi or topq, VDD
# and pbias.
# -----------------------------------------------------------------------------
def tails(layout, name, wf, l, pairs_per_row, rows):
    c = Cell(layout, name)
    pitch = l + SD_IN
    nfr = 2 * pairs_per_row
    centres = [0.06 + LICON / 2] + [SD_END + (k - 1) * pitch + l + GATE_LICON + LICON / 2
                                    for k in range(1, nfr + 1)]
    X = centres[-1] + LICON / 2 + 0.06
    gates = [SD_END + i * pitch for i in range(nfr)]
    bar = 1.2           # a row's 0.6 mA of topi, topq or VDD reaches a spine on each bar
    n = max(1, int((wf - 0.12 + 0.17 + 1e-9) // 0.34))
    yl = snap((wf - (n * 0.17 + (n - 1) * 0.17)) / 2)
    # row frame (relative to the row's diff bottom)
    t1, t2 = -2.3, -1.89          # tap
    s1, s2 = -0.25 - bar, -0.25   # source bar
    a1, a2 = wf + 0.25, wf + 0.25 + bar               # topi bar
    b1, b2 = a2 + 0.3, a2 + 0.3 + bar                  # topq bar
    g1 = b2 + 0.3                                      # gate bar poly bottom
    row_h = g1 + 0.33 + 0.3 - t1
    # met3 spines, 3 um wide where they carry a tail's 3 mA
    sp = {"topi": (-4.4, -1.4), "VDD": (-8.0, -5.0), "pbias": (-10.6, -8.6),
          "topq": (X + 1.4, X + 4.4), "VDD_r": (X + 5.0, X + 8.0), "pbias_r": (X + 8.6, X + 10.6)}
    top = (rows - 1) * row_h + g1 + 0.33
    for r in range(rows):
        y0 = r * row_h
        c.box("diff", 0, y0, X, y0 + wf)
        c.box("psdm", -IMPLANT, y0 - IMPLANT, X + IMPLANT, y0 + wf + IMPLANT)
        c.box("tap", 0, y0 + t1, X, y0 + t2)
        c.box("nsdm", -IMPLANT, y0 + t1 - IMPLANT, X + IMPLANT, y0 + t2 + IMPLANT)
        xs, _ = cuts_line(c, "licon", 0.17, 0.17, 0.12, X - 0.12, 0)
        for x in xs:
            c.box("licon", x, y0 + t1 + 0.12, x + 0.17, y0 + t1 + 0.29)
        c.box("li", xs[0] - 0.08, y0 + t1 + 0.12, xs[-1] + 0.25, y0 + t1 + 0.29)
        ms, _ = cuts_line(c, "mcon", 0.17, 0.19, xs[0] - 0.08, xs[-1] + 0.25, 0)
        for x in ms:
            c.box("mcon", x, y0 + t1 + 0.12, x + 0.17, y0 + t1 + 0.29)
        c.box("m1", ms[0] - 0.06, y0 + t1 + 0.075, ms[-1] + 0.23, y0 + t1 + 0.335)
        # the tap bar to the VDD spine on met2
        c.box("m1", sp["VDD"][0], y0 + t1 + 0.075, sp["VDD_r"][1], y0 + t1 + 0.335)
        for v in ("VDD", "VDD_r"):
            via1_at(c, sp[v][0] + 1.0, y0 + t1 + 0.045, y0 + t1 + 0.365, m1=False)
            cut_array(c, "via2", VIA2, 0.2, sp[v][0] + 0.2, y0 + t1 + 0.045, sp[v][1] - 0.2,
                      y0 + t1 + 0.365)
            c.box("m2", sp[v][0], y0 + t1 + 0.0, sp[v][1], y0 + t1 + 0.41)
        # fingers
        order = "ABBA" if r % 2 == 0 else "BAAB"
        # the drain bars swap places from row to row, so that each tail's
        # drain sees the same neighbours
        ya, yb = ((a1, a2), (b1, b2)) if r % 2 == 0 else ((b1, b2), (a1, a2))
        kinds = [order[p % 4] for p in range(pairs_per_row)]
        for k, x in enumerate(centres):
            for j in range(n):
                y = y0 + yl + j * 0.34
                c.box("licon", x - 0.085, y, x + 0.085, y + 0.17)
            ly1, ly2 = y0 + yl - 0.08, y0 + yl + (n - 1) * 0.34 + 0.25
            c.box("li", x - 0.085, ly1, x + 0.085, ly2)
            nm = max(1, int((ly2 - ly1 + 0.19 + 1e-9) // 0.36))
            ym = snap(ly1 + (ly2 - ly1 - (nm * 0.17 + (nm - 1) * 0.19)) / 2)
            for j in range(nm):
                c.box("mcon", x - 0.085, ym + j * 0.36, x + 0.085, ym + j * 0.36 + 0.17)
            if k % 2:
                hi = ya[1] if kinds[k // 2] == "A" else yb[1]
                lo = ya[0] if kinds[k // 2] == "A" else yb[0]
                c.box("m1", x - STRIP / 2, ym - 0.06, x + STRIP / 2, y0 + hi)
                via1_at(c, x, y0 + lo, y0 + hi)
            else:
                c.box("m1", x - STRIP / 2, y0 + s1, x + STRIP / 2, ym + (nm - 1) * 0.36 + 0.23)
                via1_at(c, x, y0 + s1, y0 + s2)
        c.box("m2", sp["VDD"][0], y0 + s1, sp["VDD_r"][1], y0 + s2)
        ax = [x for k, x in enumerate(centres) if k % 2 and kinds[k // 2] == "A"]
        bx = [x for k, x in enumerate(centres) if k % 2 and kinds[k // 2] == "B"]
        c.box("m2", sp["topi"][0], y0 + ya[0], ax[-1] + 0.16, y0 + ya[1])
        c.box("m2", bx[0] - 0.16, y0 + yb[0], sp["topq"][1], y0 + yb[1])
        for g in gates:
            c.box("poly", g, y0 - ENDCAP, g + l, y0 + g1)
        c.box("poly", gates[0], y0 + g1, gates[-1] + l, y0 + g1 + 0.33)
        xs, _ = cuts_line(c, "licon", 0.17, 0.17, gates[0] + 0.05, gates[-1] + l - 0.05, 0)
        for x in xs:
            c.box("licon", x, y0 + g1 + 0.08, x + 0.17, y0 + g1 + 0.25)
        c.box("npc", xs[0] - 0.1, y0 + g1 - 0.02, xs[-1] + 0.27, y0 + g1 + 0.35)
        c.box("li", xs[0] - 0.08, y0 + g1 + 0.08, xs[-1] + 0.25, y0 + g1 + 0.25)
        ms, _ = cuts_line(c, "mcon", 0.17, 0.19, xs[0] - 0.08, xs[-1] + 0.25, 0)
        for x in ms:
            c.box("mcon", x, y0 + g1 + 0.08, x + 0.17, y0 + g1 + 0.25)
        c.box("m1", sp["pbias"][1] + 0.6, y0 + g1 + 0.035, sp["pbias_r"][0] - 0.6,
              y0 + g1 + 0.295)
        for x1, x2, xv in ((sp["pbias"][0], sp["pbias"][1] + 1.2, sp["pbias"][1] + 1.0),
                           (sp["pbias_r"][0] - 1.2, sp["pbias_r"][1], sp["pbias_r"][0] - 1.0)):
            via1_at(c, xv, y0 + g1 + 0.005, y0 + g1 + 0.325, m1=False)
            c.box("m2", x1, y0 + g1 - 0.04, x2, y0 + g1 + 0.37)
        for v in ("pbias", "pbias_r"):
            cut_array(c, "via2", VIA2, 0.2, sp[v][0] + 0.2, y0 + g1, sp[v][1] - 0.2, y0 + g1 + 0.33)
        # spines' vias
        for net, (p1, p2) in (("VDD", (s1, s2)), ("VDD_r", (s1, s2)), ("topi", ya),
                              ("topq", yb)):
            x1, x2 = sp[net]
            cut_array(c, "via2", VIA2, 0.2, x1 + 0.2, y0 + p1 + 0.065, x2 - 0.2, y0 + p2 - 0.065)
    c.box("nwell", -WELL - 0.5, t1 - WELL, X + WELL + 0.5, top + 0.5)
    ytop = top + 1.5
    c.pins = {}
    for spine, (x1, x2) in sp.items():
        c.box("m3", x1, t1, x2, ytop)
        cut_array(c, "via2", VIA2, 0.2, x1 + 0.2, ytop - 0.9, x2 - 0.2, ytop - 0.1)
        c.box("m2", x1, ytop - 1.0, x2, ytop)
        c.pins.setdefault(spine.replace("_r", ""), []).append(((x1 + x2) / 2, ytop, "up", x2 - x1))
    return c


# -----------------------------------------------------------------------------
# the schematic: device sizes and nets come from spice/qvco.sp, the LVS
# reference, so that the drawing and the reference cannot drift apart
# -----------------------------------------------------------------------------
ROOT = Path(__file__).resolve().parents[1]
KINDS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__nfet_01v8_lvt": "nlvt",
         "sky130_fd_pr__pfet_01v8": "p", "sky130_fd_pr__pfet_01v8_lvt": "plvt",
         "sky130_fd_pr__cap_mim_m3_1": "mim", "sky130_fd_pr__res_high_po": "res",
         "sky130_fd_pr__res_high_po_0p35": "res"}
PINS = {"mim": ("T", "B"), "res": ("A", "B", "SUB")}


def schematic(path=ROOT / "spice" / "qvco.sp"):
    """Devices of the qvco subcircuit: name -> (kind, nets by pin, params)."""
    devices, inside = {}, False
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.lower().startswith(".subckt qvco"):
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if not inside or not line.startswith("X"):
            continue
        words = line.split()
        model = next(w for w in words if w in KINDS)
        at = words.index(model)
        kind = KINDS[model]
        nets = words[1:at]
        names = PINS.get(kind, ("D", "G", "S", "B"))
        params = dict(w.split("=") for w in words[at + 1:])
        params = {k: float(v) for k, v in params.items()}
        if model.endswith("_0p35"):
            params["w"] = 0.35
        devices[words[0]] = (kind, dict(zip(names, nets)), params)
    if not devices:
        raise SystemExit("qvco.py: no devices read from " + str(path))
    return devices


# I half to Q half: nets and device names
Q_OF = {"IP": "QP", "IN": "QN", "QP": "IN", "QN": "IP"}
for a in ("kip", "kin", "wip", "win", "topi", "footi", "wui", "wbi", "wfi", "wfli", "vti",
          "vgip", "vgin"):
    Q_OF[a] = a.replace("i", "q", 1) if not a.startswith("vgi") else "vgq" + a[3:]
for k in range(5):
    Q_OF[f"i{k}a"], Q_OF[f"i{k}b"] = f"q{k}a", f"q{k}b"
Q_OF["topi"], Q_OF["footi"] = "topq", "footq"
Q_OF["kip"], Q_OF["kin"], Q_OF["wip"], Q_OF["win"] = "kqp", "kqn", "wqp", "wqn"
Q_OF["wui"], Q_OF["wbi"], Q_OF["wfi"], Q_OF["wfli"], Q_OF["vti"] = "wuq", "wbq", "wfq", "wflq", "vtq"


# the coupling network's nets cross between the halves: the map takes the Q
# half's back to the I half's (QP to IN, QN to IP above)
Q_OF.update({"kqp": "kin", "kqn": "kip", "wqp": "win", "wqn": "wip"})


def q_net(net):
    return Q_OF.get(net, net)


def q_dev(name, sch):
    """The Q half's twin of an I-half device: the one whose nets are the map's."""
    kind, nets, params = sch[name]
    want = {pin: q_net(net) for pin, net in nets.items()}
    twins = [n for n, (k, ns, ps) in sch.items() if k == kind and ns == want and ps == params]
    if len(twins) != 1:
        raise SystemExit(f"qvco.py: {name} has {len(twins)} twins in the Q half")
    return twins[0]


# -----------------------------------------------------------------------------
# floorplan: rows from the bottom, channels between them. Each row has its
# shared devices in the middle (left to right) and the I half's devices from
# the middle outwards; the Q half is the I half mirrored about x = 0.
# Options: flip (upside down: D and G down, S and B up), mx (mirrored left to
# right: a tank's P and N devices side by side as mirror images), s_up (source pin up
# at the left end), pins (resistor heads: A and B, "up" or "down"), stack
# (drawn above the one before it, offset in x so that the stubs pass; a
# stack of resistors runs from the longest to the shortest, so that the
# heads' pins stay in order).
# -----------------------------------------------------------------------------
ROWS = [
    ("T", "up", ["XCK", "TAILS", "XCB", "XCDL/mx", "XRBD:AuBu"],
     ["XCTI"]),
    ("A", None, ["XB4P", "XB4N", "XB3P", "XB3N", "XB2P", "XB2N", "XPDP", "XPDN", "XSHP",
                 "XSHN", "XBD", "XBM", "XPD", "XB1P", "XB1N", "XB0P", "XB0N"],
     ["XFTI/flip", "XNIP", "XNIN/mx", "XPIP/b_up", "XPIN/b_up/mx", "SPACE:4", "XSWIP/s_up", "XSWIN/s_up/mx", "XFLI",
      "XFUI", "XWPI", "SPACE:1.4", "XCFIA/flip", "XCFIB/flip/mx",
      "XI4CA/flip", "XI4CB/flip/mx", "XI3CA/flip", "XI3CB/flip/mx", "XI2CA/flip",
      "XI2CB/flip/mx", "XI1CA/flip", "XI1CB/flip/mx", "XI0CA/flip", "XI0CB/flip/mx",
      "XVCIP/flip", "XVCIN/flip/mx"]),
    ("B", None, ["XRDL:AdBd"],
     ["SPACE:5", "XRTI:AuBu", "XFRIU:AdBd+", "XFRID:AdBd+",
      "XWRIP:AdBd", "XWRIN:AdBd+", "XWBIU:AdBd+", "XWBID:AdBd+",
      "SPACE:61.3", "XKRIP:AuBd", "SPACE:1.15", "XKRIN:AuBd/mx",
      "SPACE:15.63", "XI4S/s_up/flip", "XI4RA:v", "XI4RB:v", "SPACE:10.3",
      "XI3S/s_up/flip", "XI3RA:v", "XI3RB:v", "SPACE:7.4",
      "XI2S/s_up/flip", "XI2RA:v", "XI2RB:v", "SPACE:4.7",
      "XI1S/s_up/flip", "XI1RA:v", "XI1RB:v", "SPACE:2.3",
      "XI0S/s_up/flip", "XI0RA:v", "XI0RB:v",
      "SPACE:2.7", "XVIP/s_up/flip", "XVRIP:AdBd", "SPACE:3.1", "XVIN/s_up/flip/mx",
      "XVRIN:AdBd"]),
    ("C", "down", [],
     ["SPACE:58", "XKCQN/mx", "SPACE:0", "XKCQP/mx", "SPACE:12", "XCTVI"]),
]
TOP_ALIGNED = {"A"}
GAP = 1.6           # between devices in a row
MIDDLE_GAP = 3.0    # between the middle and each half
WELL_GAP = 2.0      # around a device in its own n-well

# channel tracks, bottom to top; an I-half net implies its Q twin on the
# same track to the right of the axis. In each channel: first the nets whose
# pins come only from the row below, then those with pins from both rows,
# last those only from the row above, so that stubs from the two rows cross
# only on nets of the middle group. "-" leaves a wider space, "=" draws a VSS
# shield: the four coupling nets that cross the axis each run between two.
CHANNELS = {
    1: ["pbias", "pdd",
        "VDD", "pdb", "topi", "VSS", "ibs",
        "footi"],
    2: ["IP", "-", "-", "-", "IN", "-", "i4a", "i4b", "i3a", "i3b", "i2a", "i2b",
        "i1a", "i1b", "i0a", "i0b", "vgip", "vgin", "-", "wip", "-", "win", "-", "pbias", "pdb", "IBIAS", "shn", "B4", "B3", "B2", "B1", "B0",
        "pdd", "PD", "b4n", "b3n", "b2n", "b1n", "b0n", "VSS", "wui", "wfi", "wfli", "wbi",
        "topi", "vti"],
    3: ["b4n", "b3n", "b2n", "b1n", "b0n", "VTUNE",
        "vti", "-",
        "VSS", "=", "kip", "=", "kqp", "=", "kqn",
        "=", "kin", "=", "-", "IP", "-", "-", "-", "IN"],
}
# track widths (um) of the nets that carry DC, for their current at 125 C
# (layout/wiring.py gives the table): 6 mA of VDD and VSS, 3 mA of a tail or
# a foot, 1.5 mA of a pair drain
WIDE = {"VSS": 4.0, "VDD": 4.0, "IP": 1.2, "IN": 1.2, "QP": 1.2, "QN": 1.2, "topi": 3.0,
        "topq": 3.0, "footi": 3.0, "footq": 3.0, "pbias": 0.8,
        # the back-gate drive: two via2 cuts a landing, 1.2 um risers
        "wip": 0.8, "win": 0.8, "wqp": 0.8, "wqn": 0.8}
# a net's track width in one channel alone, (channel, net) -> um: none now
# (the tank's 1.2 um tracks in channel 3 reach only the coupling MIMs)
WIDE_CH = {}
SHARED = {"VSS", "VDD", "pbias", "pdb", "pdd", "IBIAS", "PD", "shn", "VTUNE", "kip", "kin", "kqp",
          "kqn"} | {f"B{k}" for k in range(5)} | {f"b{k}n" for k in range(5)}
PORTS = ["VDD", "VSS", "IP", "IN", "QP", "QN", "VTUNE", "B4", "B3", "B2", "B1", "B0", "IBIAS",
         "PD"]


# the back-gated wells, each reached from its coupling resistor in channel 2
BACK_GATE = {"wip", "win", "wqp", "wqn"}

# nets that carry the cores' DC current
DC_NETS = {"IP", "IN", "QP", "QN", "topi", "topq", "footi", "footq", "VSS", "VDD"}


class Placed:
    """A device cell placed in the top cell."""

    def __init__(self, name, cell, x, y, mirror, flip):
        self.name, self.cell = name, cell
        self.trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0) if not flip else \
            db.DTrans(db.DTrans.R180 if mirror else db.DTrans.M0)
        b = self.trans * cell.cell.dbbox()
        dx = round((x - b.left) / 0.01) * 0.01
        dy = round((y - b.bottom) / 0.01) * 0.01
        self.trans = db.DTrans(dx, dy) * self.trans
        self.mirror, self.flip = mirror, flip

    def box(self):
        return self.trans * self.cell.cell.dbbox()

    def pins(self):
        out = {}
        for pin, entries in self.cell.pins.items():
            for (x, y, side, w) in entries:
                p = self.trans * db.DPoint(x, y)
                if self.flip:
                    side = "up" if side == "down" else "down"
                out.setdefault(pin, []).append((p.x, p.y, side, w))
        return out


def draw_device(ly, sch, name, opts, cache):
    if name in cache:
        return cache[name]
    kind, nets, p = sch[name]
    if kind == "mim":
        c = mim(ly, name, p["w"], p["l"])
    elif kind == "res" and opts.get("pins") == "v":
        c = res_v(ly, name, p["w"], p["l"])
    elif kind == "res":
        c = res(ly, name, p["w"], p["l"])
        sides = opts.get("pins", "AdBd")
        res_pin(c, "A", "up" if sides[1] == "u" else "down")
        # the coupling resistor's well end: a 1.5 um stub, the back-gate
        # drive's way down to its well's track (layout/wiring.py)
        res_pin(c, "B", "up" if sides[3] == "u" else "down",
                wide=1.5 if nets["B"] in BACK_GATE else 0.32)
    else:
        nf = int(p.get("nf", 1))
        # DC paths drawn for their current: wide bars with via arrays, and
        # stubs as wide as the bars
        wide = tuple(pin for pin in ("D", "S") if nets[pin] in DC_NETS and p["w"] >= 20)
        # (1.3 um on a back-gated pair: four via1 on each strip, which has no met2
        # over it)
        bars = {f"bar_{pin.lower()}": 1.3 if kind == "plvt" else 1.0 for pin in wide}
        # the back-gated pairs' strips: met1 alone, since met2 over them put
        # 11 fF more on each tank node; 0.45 um inside (0.27 mA a strip of 11
        # fingers at 1.5 mA), 0.34 at the ends beside the tap columns (met1.2)
        pair = kind == "plvt"
        c = mos(ly, name, kind, snap(p["w"] / nf), p["l"], nf, wide=wide,
                taps=2 if pair else 1, over=() if pair else None,
                strip=0.45 if pair else STRIP, edge_strip=0.34 if pair else None, **bars)
        mos_pins(c, s_up=opts.get("s_up", False), b_up=opts.get("b_up", False))
    cache[name] = c
    return c


def parse_item(item):
    """'XNAME', then ':PINS' (resistor heads, e.g. AuBd, or v for a vertical
    body), then '/flag' (flip, s_up) any number of times, then '+' (stack)."""
    opts = {}
    if item.endswith("+"):
        opts["stack"] = True
        item = item[:-1]
    item, *flags = item.split("/")
    for flag in flags:
        opts[flag] = True
    if ":" in item:
        item, opts["pins"] = item.split(":")
    return item, opts


# risers on met4 between the channels' tracks of one net, at these x (um);
# an I-half net's riser is mirrored for its Q twin
RISERS = {"IP": [-104.0], "IN": [-147.7],
          "VSS": [-143.0, -20.0, 20.0, 143.0], "B4": [-4.0], "B3": [-2.0], "B2": [0.0],
          "B1": [2.0], "B0": [4.0], "pbias": [8.0], "pdb": [-8.0], "pdd": [11.0],
          "topi": [-129.0],
          "b4n": [-70.0, 70.0], "b3n": [-69.0, 69.0], "b2n": [-68.0, 68.0],
          "b1n": [-67.0, 67.0], "b0n": [-66.0, 66.0],
          "vti": [-239.0]}
TRACK_SPACE = 0.5
RISER_WIDE = {"VSS": 3.0, "VDD": 3.0,     # a half's 3 mA on met4
              "IP": 1.2, "IN": 1.2}       # the tank's way to its coupling MIM
EQUAL = ("kip", "kin", "kqp", "kqn")
CHANNEL_MARGIN = 1.2


def build(out_gds):
    ly = db.Layout()
    ly.dbu = DBU
    sch = schematic()
    top = Cell(ly, "qvco")
    cache = {}
    placed = []            # (row index, Placed, nets by pin)
    y = 0.0
    row_tops = []
    row_bottoms = []
    channel_y = {}
    shields = []
    for r, (row, orient, middle, half) in enumerate(ROWS):
        if r > 0:
            # the channel below this row
            ch = r
            y += CHANNEL_MARGIN
            tracks = {}
            for net in CHANNELS[ch]:
                if net == "-":          # a wider space between two tracks
                    y += 1.5
                    continue
                if net == "=":          # a VSS shield, tied to the VSS risers
                    shields.append((y, y + 0.5))
                    y += 0.5 + TRACK_SPACE
                    continue
                w = WIDE_CH.get((ch, net), WIDE.get(net, 0.5))
                tracks[net] = (y, y + w)
                y += w + TRACK_SPACE
            y += CHANNEL_MARGIN - TRACK_SPACE
            channel_y[ch] = tracks
        y0 = y
        row_bottoms.append(y0)
        flip_row = orient == "up"
        # a row in TOP_ALIGNED has its devices' tops in line, so that the
        # pins that leave upwards (the tank's, in the transistor row) are short
        tall = 0.0
        if row in TOP_ALIGNED:
            for item in middle + half:
                name, opts = parse_item(item)
                if name not in ("SPACE", "TAILS"):
                    tall = max(tall, draw_device(ly, sch, name, opts, cache).cell.dbbox().height())

        def at(c):
            return y0 + (tall - c.cell.dbbox().height() if tall else 0.0)
        items = []
        # middle: left to right, centred
        mids = []
        for item in middle:
            name, opts = parse_item(item)
            if name == "TAILS":
                kind, nets, p = sch["XTI"]
                nf = int(p["nf"])
                if "TAILS" not in cache:
                    cache["TAILS"] = tails(ly, "tails", snap(p["w"] / nf), p["l"], 32, nf // 32)
                mids.append(("TAILS", cache["TAILS"], opts))
            else:
                mids.append((name, draw_device(ly, sch, name, opts, cache), opts))
        width = sum(c.cell.dbbox().width() for _, c, _ in mids) + GAP * max(0, len(mids) - 1)
        x = -width / 2
        for name, c, opts in mids:
            flip = (flip_row and name != "TAILS" and sch[name][0] == "mim") or opts.get("flip", False)
            pl = Placed(name, c, x, at(c), opts.get("mx", False), flip)
            placed.append((r, pl, name))
            x = pl.box().right + GAP
        edge = width / 2 + MIDDLE_GAP if mids else MIDDLE_GAP
        # I half, from the middle outwards; Q half mirrored
        cursor = -edge
        base = None
        left_of_stack = None
        for item in half:
            name, opts = parse_item(item)
            if name == "SPACE":         # SPACE:n, n um more before the next item
                if left_of_stack is None:
                    cursor -= float(opts["pins"])
                else:
                    left_of_stack -= float(opts["pins"])
                continue
            c = draw_device(ly, sch, name, opts, cache)
            flip = (flip_row and sch[name][0] == "mim") or opts.get("flip", False)
            w = c.cell.dbbox().width()
            if opts.get("stack"):
                kind = sch[name][0]
                dx, gap = (1.5, 1.3) if kind == "mim" else (0.5, -0.32)
                b = base.box()
                pl = Placed(name, c, b.left - dx if kind == "mim" else b.left - dx, b.top + gap,
                            False, flip)
                left_of_stack = min(left_of_stack, pl.box().left)
            else:
                if left_of_stack is not None:
                    cursor = left_of_stack - GAP
                pl = Placed(name, c, cursor - w, at(c), opts.get("mx", False), flip)
                left_of_stack = pl.box().left
            base = pl
            placed.append((r, pl, name))
            b = pl.box()
            twin = q_dev(name, sch)
            q = Placed(twin, c, -b.right, b.bottom, not opts.get("mx", False), flip)
            placed.append((r, q, twin))
        y = max(pl.box().top for rr, pl, _ in placed if rr == r)
        row_tops.append(y)
    # instances
    for r, pl, name in placed:
        top.cell.insert(db.DCellInstArray(pl.cell.cell.cell_index(), pl.trans))
    # stubs
    spans = {}
    stubs = []
    landings = {}
    def track_of(ch, net):
        tracks = channel_y[ch]
        if net in tracks:
            return net, tracks[net]
        for a in tracks:
            if q_net(a) == net and a not in SHARED:
                return a, tracks[a]
        raise SystemExit(f"qvco.py: net {net} has no track in channel {ch}")
    for r, pl, name in placed:
        if name == "TAILS":
            nets = {n: n for n in pl.cell.pins}
        else:
            nets = sch[name][1]
        for pin, entries in pl.pins().items():
            net = nets[pin]
            for (x, yp, side, w) in entries:
                ch = r + 1 if side == "up" else r
                key, (t1, t2) = track_of(ch, net)
                y1, y2 = (yp, t2) if side == "up" else (t1, yp)
                top.box("m2", x - w / 2, y1, x + w / 2, y2)
                stubs.append((x - w / 2, y1, x + w / 2, y2, net, name + "." + pin, ch))
                landings.setdefault((t1, t2), []).append((x - w / 2, x + w / 2))
                spans.setdefault((ch, net), []).append((x - w / 2, x + w / 2))
    # via2 where stubs meet their tracks, one array for stubs that overlap
    for (t1, t2), xs in landings.items():
        xs.sort()
        merged = [list(xs[0])]
        for a, b in xs[1:]:
            if a <= merged[-1][1] + 0.3:
                merged[-1][1] = max(merged[-1][1], b)
            else:
                merged.append([a, b])
        for a, b in merged:
            cut_array(top, "via2", VIA2, 0.2, a + 0.05, t1 + 0.065, b - 0.05, t2 - 0.065)
            if b - a > 0:
                top.box("m2", a, t1, b, t2)
    clash = stub_clashes(stubs)
    for a, b in clash:
        print(f"qvco.py: stubs too close: {a[5]} ({a[4]}) at x {a[0]:.2f} and "
              f"{b[5]} ({b[4]}) at x {b[0]:.2f}")
    if clash:
        raise SystemExit("qvco.py: move a device or reorder a channel's tracks")
    # risers
    for net, xs in RISERS.items():
        for nn, sign in ((net, 1), (q_net(net), -1)):
            if sign < 0 and (net in SHARED or nn == net):
                continue
            chans = sorted(ch for (ch, n) in spans if n == nn)
            if len(chans) < 2:      # a net left in one channel (as in the layout fault)
                print(f"qvco.py: no riser for {nn}, which is in channels {chans} alone")
                continue
            w = RISER_WIDE.get(net, 1.2 if net in WIDE else 0.6)   # the I net's, mirrored
            for xr in xs:
                xr = sign * xr
                lo = track_of(chans[0], nn)[1]
                hi = track_of(chans[-1], nn)[1]
                if nn == "VSS" and shields:
                    hi = (hi[0], max(hi[1], max(b for a, b in shields)))
                top.box("m4", xr - w / 2, lo[0], xr + w / 2, hi[1])
                for ch in chans:
                    t1, t2 = track_of(ch, nn)[1]
                    top.box("m3", xr - w / 2, t1, xr + w / 2, t2)
                    cut_array(top, "via3", VIA3, 0.2, xr - w / 2 + 0.09, t1 + 0.065,
                              xr + w / 2 - 0.09, t2 - 0.065)
                    spans[(ch, nn)].append((xr - w / 2, xr + w / 2))
    # shields: from the outermost VSS riser to the other
    reach = max(abs(x) for x in RISERS["VSS"]) + 0.6
    for t1, t2 in shields:
        top.box("m3", -reach, t1, reach, t2)
        for xr in RISERS["VSS"]:
            cut_array(top, "via3", VIA3, 0.2, xr - 0.6 + 0.09, t1 + 0.065, xr + 0.6 - 0.09,
                      t2 - 0.065)
    # tracks; the coupling nets that cross the axis run over one span, so that
    # the four have equal lengths
    equal = max(max(abs(a), abs(b)) for (ch, net), xs in spans.items() if net in EQUAL
                for a, b in xs) + 0.3
    extent = {}
    for (ch, net), xs in sorted(spans.items()):
        key, (t1, t2) = track_of(ch, net)
        x1 = min(a for a, b in xs) - 0.3
        x2 = max(b for a, b in xs) + 0.3
        if net in EQUAL:
            x1, x2 = -equal, equal
        top.box("m3", x1, t1, x2, t2)
        extent[(ch, net)] = (x1, x2, t1, t2)
    labelled = ports(top, extent)
    for (ch, net), xs in sorted(spans.items()):
        chans = [c for (c, n) in spans if n == net]
        if len(chans) > 1 and net not in RISERS and q_net(net) not in RISERS and \
                not any(q_net(k) == net for k in RISERS):
            print(f"qvco.py: {net} is in channels {sorted(chans)} with no riser")
    missing = [p for p in PORTS if p not in labelled]
    if missing:
        raise SystemExit(f"qvco.py: ports with no track: {missing}")
    guard_ring(top, extent)
    b = top.cell.dbbox()
    top.box("bound", b.left, b.bottom, b.right, b.top)
    ly.write(str(out_gds))
    # read by layout/wiring.py
    build.extent, build.stubs, build.channel_y, build.placed = extent, stubs, channel_y, placed
    return ly, top, placed


# the tank ports of the I half, labelled at the coil-side (left) end of their
# tracks in channel 2, where the pair drains and the bank and varactor MIMs
# land; the Q half's at the mirror image.
# The shared ports, VDD and VSS among them, are labelled on the axis.
TANK_PORTS = ("IP", "IN")
PORT_CHANNEL = 2


def ports(top, extent):
    labelled = set()
    # both tank tracks run out to the outer end of the farther one, the
    # coil-side edge of the cell, where both ports are labelled
    edge = min(extent[(PORT_CHANNEL, net)][0] for net in TANK_PORTS)
    for net in TANK_PORTS:
        for nn, sign in ((net, 1), (q_net(net), -1)):
            x1, x2, t1, t2 = extent[(PORT_CHANNEL, nn)]
            if sign > 0 and x1 > edge:
                top.box("m3", edge, t1, x1, t2)
                extent[(PORT_CHANNEL, nn)] = (edge, x2, t1, t2)
            elif sign < 0 and x2 < -edge:
                top.box("m3", x2, t1, -edge, t2)
                extent[(PORT_CHANNEL, nn)] = (x1, -edge, t1, t2)
    for net in TANK_PORTS:
        x1, x2, t1, t2 = extent[(PORT_CHANNEL, net)]
        twin = extent[(PORT_CHANNEL, q_net(net))]
        if abs(twin[1] + x1) > 0.01 or (twin[2], twin[3]) != (t1, t2):
            raise SystemExit(f"qvco.py: the track of {q_net(net)} is not the mirror of {net}'s")
        for name, a in ((net, x1), (q_net(net), -x1 - 0.6)):
            top.box("m3pin", a, t1, a + 0.6, t2)
            top.label("m3lbl", a + 0.3, (t1 + t2) / 2, name)
            labelled.add(name)
    for net in PORTS:
        if net in labelled:
            continue
        found = sorted((ch, x1, x2, t1, t2) for (ch, n), (x1, x2, t1, t2) in extent.items()
                       if n == net and x1 < -0.3 and x2 > 0.3)
        if found:
            ch, x1, x2, t1, t2 = found[0]
            x = 0.0
        elif net in ("VDD", "VSS"):
            raise SystemExit(f"qvco.py: {net} has no track across the axis")
        else:   # a control port: the left end of its lowest track
            ch, x1, x2, t1, t2 = min((ch, x1, x2, t1, t2) for (ch, n), (x1, x2, t1, t2)
                                     in extent.items() if n == net)
            x = x1 + 0.3
        top.box("m3pin", x - 0.3, t1, x + 0.3, t2)
        top.label("m3lbl", x, (t1 + t2) / 2, net)
        labelled.add(net)
    return labelled


# -----------------------------------------------------------------------------
# substrate guard ring round the core: p-tap, li and met1, RING wide, its
# inner edge RING_GAP outside everything else; each VSS track runs out to it
# on met3 and lands on it through via2 and via1 arrays
# -----------------------------------------------------------------------------
RING = 1.0
RING_GAP = 2.0


def guard_ring(top, extent):
    b = top.cell.dbbox()
    x1, y1 = b.left - RING_GAP - RING, b.bottom - RING_GAP - RING
    x2, y2 = b.right + RING_GAP + RING, b.top + RING_GAP + RING
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1 + RING, x1 + RING, y2 - RING), (x2 - RING, y1 + RING, x2, y2 - RING)]
    for k, (a, c, d, e) in enumerate(sides):
        top.box("tap", a, c, d, e)
        top.box("psdm", a - IMPLANT, c - IMPLANT, d + IMPLANT, e + IMPLANT)
        top.box("li", a, c, d, e)
        top.box("m1", a, c, d, e)
        # cuts kept 0.3 um clear of the corners' squares
        if k < 2:
            ca, cd, cc, ce = a + 0.3, d - 0.3, c, e
        else:
            ca, cd, cc, ce = a, d, c + 0.3, e - 0.3
        cut_array(top, "licon", LICON, 0.17, ca + 0.12, cc + 0.12, cd - 0.12, ce - 0.12)
        cut_array(top, "mcon", MCON, 0.19, ca + 0.06, cc + 0.06, cd - 0.06, ce - 0.06)
    for (ch, net), (a, c, t1, t2) in extent.items():
        if net != "VSS":
            continue
        for xr, xe in ((x1, a), (x2 - RING, c)):
            top.box("m3", min(xr, xe), t1, max(xr + RING, xe), t2)
            top.box("m2", xr, t1, xr + RING, t2)
            cut_array(top, "via2", VIA2, 0.2, xr + 0.1, t1 + 0.1, xr + RING - 0.1, t2 - 0.1)
            cut_array(top, "via1", VIA1, 0.17, xr + 0.1, t1 + 0.1, xr + RING - 0.1, t2 - 0.1)
    return (x1, y1, x2, y2)


def stub_clashes(stubs, space=0.14, wide_space=0.28):
    """Pairs of stubs of different nets closer than met2's spacing (met2.3b:
    wide_space beside metal over 3 um wide)."""
    out = []
    order = sorted(stubs)
    for i, a in enumerate(order):
        for b in order[i + 1:]:
            if b[0] >= a[2] + wide_space:
                break
            gap = wide_space if max(a[2] - a[0], b[2] - b[0]) > 3.0 else space
            if a[4] != b[4] and b[0] < a[2] + gap and b[1] < a[3] + gap and a[1] < b[3] + gap:
                out.append((a, b))
    return out


PICTURE = [("nwell", 0x9090ff), ("diff", 0x20a020), ("poly", 0xd02020), ("m1", 0x2040ff),
           ("m2", 0xe040e0), ("m3", 0x20c0c0), ("m4", 0xd0a000), ("capm", 0x805000)]


def picture(gds, png, width=1200):
    """A PNG of the layout's main layers, drawn by KLayout from the GDS."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for name, colour in PICTURE:
        props = lay.LayerProperties()
        props.source = f"{L[name][0]}/{L[name][1]}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    b = view.active_cellview().cell.dbbox()
    view.save_image(str(png), width, int(width * b.height() / b.width()))


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "layout" / "qvco.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    ly, top, placed = build(out)
    b = top.cell.dbbox()
    print(f"qvco.py: wrote {out}: {b.width():.1f} x {b.height():.1f} um, "
          f"{len(placed)} instances")
    if len(argv) > 2:
        picture(out, argv[2])
        print(f"qvco.py: wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
