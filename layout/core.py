#!/usr/bin/env python3
"""core: the layout of the VCO core (spice/core.spice) in IHP SG13G2.

    python3 layout/core.py build/gds/core.gds

Runs with a Python that has gdstk (the project's build/venv). The kit's PCells
(nmos, pmos, rppd, rhigh, cmim) come from KLayout's Python: this same file is
run once by `klayout -zz -r` (KLAYOUT_PATH is set to the kit's klayout folder,
technology sg13g2, library SG13_dev) to write each device variant as a plain
cell; gdstk then places them and draws the rest. The output is deterministic
(fixed GDS timestamps, no KLayout context cells).

Floorplan (x = 0 is the axis of the tank's mirror symmetry; TP left, TN right):
  top edge   TopMetal2 tank ports TP (left) and TN (right)
  prow       PMOS pair XP1/XP2, ABBA common centroid with dummies, VDD rail
             and n-tap along the top edge
  nrow       NMOS pair XN1/XN2, ABBA with dummies, TAIL rail below, gate
             lines GN2/GN1 above; XC2 and XRG2 (the TP side) on the left, XC1
             and XRG1 on the right, each bottom plate (Metal5) on its gate line
  trow       the mirror row, every finger 5 um: the tail XMT (6 units), the
             replica XMR and the diode XMD (2 units each), T R T D T B T D T R T
             with dummies, the VBN leg XMB in the middle; VSS rail; a VSS line
             between the TAIL and IREF buses
  mrow       pre-charge switch XSR and its dummy XSD, the local inverters and
             pull-downs; XRB and XCB
  bottom     the filter: XCF (8 pF cap_cmim) and XRF (rhigh, 3 stripes) beside it;
             MIM top plates reach their nets through TopMetal1 tabs (XCF, XCB)
             or TopMetal2 (XC1, XC2, under the ports)
Dummies have gate, source and drain on one net (VDD, TAIL, VSS): signoff's LVS
drops them. VDD comes down the axis in Metal4.
All coordinates are integers in nm.
"""

import json
import os
import subprocess
import sys
import tempfile


# ----------------------------------------------------------------------------
# Part 1: run inside KLayout. Writes each PCell variant as a plain cell.
# ----------------------------------------------------------------------------

def make_pcells(spec_path, out_path):
    import pya
    specs = json.load(open(spec_path))
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    keep = []
    for name in sorted(specs):
        pcell, params = specs[name]
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        if proxy is None:
            raise SystemExit(f"PCell {pcell} is not in SG13_dev")
        cell = layout.create_cell(name)
        cell.copy_tree(proxy)
        keep.append(cell.cell_index())
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.write_context_info = False
    options.clear_cells()
    for index in keep:
        options.add_this_cell(index)
    layout.write(out_path, options)


if "core_pcell_spec" in globals():  # klayout -zz -r layout/core.py -rd core_pcell_spec=... -rd core_pcell_out=...
    make_pcells(globals()["core_pcell_spec"], globals()["core_pcell_out"])
    raise SystemExit(0)


# ----------------------------------------------------------------------------
# Part 2: geometry with gdstk.
# ----------------------------------------------------------------------------

import gdstk  # noqa: E402

LAYER = {
    "ACT": (1, 0), "POLY": (5, 0), "CONT": (6, 0), "NSD": (7, 0), "M1": (8, 0), "PSD": (14, 0),
    "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
    "V4": (66, 0), "M5": (67, 0), "NW": (31, 0), "TV1": (125, 0), "TM1": (126, 0), "TV2": (133, 0),
    "TM2": (134, 0), "MIM": (36, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
# via between METALS[i] and METALS[i+1]: (layer, size, space, lower enclosure, upper enclosure)
VIAS = [("V1", 190, 220, 50, 50), ("V2", 190, 220, 50, 50), ("V3", 190, 220, 50, 50),
        ("V4", 190, 220, 50, 50), ("TV1", 420, 420, 100, 420), ("TV2", 900, 1060, 500, 500)]
MIN_WIDTH = {"M1": 160, "M2": 200, "M3": 200, "M4": 200, "M5": 200, "TM1": 1640, "TM2": 2000}
MIN_AREA = {"M1": 90000, "M2": 144000, "M3": 144000, "M4": 144000, "M5": 144000}  # nm2
GRID = 5


def snap(v):
    return int(round(v / GRID)) * GRID


class Drawing:
    """The top cell, in nm."""

    def __init__(self, lib, name):
        self.lib = lib
        self.cell = gdstk.Cell(name)
        lib.add(self.cell)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        assert x1 > x0 and y1 > y0, (layer, x0, y0, x1, y1)
        for v in (x0, y0, x1, y1):
            assert v % GRID == 0, (layer, x0, y0, x1, y1)
        lay, dt = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=lay, datatype=dt))

    def label(self, metal, text, x, y):
        lay, _ = LAYER[metal]
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=lay, texttype=25))

    def place(self, cell, x, y, flip_y=False):
        self.cell.add(gdstk.Reference(cell, (x / 1000, y / 1000), x_reflection=flip_y))

    def vias(self, layer, x0, y0, x1, y1, size, space):
        """As many vias as fit in the box, centred, on the grid."""
        nx = max(1, (x1 - x0 + space) // (size + space))
        ny = max(1, (y1 - y0 + space) // (size + space))
        if nx > 3 and ny > 3 and layer in ("V1", "V2", "V3", "V4"):
            space = 290
            nx = max(1, (x1 - x0 + space) // (size + space))
            ny = max(1, (y1 - y0 + space) // (size + space))
        assert x1 - x0 >= size and y1 - y0 >= size, (layer, x0, y0, x1, y1)
        sx = snap((x0 + x1 - (nx * size + (nx - 1) * space)) / 2 - GRID / 2)
        sy = snap((y0 + y1 - (ny * size + (ny - 1) * space)) / 2 - GRID / 2)
        sx = max(sx, x0 - (x0 % GRID))
        sy = max(sy, y0 - (y0 % GRID))
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, lo, hi, draw=None):
        """Metal on every level from lo to hi over the box (grown to each level's minimum width) and
        the vias between them. draw: the levels whose metal is drawn (default all)."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        a, b = METALS.index(lo), METALS.index(hi)
        for i in range(a, b + 1):
            m = METALS[i]
            if draw is None or m in draw:
                bx0, by0, bx1, by1 = grown(x0, y0, x1, y1, MIN_WIDTH[m])
                while (bx1 - bx0) * (by1 - by0) < MIN_AREA.get(m, 0):   # M1.d, Mn.d
                    if bx1 - bx0 >= by1 - by0:
                        bx0, bx1 = bx0 - GRID, bx1 + GRID
                    else:
                        by0, by1 = by0 - GRID, by1 + GRID
                self.rect(m, bx0, by0, bx1, by1)
        for i in range(a, b):
            layer, size, space, enc_lo, enc_hi = VIAS[i]
            lx0, ly0, lx1, ly1 = grown(x0, y0, x1, y1, MIN_WIDTH[METALS[i]])
            ux0, uy0, ux1, uy1 = grown(x0, y0, x1, y1, MIN_WIDTH[METALS[i + 1]])
            self.vias(layer, max(lx0 + enc_lo, ux0 + enc_hi), max(ly0 + enc_lo, uy0 + enc_hi),
                      min(lx1 - enc_lo, ux1 - enc_hi), min(ly1 - enc_lo, uy1 - enc_hi), size, space)

    def wire(self, layer, points, width):
        """A Manhattan path of rectangles, each end grown by half the width."""
        h = width // 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            assert xa == xb or ya == yb
            self.rect(layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


def grown(x0, y0, x1, y1, minimum):
    if x1 - x0 < minimum:
        c = (x0 + x1) // 2
        x0, x1 = snap(c - minimum / 2 - GRID / 2), snap(c - minimum / 2 - GRID / 2) + minimum
    if y1 - y0 < minimum:
        c = (y0 + y1) // 2
        y0, y1 = snap(c - minimum / 2 - GRID / 2), snap(c - minimum / 2 - GRID / 2) + minimum
    return x0, y0, x1, y1


# ----------------------------------------------------------------------------
# Devices: the kit's PCells, and where their pieces are (in the PCell's own nm)
# ----------------------------------------------------------------------------

PCELLS = {}  # cell name: (PCell, parameters), filled as devices are declared


def um(v):
    return f"{v / 1000:g}u"


class Mos:
    """An IHP nmos/pmos PCell: ng fingers of fw nm, length l nm. Source/drain strip j (0..ng)
    has Metal1 at x 70..230 + j*p and the full finger height; gate k at 340 + k*p, l long."""

    def __init__(self, kind, w, l, ng):
        assert w % ng == 0
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.fw = w // ng
        self.p = l + 380
        self.width = 300 + ng * self.p
        self.name = f"{kind}_w{w}_l{l}_ng{ng}"
        PCELLS[self.name] = (kind, {"w": um(w), "l": um(l), "ng": ng})

    def strip(self, j):
        return 70 + j * self.p, 230 + j * self.p

    def gate(self, k):
        return 340 + k * self.p, 340 + k * self.p + self.l


class Passive:
    def __init__(self, kind, **params):
        self.kind = kind
        self.name = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
        PCELLS[self.name] = (kind, params)


def heads(d, name):
    """A resistor PCell's two Metal1 heads (x0, y0, x1, y1), lower first; placeholders in the dry run."""
    cell = d.cells[name]
    boxes = sorted((tuple(snap(v * 1000) for xy in p.bounding_box() for v in xy)
                    for p in cell.polygons if (p.layer, p.datatype) == LAYER["M1"]), key=lambda b: b[1])
    return (boxes[0], boxes[-1]) if len(boxes) >= 2 else ((20, -410, 480, -150), (20, 1000, 480, 1260))


class Unit:
    """One PCell of a transistor in a row: active at (x, y) in the row's coordinates. Strip j is
    the source for even k and the drain for odd k, where k = j, or ng - j when swapped."""

    def __init__(self, mos, x, y, S, D, G, swap=False, name=""):
        self.mos, self.x, self.y, self.S, self.D, self.G, self.swap, self.name = mos, x, y, S, D, G, swap, name

    @property
    def top(self):
        return self.y + self.mos.fw

    @property
    def right(self):
        return self.x + self.mos.width

    def net(self, j):
        k = self.mos.ng - j if self.swap else j
        return self.S if k % 2 == 0 else self.D

    def strips(self):
        for j in range(self.mos.ng + 1):
            a, b = self.mos.strip(j)
            yield j, self.x + a, self.x + b, self.net(j)

    def strap_x(self):
        """x range of the gate strap's contacts (row coordinates)."""
        g0 = self.x + self.mos.gate(0)[0]
        g1 = self.x + self.mos.gate(self.mos.ng - 1)[1]
        if g1 - g0 < 300:
            c = (g0 + g1) // 2
            g0, g1 = snap(c - 150 - 2), snap(c - 150 - 2) + 300
        return g0, g1


class Row:
    """Transistors side by side, drawn in the row's own coordinates: y grows away from the rail,
    which lies below y = 0. With flip the row is mirrored about its x axis (y -> -y)."""

    STRAP = (180, 470)  # the gate strap's Metal1, above each unit's top
    POLY = (100, 430)   # its GatPoly bar
    CONT = (200, 360)   # its contacts

    def __init__(self, d, ox, oy, flip=False):
        self.d, self.ox, self.oy, self.flip = d, ox, oy, flip
        self.units = []

    # coordinates
    def Y(self, y):
        return self.oy - y if self.flip else self.oy + y

    def X(self, x):
        return self.ox + x

    def rect(self, layer, x0, y0, x1, y1):
        self.d.rect(layer, self.X(x0), self.Y(y0), self.X(x1), self.Y(y1))

    def stack(self, x0, y0, x1, y1, lo, hi, draw=None):
        self.d.stack(self.X(x0), self.Y(y0), self.X(x1), self.Y(y1), lo, hi, draw)

    def add(self, unit):
        self.units.append(unit)
        self.d.place(self.d.cells[unit.mos.name], self.X(unit.x), self.Y(unit.y), self.flip)
        return unit

    # pieces
    def strap(self, u, merge_strips=()):
        """The gate's poly bar, contacts and Metal1 strap above unit u. Strips whose net is in
        merge_strips are carried up into the strap (a diode, or a dummy's gate)."""
        g0, g1 = u.strap_x()
        t = u.top
        self.rect("POLY", g0, t + self.POLY[0], g1, t + self.POLY[1])
        n = max(1, (g1 - g0 - 140 + 180) // 340)
        c0 = snap((g0 + g1 - (n * 160 + (n - 1) * 180)) / 2 - 2)
        for i in range(n):
            self.rect("CONT", c0 + i * 340, t + self.CONT[0], c0 + i * 340 + 160, t + self.CONT[1])
        m0, m1 = c0 - 50, c0 + (n - 1) * 340 + 160 + 50
        if m1 - m0 < 400:   # M1.d: at least 0.09 um2
            m0, m1 = m0 - (400 - (m1 - m0)) // 10 * 5, m1 + (400 - (m1 - m0)) // 10 * 5
        for j, a, b, net in u.strips():
            if net in merge_strips:
                self.rect("M1", a, t, b, t + self.STRAP[0])
                m0, m1 = min(m0, a), max(m1, b)
        self.rect("M1", m0, t + self.STRAP[0], m1, t + self.STRAP[1])
        return m0, m1

    def to_rail(self, u, net, rail_top):
        for j, a, b, n in u.strips():
            if n == net:
                self.rect("M1", a, rail_top, b, u.y)

    def to_bus(self, u, net, y0, y1):
        """Via1 columns from each strip of net to an M2 bus over y0..y1 (the bus is drawn apart)."""
        lo, hi = max(y0, u.y), min(y1, u.top)
        assert hi - lo >= 290, (u.name, net, y0, y1)
        for j, a, b, n in u.strips():
            if n == net:
                self.rect("M1", a - 25, lo, b + 25, hi)
                self.d.vias("V1", min(self.X(a - 15), self.X(b + 15)), min(self.Y(lo + 50), self.Y(hi - 50)),
                            max(self.X(a - 15), self.X(b + 15)), max(self.Y(lo + 50), self.Y(hi - 50)), 190, 220)
        return True

    def tap(self, kind, x0, x1, y0=-700, y1=-400, well_margin=None):
        """A well or substrate tie along the rail: Activ with a row of contacts (pSD for a substrate tie)."""
        self.rect("ACT", x0, y0, x1, y1)
        n = (x1 - x0 - 140 + 180) // 340
        c0 = snap((x0 + x1 - (n * 160 + (n - 1) * 180)) / 2 - 2)
        for i in range(n):
            self.rect("CONT", c0 + i * 340, y0 + 70, c0 + i * 340 + 160, y1 - 70)
        if kind == "p":
            self.rect("PSD", x0 - 100, y0 - 100, x1 + 100, y1 + 100)


# ----------------------------------------------------------------------------
# The core
# ----------------------------------------------------------------------------

GAP = 600  # Activ to Activ between units of a row


def units_in_row(row, spec, y_top=None):
    """spec: (name, mos, S, D, G, swap) left to right, centred on x = 0, GAP apart. With y_top the
    units' tops are aligned there (else their bottoms at 0)."""
    total = sum(m.width for _, m, *_ in spec) + GAP * (len(spec) - 1)
    x = -snap(total / 2 - 2)
    found = {}
    for name, mos, S, D, G, swap in spec:
        y = 0 if y_top is None else y_top - mos.fw
        found[name] = row.add(Unit(mos, x, y, S, D, G, swap, name))
        x += mos.width + GAP
    return found


def build(d):
    # ---------------- PMOS pair (prow), flipped: VDD rail and n-tap on top ----------------
    pu, pdm = Mos("pmos", 75000, 130, 15), Mos("pmos", 10000, 130, 2)
    P = Row(d, 0, 12000, flip=True)
    pspec = [("Dl", pdm, "VDD", "VDD", "VDD", False), ("A1", pu, "VDD", "TP", "TN", False),
             ("B1", pu, "VDD", "TN", "TP", False), ("B2", pu, "VDD", "TN", "TP", True),
             ("A2", pu, "VDD", "TP", "TN", True), ("Dr", pdm, "VDD", "VDD", "VDD", False)]
    pus = units_in_row(P, pspec)
    px0, px1 = pus["Dl"].x, pus["Dr"].right
    P.rect("M1", px0 - 600, -1500, px1 + 600, -250)            # VDD rail (3.5 mA), doubled in Metal2
    P.stack(px0 - 600, -1500, px1 + 600, -700, "M1", "M2")     # kept 1 um from the TN bus
    P.tap("n", px0 - 400, px1 + 400)                         # n-tap under it
    P.rect("NW", px0 - 1000, -1000, px1 + 1000, 5700)
    P.rect("PSD", px0 - 180, -300, px1 + 180, 5300)           # one pSD over the units (pSD.b)
    # TN's bus next to the VDD rail, TP's next to the gate straps; the NMOS row has TN next
    # to its TAIL rail too: so each tank net lies beside a rail in one row and beside the
    # gates in the other (extracted: TP 65.5, TN 65.4 fF of wiring)
    P_TN, P_TP = (300, 2300), (2700, 4700)
    P.rect("M2", px0 - 1600, P_TP[0], px1, P_TP[1])           # TP bus, out to the left
    P.rect("M2", px0, P_TN[0], px1 + 1600, P_TN[1])           # TN bus, out to the right
    for u in pus.values():
        P.to_rail(u, "VDD", -250)
        if u.name[0] == "D":
            P.strap(u, merge_strips={"VDD"})
            continue
        P.strap(u)
        P.to_bus(u, u.D, *(P_TP if u.D == "TP" else P_TN))
        # gate: up from the strap into the row, onto the other bus, in Metal3
        c = snap((u.strap_x()[0] + u.strap_x()[1]) / 2)
        t = u.top
        P.stack(c - 300, t + 180, c + 300, t + 470, "M1", "M3")
        by = P_TN if u.G == "TN" else P_TP
        # every gate vertical runs over both buses (a via only on its own), so TP and TN load alike
        P.rect("M3", c - 300, min(P_TP[0], P_TN[0]), c + 300, t + 470)
        P.stack(c - 300, by[0], c + 300, by[1], "M2", "M3", draw=["M3"])

    # ---------------- NMOS pair (nrow): TAIL rail below, gate lines above ----------------
    nu, ndm = Mos("nmos", 30000, 130, 6), Mos("nmos", 10000, 130, 2)
    N = Row(d, 0, 0)
    nspec = [("Dl", ndm, "TAIL", "TAIL", "TAIL", False), ("A1", nu, "TAIL", "TP", "GN1", False),
             ("B1", nu, "TAIL", "TN", "GN2", False), ("B2", nu, "TAIL", "TN", "GN2", True),
             ("A2", nu, "TAIL", "TP", "GN1", True), ("Dr", ndm, "TAIL", "TAIL", "TAIL", False)]
    nus = units_in_row(N, nspec)
    nx0, nx1 = nus["Dl"].x, nus["Dr"].right
    N.rect("M1", nx0, -800, nx1, -250)                        # TAIL rail
    N_TP, N_TN = (2700, 4700), (300, 2300)   # TN beside the TAIL rail, TP beside the gate lines (as in prow)
    N.rect("M2", nx0, N_TP[0], nx1, N_TP[1])
    N.rect("M2", nx0, N_TN[0], nx1, N_TN[1])
    GN2_Y, GN1_Y = (5180, 5470), (5800, 6090)
    for u in nus.values():
        N.to_rail(u, "TAIL", -250)
        if u.name[0] == "D":
            N.strap(u, merge_strips={"TAIL"})
            continue
        N.strap(u)
        N.to_bus(u, u.D, *(N_TP if u.D == "TP" else N_TN))
        c = snap((u.strap_x()[0] + u.strap_x()[1]) / 2)
        if u.G == "GN2":
            N.stack(c - 300, 5180, c + 300, 5470, "M1", "M2")
        else:
            N.rect("M1", c - 145, 5470, c + 145, GN1_Y[1])
            N.stack(c - 145, GN1_Y[0], c + 145, GN1_Y[1], "M1", "M2")
    # gate lines, each as long as the other: GN2 from XRG2 (left) to past B2, GN1 from past A1 to XRG1
    CW = 24000             # the coupling caps' side (XC1, XC2: 24 x 24 um)
    XRG_X = 22400 + CW + 2000   # the gate resistors' inner edge, |x|: 2 um outside the caps
    d.rect("M2", -XRG_X - 500, GN2_Y[0], nus["A2"].right, GN2_Y[1])
    d.rect("M2", -nus["A2"].right, GN1_Y[0], XRG_X + 500, GN1_Y[1])
    # tank verticals (Metal3) between the pairs' drain buses
    for name, net in (("A1", "TP"), ("A2", "TP"), ("B1", "TN"), ("B2", "TN")):
        u = nus[name]
        c = snap(u.x + u.mos.width / 2 - 2)
        nb, pb = (N_TP, P_TP) if net == "TP" else (N_TN, P_TN)
        top = P.Y(pb[0])
        d.rect("M3", c - 300, nb[0], c + 300, top)
        d.stack(c - 300, nb[0], c + 300, nb[1], "M2", "M3", draw=["M3"])
        d.stack(c - 300, P.Y(pb[1]), c + 300, P.Y(pb[0]), "M2", "M3", draw=["M3"])

    # ---------------- tail mirror (trow): every finger 5 um, tops aligned ----------------
    # T R T D T B T D T R T with dummies: the tail XMT (6 units of 7 fingers), the replica XMR
    # (2 of 6) and the mirror diode XMD (2 of 3) interleaved, each centred on x = 0; the VBN
    # leg XMB (1 finger) in the middle.
    tu, tre, tdi, tbu, tdm = (Mos("nmos", 35000, 500, 7), Mos("nmos", 30000, 500, 6), Mos("nmos", 15000, 500, 3),
                              Mos("nmos", 5000, 500, 1), Mos("nmos", 10000, 500, 2))
    T = Row(d, 0, -7000)
    T_ = ("VSS", "TAIL", "VGT")
    D_ = ("VSS", "IREF", "IREF")
    R_ = ("VSS", "IPRE", "IPRE")
    B_ = ("VSS", "VBN", "VGT")
    tspec = [("Dl", tdm, "VSS", "VSS", "VSS", False), ("T1", tu, *T_, False), ("R1", tre, *R_, False),
             ("T2", tu, *T_, False), ("D1", tdi, *D_, False), ("T3", tu, *T_, False), ("B1", tbu, *B_, False),
             ("T4", tu, *T_, True), ("D2", tdi, *D_, True), ("T5", tu, *T_, True), ("R2", tre, *R_, True),
             ("T6", tu, *T_, True), ("Dr", tdm, "VSS", "VSS", "VSS", False)]
    tus = units_in_row(T, tspec, y_top=5000)
    tx0, tx1 = tus["Dl"].x, tus["Dr"].right
    T.rect("M1", tx0 - 600, -800, tx1 + 600, -250)            # VSS rail
    T.stack(tx0 - 600, -800, tx1 + 600, -250, "M1", "M2")       # doubled in Metal2 (Metal3 crosses it)
    T.tap("p", tx0 - 400, tx1 + 400)
    # buses: a VSS line between TAIL and IREF keeps the tail's 2f0 off the diode node
    T_TAIL, T_SH, T_IREF, T_IPRE, T_VBN, T_VGT = (200, 1900), (2200, 2500), (2800, 3300), (3600, 4100), (4400, 4800), (5180, 5470)
    T.rect("M2", tx0, T_TAIL[0], tx1, T_TAIL[1])
    T.rect("M2", tx0 - 600, T_SH[0], tx1 + 600, T_SH[1])
    for xe in (tx0 - 600, tx1 + 300):                          # the VSS line down to the rail at both ends
        T.rect("M2", xe, -800, xe + 300, T_SH[1])
    T.rect("M2", tx0, T_IREF[0], tx1, T_IREF[1])
    T.rect("M2", tx0, T_IPRE[0], tx1, T_IPRE[1])
    T.rect("M2", tx0, T_VBN[0], tx1, T_VBN[1])
    T.rect("M2", tx0, T_VGT[0], tx1, T_VGT[1])
    for u in tus.values():
        T.to_rail(u, "VSS", -250)
        if u.name[0] == "D" and u.name[1] in "lr":
            T.strap(u, merge_strips={"VSS"})
            continue
        if u.G in ("IREF", "IPRE"):
            T.strap(u, merge_strips={u.G})
        else:
            T.strap(u)
            c = snap((u.strap_x()[0] + u.strap_x()[1]) / 2)
            T.stack(c - 300, T_VGT[0], c + 300, T_VGT[1], "M1", "M2")
        T.to_bus(u, u.D, *{"TAIL": T_TAIL, "IREF": T_IREF, "IPRE": T_IPRE, "VBN": T_VBN}[u.D])
    # TAIL up to the NMOS pair's rail, in Metal3
    for c in (-6000, -3000, 3000, 6000):
        d.rect("M3", c - 300, T.Y(T_TAIL[0]), c + 300, -250)
        d.stack(c - 300, T.Y(T_TAIL[0]), c + 300, T.Y(T_TAIL[1]), "M2", "M3", draw=["M3"])
        d.stack(c - 300, -800, c + 300, -250, "M1", "M3")

    # ---------------- tank side: coupling caps, gate resistors, ports ----------------
    cc = Passive("cmim", w=um(CW), l=um(CW))
    rg = Passive("rppd", w="0.5u", l="7.5u", b=0)
    CAP_X0, CAP_Y0 = 22400, -900        # XC1's MIM from x = 22400 (XC2 mirrored), y from -900
    for side, cap, gn, gny, tank in ((-1, "XC2", "GN2", GN2_Y, "TP"), (1, "XC1", "GN1", GN1_Y, "TN")):
        x_mim = CAP_X0 if side > 0 else -CAP_X0 - CW
        d.place(d.cells[cc.name], x_mim, CAP_Y0)
        # the bottom plate (Metal5) reaches the gate line through a tab toward the pair
        inner = x_mim - 600 if side > 0 else x_mim + CW + 600
        tab0, tab1 = (inner - 1000, inner) if side > 0 else (inner, inner + 1000)
        d.rect("M5", tab0, gny[0] - 200, tab1, gny[1] + 200)
        d.stack(tab0 + 100 if side > 0 else tab1 - 700, gny[0], tab0 + 700 if side > 0 else tab1 - 100, gny[1], "M2", "M5")
        # gate resistor, vertical, its upper head on the gate line
        xr = XRG_X if side > 0 else -XRG_X - 500
        yr = gny[0] + 20 - heads(d, rg.name)[1][1]     # its upper head inside the gate line
        d.place(d.cells[rg.name], xr, yr)
        d.stack(xr + 20, gny[0], xr + 480, gny[1], "M1", "M2")
    # ports: each tank bus climbs to TopMetal2, which also lands on its coupling cap's top plate
    TOP = CAP_Y0 + CW + 1500
    for side, net in ((-1, "TP"), (1, "TN")):
        bus = P_TP if net == "TP" else P_TN
        xs = (px0 - 1600, px0 + 800) if side < 0 else (px1 - 800, px1 + 1600)
        d.stack(xs[0], P.Y(bus[1]), xs[1], P.Y(bus[0]), "M2", "TM2")
        x_mim = CAP_X0 if side > 0 else -CAP_X0 - CW
        pad = (x_mim - 600, xs[1]) if side < 0 else (xs[0], x_mim + CW + 600)
        d.rect("TM2", pad[0], 8500, pad[1], TOP)
        d.vias("TV2", x_mim + 570, 8500 + 500, x_mim + CW - 570, CAP_Y0 + CW - 570, 900, 1060)
        d.label("TM2", net, (pad[0] + pad[1]) // 2, TOP - 1500)

    # ---------------- misc row (mrow): pre-charge, replica, inverters, pull-downs ----------------
    msr, msd = Mos("nmos", 40000, 300, 8), Mos("nmos", 20000, 300, 4)
    n2, n05 = Mos("nmos", 2000, 130, 1), Mos("nmos", 500, 130, 1)
    p4, p1 = Mos("pmos", 4000, 130, 1), Mos("pmos", 1000, 130, 1)
    M = Row(d, 0, -17000)
    mspec = [("XIPP", p4, "VDD", "PREN", "PRE"), ("XIP", p1, "VDD", "ENB", "EN"), ("XINP", n2, "VSS", "PREN", "PRE"),
             ("XIN", n05, "VSS", "ENB", "EN"), ("XPD", n2, "VSS", "IREF", "ENB"), ("XPG", n2, "VSS", "VGT", "ENB"),
             ("XSD", msd, "VGT", "VGT", "PREN"), ("XSR", msr, "VGT", "IPRE", "PRE")]
    M_RIGHT = 13350          # the row's VSS rail reaches here (the risers at x = +-10 um land on it)
    x = -M_RIGHT
    mus = {}
    for name, mos, S, D, G in reversed(mspec):
        x -= mos.width + (2000 if name == "XIP" else GAP)
        mus[name] = M.add(Unit(mos, x, 5000 - mos.fw, S, D, G, False, name))
    mu = lambda n: mus[n]
    # rails and ties: VDD under the two PMOS (in their NWell), VSS under the rest
    vx0, vx1 = mu("XIPP").x, mu("XIP").right
    M.rect("M1", vx0 - 600, -800, vx1 + 600, -250)
    M.tap("n", vx0 - 400, vx1 + 400)
    M.rect("NW", vx0 - 1000, -1000, vx1 + 700, 5700)
    M.rect("PSD", vx0 - 180, 5000 - p4.fw - 300, vx1 + 180, 5300)
    sx0, sx1 = mu("XINP").x, M_RIGHT
    M.rect("M1", sx0 - 600, -800, sx1 + 600, -250)
    M.stack(sx0 - 600, -800, sx1 + 600, -250, "M1", "M2")
    M.tap("p", sx0 - 400, sx1 + 400)
    M_VGT, M_IPRE = (300, 2700), (3100, 3800)
    M.rect("M2", mu("XSD").x, M_VGT[0], mu("XSR").right, M_VGT[1])
    M.rect("M2", mu("XSR").x, M_IPRE[0], mu("XSR").right, M_IPRE[1])
    # IPRE up to the tail row's bus (the replica XMR), in Metal3
    c_ipre = mu("XSR").x + 400
    d.rect("M3", c_ipre - 300, M.Y(M_IPRE[0]), c_ipre + 300, T.Y(T_IPRE[1]))
    d.stack(c_ipre - 300, M.Y(M_IPRE[0]), c_ipre + 300, M.Y(M_IPRE[1]), "M2", "M3", draw=["M3"])
    d.stack(c_ipre - 300, T.Y(T_IPRE[0]), c_ipre + 300, T.Y(T_IPRE[1]), "M2", "M3", draw=["M3"])
    L = {"PRE": (5800, 6090), "PREN": (6420, 6710), "ENB": (7040, 7330), "EN": (7660, 7950)}
    EDGE = -40000
    M.rect("M2", EDGE, L["PRE"][0], snap((mu("XSR").strap_x()[0] + mu("XSR").strap_x()[1]) / 2) + 300, L["PRE"][1])
    M.rect("M2", mu("XIPP").x, L["PREN"][0], mu("XSD").right, L["PREN"][1])
    M.rect("M2", mu("XIP").x, L["ENB"][0], mu("XPG").right, L["ENB"][1])
    M.rect("M2", EDGE, L["EN"][0], mu("XIN").right, L["EN"][1])
    for u in mus.values():
        M.to_rail(u, "VDD" if u.mos.kind == "pmos" else "VSS", -250)
        M.strap(u)
        if u.name in ("XSD", "XSR"):
            M.to_bus(u, "VGT", *M_VGT)
        if u.name == "XSR":
            M.to_bus(u, "IPRE", *M_IPRE)
        c = snap((u.strap_x()[0] + u.strap_x()[1]) / 2)     # gate: a Metal1 stub up from the strap to its line
        ly = L[u.G]
        M.rect("M1", c - 145, u.top + 470, c + 145, ly[1])
        M.stack(c - 145, ly[0], c + 145, ly[1], "M1", "M2")
        if u.name in ("XIPP", "XIP", "XINP", "XIN"):   # drain: Metal3 up to its line
            a, b = u.mos.strip(1)
            c = u.x + (a + b) // 2
            M.stack(c - 145, u.y, c + 145, u.top, "M1", "M3")
            ly = L[u.D]
            M.rect("M3", c - 150, u.y, c + 150, ly[1])
            M.stack(c - 150, ly[0], c + 150, ly[1], "M2", "M3", draw=["M3"])
    # XPG's drain (VGT) to XSD's first strip, in Metal1
    M.rect("M1", mu("XPG").x + 580, 3300, mu("XSD").x + 230, 3600)
    # XPD's drain (IREF) up to the tail row's IREF bus, in Metal3
    c = mu("XPD").x + 660
    M.stack(c - 145, mu("XPD").y, c + 145, mu("XPD").top, "M1", "M3")
    d.rect("M3", c - 150, M.Y(mu("XPD").y), c + 150, T.Y(T_IREF[1]))
    d.stack(c - 150, T.Y(T_IREF[0]), c + 150, T.Y(T_IREF[1]), "M2", "M3", draw=["M3"])
    # VGT: the pre-charge bus up to the tail row's gate line
    c_vgt = mu("XSR").right - 400
    d.rect("M3", c_vgt - 300, M.Y(M_VGT[0]), c_vgt + 300, T.Y(T_VGT[1]))
    d.stack(c_vgt - 300, M.Y(M_VGT[0]), c_vgt + 300, M.Y(M_VGT[1]), "M2", "M3", draw=["M3"])
    d.stack(c_vgt - 300, T.Y(T_VGT[0]), c_vgt + 300, T.Y(T_VGT[1]), "M2", "M3", draw=["M3"])
    # VSS between the tail row's rail and the misc row's
    for c in (-10000, 10000):
        d.rect("M3", c - 300, M.Y(-800), c + 300, T.Y(-250))
        d.stack(c - 300, M.Y(-800), c + 300, M.Y(-250), "M2", "M3", draw=["M3"])
        d.stack(c - 300, T.Y(-800), c + 300, T.Y(-250), "M2", "M3", draw=["M3"])

    # ---------------- bias leg: XRB, XCB; the bus extensions ----------------
    rb = Passive("rppd", w="0.5u", l="5.4u", b=0)
    cb = Passive("cmim", w="20u", l="20u")
    XRB_X, XRB_Y = 14500, -14900     # its upper head at y = -9.37 um
    d.place(d.cells[rb.name], XRB_X, XRB_Y)
    XCB_X, XCB_Y = 16600, -30000
    d.place(d.cells[cb.name], XCB_X, XCB_Y)
    # the tail row's buses out to the sides: IREF to the left edge (a pin) and to XRF, VBN to the gate resistors
    d.rect("M2", EDGE, T.Y(T_IREF[0]), tx0, T.Y(T_IREF[1]))
    d.rect("M2", tx1, T.Y(T_IREF[0]), 37800, T.Y(T_IREF[1]))
    d.rect("M2", -XRG_X - 500, T.Y(T_VBN[0]), tx0, T.Y(T_VBN[1]))
    d.rect("M2", tx1, T.Y(T_VBN[0]), XRG_X + 500, T.Y(T_VBN[1]))
    for side, gny in ((-1, GN2_Y), (1, GN1_Y)):
        xr = XRG_X if side > 0 else -XRG_X - 500
        yr = gny[0] + 20 - heads(d, rg.name)[1][1]     # its upper head inside the gate line
        d.stack(xr + 20, yr - 430, xr + 480, yr - 130, "M1", "M2")     # lower head (VBN): Metal2 to the VBN bus
        d.rect("M2", xr, min(yr - 430, T.Y(T_VBN[0])), xr + 500, max(yr - 130, T.Y(T_VBN[1])))
    # XRB: VBN at its upper head, VDD at its lower
    rb_lo, rb_hi = heads(d, rb.name)
    d.stack(XRB_X + 20, XRB_Y + rb_hi[1] - 20, XRB_X + 480, XRB_Y + rb_hi[3] + 20, "M1", "M3")
    d.rect("M3", XRB_X - 50, XRB_Y + rb_hi[1] - 20, XRB_X + 550, T.Y(T_VBN[1]))
    d.stack(XRB_X - 50, T.Y(T_VBN[0]), XRB_X + 550, T.Y(T_VBN[1]), "M2", "M3", draw=["M3"])
    # XCB's top plate (VBN): a TopMetal1 tab up, down to Metal3, up to the VBN bus
    d.rect("TM1", XCB_X + 400, XCB_Y + 19000, XCB_X + 2400, -7100)
    d.stack(XCB_X + 400, -8900, XCB_X + 2400, -7100, "M3", "TM1")
    d.rect("M3", XCB_X + 1100, -8900, XCB_X + 1700, T.Y(T_VBN[1]))
    d.stack(XCB_X + 1100, T.Y(T_VBN[0]), XCB_X + 1700, T.Y(T_VBN[1]), "M2", "M3", draw=["M3"])

    # ---------------- the filter: XCF and XRF ----------------
    cf = Passive("cmim", w="73u", l="73u")
    rf = Passive("rhigh", w="0.5u", l="36.88u", b=2, ps="0.18u")
    XCF_X, XCF_Y = -38400, -104800
    d.place(d.cells[cf.name], XCF_X, XCF_Y)
    XRF_X, XRF_Y = 36000, -69000
    d.place(d.cells[rf.name], XRF_X, XRF_Y)
    (lo, hi) = heads(d, rf.name)        # its Metal1 heads: lower (VGT), upper (IREF)
    # XCB's bottom plate joins XCF's (both VSS), in Metal5
    d.rect("M5", XCB_X + 200, XCF_Y + 73600, XCB_X + 20400, XCB_Y - 600)
    # XCF's bottom plate to the misc row's VSS rail: a Metal5 tab, Metal3 up
    d.rect("M5", -10500, XCF_Y + 73600, -9500, XCF_Y + 75600)
    d.stack(-10500, XCF_Y + 74400, -9500, XCF_Y + 75600, "M3", "M5")
    d.rect("M3", -10300, XCF_Y + 74400, -9700, M.Y(-800))
    # XCF's top plate (VGT): a TopMetal1 tab up to Metal3, up to the pre-charge VGT bus
    d.rect("TM1", -22000, XCF_Y + 72000, -20000, XCF_Y + 76200)
    d.stack(-22000, XCF_Y + 74400, -20000, XCF_Y + 76200, "M3", "TM1")
    d.rect("M3", -21300, XCF_Y + 74400, -20700, M.Y(M_VGT[0]))
    d.stack(-21300, M.Y(M_VGT[1]), -20700, M.Y(M_VGT[0]), "M2", "M3", draw=["M3"])
    # XRF's lower head (VGT) to XCF's top plate through a TopMetal1 tab
    head = (XRF_X + lo[0], XRF_Y + lo[1] - 25, XRF_X + lo[2], XRF_Y + lo[3] + 25)   # grown for a via
    d.stack(*head, "M1", "M2")
    d.stack(head[0], head[1], head[0] + 1640, head[1] + 1640, "M2", "TM1")
    d.rect("TM1", XCF_X + 72000, head[1], head[0] + 1640, head[1] + 1640)
    # XRF's upper head (IREF): Metal2 to a Metal3 rise beside XCB, up to the IREF bus
    head = (XRF_X + hi[0], XRF_Y + hi[1] - 25, XRF_X + hi[2], XRF_Y + hi[3] + 25)
    d.stack(*head, "M1", "M2")
    d.rect("M2", 37200, head[1], head[2], head[3])
    d.stack(37200, head[1] - 20, 37800, head[3] + 20, "M2", "M3")
    d.rect("M3", 37200, head[1] - 20, 37800, T.Y(T_IREF[1]))
    d.stack(37200, T.Y(T_IREF[0]), 37800, T.Y(T_IREF[1]), "M2", "M3", draw=["M3"])

    # ---------------- VDD: down the axis in Metal4 ----------------
    d.rect("M4", -500, M.Y(-800), 500, P.Y(-1500))
    d.stack(-500, P.Y(-700), 500, P.Y(-1500), "M2", "M4")
    d.rect("M4", vx0 - 600, M.Y(-800), 500, M.Y(-250))
    d.stack(vx0 - 600, M.Y(-800), vx1 + 600, M.Y(-250), "M1", "M4")
    d.rect("M4", -500, XRB_Y - 600, XRB_X + 500, XRB_Y)
    d.stack(XRB_X + 20, XRB_Y + rb_lo[1] - 20, XRB_X + 480, XRB_Y + rb_lo[3] + 20, "M1", "M4")

    # ---------------- port labels ----------------
    d.label("M1", "VDD", 0, P.Y(-1100))
    d.label("M1", "VSS", 0, T.Y(-525))
    d.label("M2", "IREF", EDGE + 300, T.Y((T_IREF[0] + T_IREF[1]) // 2))
    d.label("M2", "PRE", EDGE + 300, M.Y((L["PRE"][0] + L["PRE"][1]) // 2))
    d.label("M2", "EN", EDGE + 300, M.Y((L["EN"][0] + L["EN"][1]) // 2))
    d.label("M2", "IPRE", mu("XSR").x + 2000, M.Y((M_IPRE[0] + M_IPRE[1]) // 2))
    return dict(P=P, N=N, T=T, pus=pus, nus=nus, tus=tus)


def main(out):
    with tempfile.TemporaryDirectory() as tmp:
        lib = gdstk.Library("core", unit=1e-6, precision=1e-9)
        d = Drawing(lib, "core")
        d.cells = {}
        # declare the devices (a dry run fills PCELLS), then fetch them from KLayout and draw for real
        probe = Drawing(gdstk.Library("probe"), "probe")
        probe.cells = _AnyCells()
        build(probe)
        spec, pcells = os.path.join(tmp, "pcells.json"), os.path.join(tmp, "pcells.gds")
        json.dump(PCELLS, open(spec, "w"), sort_keys=True)
        env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
        run = subprocess.run(["klayout", "-zz", "-r", os.path.abspath(__file__),
                              "-rd", f"core_pcell_spec={spec}", "-rd", f"core_pcell_out={pcells}"],
                             env=env, capture_output=True, text=True)
        if run.returncode != 0 or not os.path.exists(pcells):
            sys.exit(f"KLayout's PCells failed:\n{run.stdout}\n{run.stderr}")
        for cell in gdstk.read_gds(pcells).cells:
            lib.add(cell)
            d.cells[cell.name] = cell
        missing = set(PCELLS) - set(d.cells)
        if missing:
            sys.exit(f"KLayout wrote no cell for {sorted(missing)}")
        build(d)
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
        import datetime
        lib.write_gds(out, timestamp=datetime.datetime(2025, 1, 1))


class _AnyCells(dict):
    def __missing__(self, name):
        return gdstk.Cell(name)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
