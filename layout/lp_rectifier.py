#!/usr/bin/env python3
"""lp_rectifier layout: the two pump stages of cells/lp_rectifier.spice, drawn flat with gdstk."""

import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech"

# device sizes, as in cells/lp_rectifier.spice
N_W, N_L, N_NF = 16, 0.15, 4  # main NMOS, total width
P_W, P_L, P_NF = 32, 0.15, 4  # main PMOS
X_W, X_L, X_NF = 16, 0.5, 4  # aux diodes
U_W, U_L = 1, 0.5  # gate pull-ups
CAP_W, CAP_L = 10, 10  # MIM unit
PUMP_UNITS, AUX_UNITS = 24, 4  # units in each pump and each aux capacitor
R_W, R_L = 0.35, 150  # input DC returns
R_PIECE = 70  # longest straight piece that fits beside the arrays; an even count of them
R_PITCH = 1.0  # between pieces

# rule values, sky130A_mr.drc (KLayout) and sky130A.tech (Magic)
GRID = 0.005
LICON, LICON_SP = 0.17, 0.17  # licon.1, licon.2
MCON, MCON_SP = 0.17, 0.19  # ct.1, ct.2
VIA1, VIA1_SP, VIA1_EN = 0.15, 0.17, 0.085  # via.1a, via.2, via.5a
VIA2, VIA2_SP, VIA2_EN = 0.2, 0.2, 0.085  # via2.1a, via2.2, via2.5
VIA3, VIA3_SP, VIA3_EN = 0.2, 0.2, 0.09  # via3.1, via3.2, via3.5
POLY_END = 0.13  # poly.8, gate past diffusion
SD = 0.33  # diffusion between gates: licon plus 0.08 each side (licon.11 asks 0.055)
BAR_GAP = 0.2  # diffusion to gate bar, so the poly contact is 0.28 off (licon.9: 0.235)
BAR_H = 0.33  # gate bar: licon plus 0.08 each side (licon.8a)
IMPLANT = 0.125  # nsdm/psdm over diffusion (psd.5a, nsd.5a)
LVTN_EN = 0.18  # lvtn.4b
WELL_EN = 0.18  # nwell over p+ diffusion and n+ tap (diff/tap.8, .10)
TAP = 0.17  # guard ring width, one contact wide
DNW_IN, DNW_OUT = 1.03, 0.4  # nwell ring inside and outside deep n-well (nwell.5a, .6)
DNW_TO_WELL = 4.5  # nwell.7
CAPM_M3 = 0.14  # capm.3
CAPM_SAME = 1.0  # units on one bottom plate (capm.2a: 0.84)
CAPM_OTHER = 1.6  # units on different plates (capm.2b: plates 1.2 apart, Magic 1.34)
CAPM_VIA = 0.5  # capm over via3, past capm.4's 0.14
RPM_X, RPM_Y = 0.46, 0.2  # rpm over the resistor poly, as the kit's PCell
HEAD = 2.08  # resistor poly past its body, contact 2.0 long (licon.1c)

# ------------------------------------------------------------------ layers


def kit_layers():
    """{name.purpose: (layer, datatype)}: front end from the layer properties, metals from the map."""
    layers = {f"{name}.{purpose}": (int(layer), int(kind)) for name, purpose, layer, kind in
              re.findall(r"<name>(\w+)\.(\w+) - (\d+)/(\d+)</name>", (TECH / "sky130A.lyp").read_text())}
    for line in (TECH / "sky130A.map").read_text().splitlines():
        words = line.split()
        if len(words) != 4:
            continue
        name, uses, number = words[0], words[1].split(","), (int(words[2]), int(words[3]))
        if name == "NAME":
            layers[words[1].split("/")[0] + ".label"] = number
        elif "NET" in uses or uses[0] == "VIA":  # routing layers and their cuts
            layers[name + ".drawing"] = number
    return layers


LAYERS = kit_layers()
L = {short: LAYERS[full] for short, full in {
    "nwell": "nwell.drawing", "dnwell": "dnwell.drawing", "diff": "diff.drawing", "tap": "tap.drawing",
    "poly": "poly.drawing", "polyres": "poly.res", "licon": "licon1.drawing", "npc": "npc.drawing",
    "nsdm": "nsdm.drawing", "psdm": "psdm.drawing", "lvtn": "lvtn.drawing", "rpm": "rpm.drawing",
    "li": "li1.drawing", "mcon": "mcon.drawing", "m1": "met1.drawing", "via1": "via.drawing",
    "m2": "met2.drawing", "via2": "via2.drawing", "m3": "met3.drawing", "via3": "via3.drawing",
    "m4": "met4.drawing", "capm": "capm.drawing", "boundary": "prBoundary.boundary",
    "m1.label": "met1.label", "m2.label": "met2.label", "m3.label": "met3.label", "m4.label": "met4.label"}.items()}

# ------------------------------------------------------------------ drawing


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=L[layer][0], datatype=L[layer][1]))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=L[layer][0], texttype=L[layer][1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many cuts as fit in the box, centred; at least one."""
        nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
        left = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
        bottom = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    # via stacks over the box (x0, y0, x1, y1): cuts inside, metal around with its enclosure
    def via1(self, x0, y0, x1, y1):
        self.cuts("via1", x0 + VIA1_EN, y0 + VIA1_EN, x1 - VIA1_EN, y1 - VIA1_EN, VIA1, VIA1_SP)
        self.box("m1", x0, y0, x1, y1)
        self.box("m2", x0, y0, x1, y1)

    def via2(self, x0, y0, x1, y1):
        self.cuts("via2", x0 + VIA2_EN, y0 + VIA2_EN, x1 - VIA2_EN, y1 - VIA2_EN, VIA2, VIA2_SP)
        self.box("m2", x0, y0, x1, y1)
        self.box("m3", x0, y0, x1, y1)

    def via3(self, x0, y0, x1, y1):
        self.cuts("via3", x0 + VIA3_EN, y0 + VIA3_EN, x1 - VIA3_EN, y1 - VIA3_EN, VIA3, VIA3_SP)
        self.box("m3", x0, y0, x1, y1)
        self.box("m4", x0, y0, x1, y1)

    def mcon(self, x0, y0, x1, y1):
        """li (x0..x1, y0..y1) up to met1, which reaches 0.06 past the cuts."""
        self.cuts("mcon", x0, y0, x1, y1, MCON, MCON_SP)
        self.box("m1", x0 - 0.06, y0 - 0.06, x1 + 0.06, y1 + 0.06)

    def stack(self, top, x0, y0, x1, y1):
        """met1 up to met2, met3 or met4 on one spot."""
        for level, draw in ((2, self.via1), (3, self.via2), (4, self.via3)):
            if level <= top:
                draw(x0, y0, x1, y1)


# ------------------------------------------------------------------ transistors


class Row:
    """One diffusion strip with vertical gates, numbered from the left; S/D regions 0..n between them."""

    def __init__(self, c, x0, y0, width, lengths, kind, lvt=False):
        self.c, self.x0, self.y0, self.w, self.kind = c, snap(x0), snap(y0), width, kind
        self.y1 = snap(y0 + width)
        self.gates, x = [], self.x0 + SD
        for length in lengths:
            self.gates.append((snap(x), snap(x + length)))
            x += length + SD
        self.x1 = snap(x)
        self.sd = [self.x0] + [right for _, right in self.gates]  # left edges of the S/D regions
        self.bars = {}
        c.box("diff", self.x0, self.y0, self.x1, self.y1)
        c.box("nsdm" if kind == "n" else "psdm", self.x0 - IMPLANT, self.y0 - IMPLANT, self.x1 + IMPLANT, self.y1 + IMPLANT)
        if lvt:
            c.box("lvtn", self.x0 - LVTN_EN, self.y0 - LVTN_EN, self.x1 + LVTN_EN, self.y1 + LVTN_EN)
        for k in range(len(self.sd)):
            x = self.sd[k] + 0.08
            c.cuts("licon", x, self.y0 + 0.06, x + LICON, self.y1 - 0.06, LICON, LICON_SP)
            rows = max(1, int((self.w - 0.12 - LICON) / (LICON + LICON_SP) + 1e-6) + 1)
            span = rows * LICON + (rows - 1) * LICON_SP
            mid = (self.y0 + self.y1) / 2
            self.li = (snap(mid - span / 2 - 0.08), snap(mid + span / 2 + 0.08))
            c.box("li", x, self.li[0], x + LICON, self.li[1])

    def centre(self, k):
        return snap(self.sd[k] + SD / 2)

    def strip(self, k, y0, y1, cuts=None):
        """met1 on S/D region k from y0 to y1, with mcons over the diffusion (or over cuts=(ya, yb))."""
        x = self.centre(k)
        lo, hi = cuts or self.li
        self.c.cuts("mcon", x - MCON / 2, lo, x + MCON / 2, hi, MCON, MCON_SP)
        return self.c.box("m1", x - 0.13, min(y0, lo - 0.06), x + 0.13, max(y1, hi + 0.06))

    def bar(self, gates, side, pad=None):
        """Join gates with a poly bar above ('top') or below the strip; returns its met1 pad.

        pad = (xa, xb) limits the pad's mcons to that span."""
        c = self.c
        x0, x1 = self.gates[gates[0]][0], self.gates[gates[-1]][1]
        y0 = self.y1 + BAR_GAP if side == "top" else self.y0 - BAR_GAP - BAR_H
        y1 = y0 + BAR_H
        c.box("poly", x0, y0, x1, y1)
        for j in gates:
            left, right = self.gates[j]
            c.box("poly", left, y0 if side == "top" else y1, right, self.y0 - POLY_END if side == "top" else self.y1 + POLY_END)
            self.bars[j] = side
        cy0, cy1 = y0 + 0.08, y1 - 0.08
        c.cuts("licon", x0 + 0.08, cy0, x1 - 0.08, cy1, LICON, LICON_SP)
        c.box("npc", x0 - 0.02, cy0 - 0.1, x1 + 0.02, cy1 + 0.1)
        c.box("li", x0, cy0, x1, cy1)
        xa, xb = pad or (x0 + 0.08, x1 - 0.08)
        c.cuts("mcon", xa, cy0, xb, cy1, MCON, MCON_SP)
        count = max(1, int((xb - xa - MCON) / (MCON + MCON_SP) + 1e-6) + 1)
        span = count * MCON + (count - 1) * MCON_SP
        mid = (xa + xb) / 2
        return c.box("m1", mid - span / 2 - 0.06, cy0 - 0.06, mid + span / 2 + 0.06, cy1 + 0.06)

    def finish(self):
        """Gates that no bar holds end past the diffusion."""
        for j, (left, right) in enumerate(self.gates):
            if j not in self.bars:
                self.c.box("poly", left, self.y0 - POLY_END, right, self.y1 + POLY_END)

    def bbox(self):
        top = self.y1 + (BAR_GAP + BAR_H if "top" in self.bars.values() else POLY_END)
        bottom = self.y0 - (BAR_GAP + BAR_H if "bottom" in self.bars.values() else POLY_END)
        return self.x0, bottom, self.x1, top


def ring(c, x0, y0, x1, y1, kind):
    """Tap ring of width TAP just outside (x0, y0, x1, y1), with li over it; returns its outer box."""
    ox0, oy0, ox1, oy1 = x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP
    sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]
    for side in sides:
        c.box("tap", *side)
        c.box("li", *side)
    implant = "psdm" if kind == "p" else "nsdm"
    for sx0, sy0, sx1, sy1 in sides:
        c.box(implant, sx0 - IMPLANT, sy0 - IMPLANT, sx1 + IMPLANT, sy1 + IMPLANT)
    # contacts along each side, clear of the corners
    c.cuts("licon", x0 + 0.2, oy0, x1 - 0.2, y0, LICON, LICON_SP)
    c.cuts("licon", x0 + 0.2, y1, x1 - 0.2, oy1, LICON, LICON_SP)
    c.cuts("licon", ox0, y0 + 0.2, x0, y1 - 0.2, LICON, LICON_SP)
    c.cuts("licon", x1, y0 + 0.2, ox1, y1 - 0.2, LICON, LICON_SP)
    return ox0, oy0, ox1, oy1


def ring_pad(c, x0, x1, y0, y1, top=2):
    """mcon on a horizontal ring side (y0..y1 its li), met1 and vias up to met2."""
    c.cuts("mcon", x0, y0, x1, y1, MCON, MCON_SP)
    c.box("m1", x0 - 0.06, y0 - 0.06, x1 + 0.06, y1 + 0.06)
    if top >= 2:
        c.via1(x0 - 0.1, y0 - 0.3, x1 + 0.1, y1 + 0.06)


# ------------------------------------------------------------------ the MIM array
# Each stage has one array whose columns run D A B B A A B B A D (D a dummy, A the RF_P-topped
# units, B the RF_N-topped ones), so each capacitor pair shares one centroid. The pump rows
# sit below and the aux row on top; bottom plates join on met2 buses, top plates on met4.


COLUMNS = "DABBAABBAD"
BUS, BUS_GAP, NECK, RF_BUS = 0.5, 1.5, 1.0, 1.5  # bottom-plate buses and necks, RF buses


def g_mid(xs):
    """x of the plate gap between columns 5 and 6, over the transistors."""
    return (xs[5] + CAP_W + xs[6]) / 2


def array(c, ax, ay, nets):
    """One stage's capacitors with lower-left capm corner at (ax, ay). nets maps a, b, ga, gb to names.

    Returns the geometry that the routing needs."""
    assert PUMP_UNITS % 4 == 0 and AUX_UNITS % 4 == 0, "4 columns a side"
    pump_rows, aux_rows = PUMP_UNITS // 4, AUX_UNITS // 4
    xs = [ax]
    for prev, col in zip(COLUMNS, COLUMNS[1:]):
        xs.append(xs[-1] + CAP_W + (CAPM_SAME if prev == col else CAPM_OTHER))
    ys = [ay + r * (CAP_L + CAPM_SAME) for r in range(pump_rows)]
    ys += [ys[-1] + CAP_L + CAPM_OTHER + r * (CAP_L + CAPM_SAME) for r in range(aux_rows)]
    pump, aux = ys[:pump_rows], ys[pump_rows:]
    for x in xs:
        for y in ys:
            c.box("capm", x, y, x + CAP_W, y + CAP_L)
            c.cuts("via3", x + CAPM_VIA, y + CAPM_VIA, x + CAP_W - CAPM_VIA, y + CAP_L - CAPM_VIA, VIA3, 1.4)
    # column groups on one plate
    groups, start = [], 0
    for i in range(1, len(COLUMNS) + 1):
        if i == len(COLUMNS) or COLUMNS[i] != COLUMNS[start] or COLUMNS[i] == "D":
            groups.append((COLUMNS[start], xs[start], xs[i - 1] + CAP_W))
            start = i
    g = {"xs": xs, "ys": ys, "groups": groups}
    bottom, top = ay - CAPM_M3, aux[-1] + CAP_L + CAPM_M3
    g["pump_top"] = pump[-1] + CAP_L + CAPM_M3
    g["aux_bottom"] = aux[0] - CAPM_M3
    # RF buses hug the array (met4); the bottom-plate buses lie beyond them (met2), reached by
    # narrow met3 necks, so that little of a bottom plate's wiring faces the other phase
    g["rfn_bus"] = (bottom - RF_BUS - 0.5, bottom - 0.5)
    g["rfp_bus"] = (top + 0.5, top + 0.5 + RF_BUS)
    g["a_bus"] = (bottom - 3.0 - BUS, bottom - 3.0)
    g["b_bus"] = (g["a_bus"][0] - BUS_GAP - BUS, g["a_bus"][0] - BUS_GAP)
    g["gb_bus"] = (top + 3.0, top + 3.0 + BUS)
    g["ga_bus"] = (g["gb_bus"][1] + BUS_GAP, g["gb_bus"][1] + BUS_GAP + BUS)
    g["bottom"], g["top"] = bottom, top
    inner = [grp for grp in groups if grp[0] != "D"]
    g["inner"] = (inner[0][1] - CAPM_M3, inner[-1][2] + CAPM_M3)
    for bus in ("a_bus", "b_bus", "gb_bus", "ga_bus"):
        c.box("m2", g["inner"][0], g[bus][0], g["inner"][1], g[bus][1])
    g["necks"] = {}
    for kind, x0, x1 in groups:
        px0, px1 = x0 - CAPM_M3, x1 + CAPM_M3
        if kind == "D":
            c.box("m3", px0, bottom, px1, top)
            # top plates shorted to the bottom plate in the gaps between units
            for y in ys[:-1]:
                gap = y + CAP_L + (CAPM_SAME if y != pump[-1] else CAPM_OTHER) / 2
                c.cuts("via3", x0 + 0.5, gap - 0.1, x1 - 0.5, gap + 0.1, VIA3, 1.4)
            c.box("m4", x0 + 0.3, ay + 0.3, x1 - 0.3, top - CAPM_M3 - 0.3)
            g["necks"].setdefault("D", []).append(((px0 + px1) / 2 - NECK / 2, (px0 + px1) / 2 + NECK / 2))
            continue
        bus, aux_bus = ("a_bus", "gb_bus") if kind == "A" else ("b_bus", "ga_bus")
        c.box("m3", px0, bottom, px1, g["pump_top"])
        c.box("m3", px0, g["aux_bottom"], px1, top)
        # the necks sit mid-plate, or at the inner edge of the plates beside the transistors
        centre = (px0 + px1) / 2
        neck = (centre - NECK / 2, centre + NECK / 2)
        if abs(px1 - g_mid(xs)) < 1.0:
            neck = (px1 - NECK, px1)
        elif abs(px0 - g_mid(xs)) < 1.0:
            neck = (px0, px0 + NECK)
        c.box("m3", neck[0], g[bus][0], neck[1], bottom)
        c.via2(neck[0], g[bus][0], neck[1], g[bus][1])
        c.box("m3", centre - NECK / 2, top, centre + NECK / 2, g[aux_bus][1])
        c.via2(centre - NECK / 2, g[aux_bus][0], centre + NECK / 2, g[aux_bus][1])
        # top plates: A columns up to the RF_P bus, B columns down to the RF_N bus
        if kind == "A":
            c.box("m4", x0 + 0.3, ay + 0.3, x1 - 0.3, g["rfp_bus"][1])
        else:
            c.box("m4", x0 + 0.3, g["rfn_bus"][0], x1 - 0.3, top - CAPM_M3 - 0.3)
    return g


# ------------------------------------------------------------------ the input resistors


R_PIECES = 2 * int(-(-R_L // (2 * R_PIECE)))


def resistors(c, x0, y0):
    """Two resistors of R_PIECES straight pieces each, side by side; returns their end pads.

    Each piece is R_L / R_PIECES long; the pieces join head to head on met1."""
    length = snap(R_L / R_PIECES)
    pitch = R_PITCH
    count = 2 * R_PIECES
    xs = [x0 + i * pitch for i in range(count)]
    body0, body1 = y0 + HEAD, y0 + HEAD + length
    top = body1 + HEAD
    half = R_W / 2
    for x in xs:
        c.box("poly", x - half, y0, x + half, top)
        c.box("polyres", x - half, body0, x + half, body1)
        for h0, h1 in ((y0, body0), (body1, top)):
            c.box("licon", x - 0.095, h0 + 0.04 if h0 == y0 else h0, x + 0.095, h0 + 2.04 if h0 == y0 else h0 + 2.0)
        c.box("li", x - half, y0, x + half, body0 + 0.08)
        c.box("li", x - half, body1 - 0.08, x + half, top)
        c.cuts("mcon", x - MCON / 2, y0 + 0.1, x + MCON / 2, body0 - 0.1, MCON, MCON_SP)
        c.cuts("mcon", x - MCON / 2, body1 + 0.1, x + MCON / 2, top - 0.1, MCON, MCON_SP)
        c.box("m1", x - 0.13, y0 + 0.04, x + 0.13, body0 - 0.04)
        c.box("m1", x - 0.13, body1 + 0.04, x + 0.13, top - 0.04)
    c.box("rpm", xs[0] - half - RPM_X, y0 - RPM_Y, xs[-1] + half + RPM_X, top + RPM_Y)
    c.box("psdm", xs[0] - half - RPM_X - 0.1, y0 - RPM_Y - 0.1, xs[-1] + half + RPM_X + 0.1, top + RPM_Y + 0.1)
    c.box("npc", xs[0] - half - 0.095, y0 - 0.095, xs[-1] + half + 0.095, top + 0.095)
    # head-to-head joints, alternately at the top and the bottom
    for r in range(2):
        for i in range(R_PIECES - 1):
            a, b = xs[r * R_PIECES + i], xs[r * R_PIECES + i + 1]
            if i % 2 == 0:
                c.box("m1", a - 0.13, top - 1.0, b + 0.13, top - 0.04)
            else:
                c.box("m1", a - 0.13, y0 + 0.04, b + 0.13, y0 + 1.04)
    ends = {"p": xs[0], "v1p": xs[R_PIECES - 1], "v1n": xs[R_PIECES], "n": xs[-1]}
    return ends, (y0, body0), (xs[0] - half - RPM_X - 0.1, y0 - RPM_Y - 0.1, xs[-1] + half + RPM_X + 0.1, top + RPM_Y + 0.1)


# ------------------------------------------------------------------ one stage's transistors


def stage(c, mid, y_top, deep):
    """The transistors of one stage, centred on x = mid, hanging from y_top.

    Nets by role: a, b, ga, gb, g (aux diode gate and drain side, NMOS source), s (PMOS
    source and body). deep: stage 2, whose NMOS sit in deep n-well with their body on g
    and whose aux diodes have wells of their own, each tied to its gate node.
    Returns the x of the straps and trunks and the y where each ends, for the routing."""
    nf = N_NF
    pitch = SD + N_L
    left = mid - (nf * pitch + SD / 2)  # S/D region nf (the shared source) centred on mid
    x_a = (mid - 1.66, mid - 0.66)  # met3 straps to the pump nodes, under the array's plate gap
    x_b = (mid + 0.66, mid + 1.66)
    # the gate straps come down under plates of their own phase: ga under b, gb under a
    x_ga = (mid + 6.0, mid + 7.0)
    x_gb = (mid - 7.0, mid - 6.0)
    x_g = (mid - 9.0, mid - 8.0)
    x_s = (mid + 8.0, mid + 9.0)
    out = {"x_a": x_a, "x_b": x_b, "x_ga": x_ga, "x_gb": x_gb, "x_g": x_g, "x_s": x_s}

    # aux diodes: XB on the left, XA on the right, each in a well and ring of its own
    g_track = (y_top - 0.5, y_top)
    x_ring_top = y_top - 1.2
    x_diff_top = x_ring_top - 0.5 - BAR_GAP - BAR_H
    x_width = (X_NF + 1) * SD + X_NF * X_L
    half_gap = 1.585  # diffusion to the middle: rings 1.97 apart, wells 1.27 (nwell.2a)
    rows = {"gb": Row(c, mid - half_gap - x_width, x_diff_top - X_W / X_NF, X_W / X_NF, [X_L] * X_NF, "p"),
            "ga": Row(c, mid + half_gap, x_diff_top - X_W / X_NF, X_W / X_NF, [X_L] * X_NF, "p")}
    ring_bottom = rows["ga"].y0 - 0.6
    track = (ring_bottom - TAP - 0.6 - BUS, ring_bottom - TAP - 0.6)  # ga and gb, end to end
    x_rings = {}
    for key, row in rows.items():
        pad = row.bar(list(range(X_NF)), "top")
        inner = (row.x0 - 0.6, ring_bottom, row.x1 + 0.6, x_ring_top)
        outer = ring(c, *inner, "n")
        x_rings[key] = (inner, outer)
        c.box("nwell", outer[0] - WELL_EN, outer[1] - WELL_EN, outer[2] + WELL_EN, outer[3] + WELL_EN)
        # gate side (even regions) up to the gate pad, then on met2 to the g track
        c.box("m1", row.centre(0) - 0.13, pad[1], row.centre(X_NF) + 0.13, pad[3])
        for k in range(0, X_NF + 1, 2):
            row.strip(k, row.y0 + 0.04, pad[1])
        c.via1(pad[0], pad[1], pad[2], pad[3])
        c.box("m2", pad[0], pad[1], pad[2], g_track[1])
        # gate-node side (odd regions) down to its track; in stage 2 the ring ties on there
        for k in range(1, X_NF + 1, 2):
            xk = row.centre(k)
            row.strip(k, track[0], row.y1 - 0.04)
            c.via1(xk - 0.13, track[0], xk + 0.13, track[1])
            if deep:
                c.cuts("mcon", xk - MCON / 2, ring_bottom - TAP, xk + MCON / 2, ring_bottom, MCON, MCON_SP)
        row.finish()
    c.box("m2", x_g[0], g_track[0], rows["ga"].x1, g_track[1])
    c.via2(x_g[0], g_track[0], x_g[1], g_track[1])
    out["g_top"] = g_track[1]

    # gate pull-ups below, in the middle: gb | UB | s | UA | ga
    u_ring_top = track[0] - 0.9
    u_diff_top = u_ring_top - 0.5 - BAR_GAP - BAR_H
    width = 3 * SD + 2 * U_L
    urow = Row(c, mid - width / 2, u_diff_top - U_W, U_W, [U_L, U_L], "p")
    ub = urow.bar([0], "top")
    ua = urow.bar([1], "top")
    urow.finish()
    u_inner = (urow.x0 - 0.6, urow.y0 - 0.6, urow.x1 + 0.6, u_ring_top)
    u_outer = ring(c, *u_inner, "n")
    c.box("nwell", u_outer[0] - WELL_EN, u_outer[1] - WELL_EN, u_outer[2] + WELL_EN, u_outer[3] + WELL_EN)
    for k, gpad, net in ((0, ub, "gb"), (2, ua, "ga")):
        xk = urow.centre(k)
        urow.strip(k, urow.y0 + 0.04, track[1])
        c.box("m1", min(xk - 0.13, gpad[0]), gpad[1], max(xk + 0.13, gpad[2]), track[1])
        c.via1(min(xk - 0.13, gpad[0]), track[0], max(xk + 0.13, gpad[2]), track[1])
    ends = {"gb": urow.centre(0) + 0.13, "ga": urow.centre(2) - 0.13}
    c.box("m2", x_gb[0], track[0], max(ends["gb"], ub[2]), track[1])
    c.box("m2", min(ends["ga"], ua[0]), track[0], x_ga[1], track[1])
    c.via2(x_gb[0], track[0], x_gb[1], track[1])
    c.via2(x_ga[0], track[0], x_ga[1], track[1])
    out["ga_y"], out["gb_y"] = track, track
    # pull-up sources and well: down to the ring, out on met2 to the s trunk
    xk = urow.centre(1)
    urow.strip(1, u_inner[1] - TAP - 0.45, urow.y1 - 0.04)
    c.cuts("mcon", xk - MCON / 2, u_inner[1] - TAP, xk + MCON / 2, u_inner[1], MCON, MCON_SP)
    s_stub = (u_inner[1] - TAP - 0.45, u_inner[1] - TAP - 0.05)
    c.via1(xk - 0.2, s_stub[0], xk + 0.2, s_stub[1])
    c.box("m2", xk - 0.2, s_stub[0], x_s[1], s_stub[1])
    c.via2(x_s[0], s_stub[0], x_s[1], s_stub[1])
    out["s_top"] = s_stub[1]
    if not deep:
        # stage 1: the aux diode wells on s too, tied at mid-height of their rings
        ym = (rows["ga"].y0 + rows["ga"].y1) / 2
        for key in ("gb", "ga"):
            inner, outer = x_rings[key]
            for xa, xb in ((outer[0], inner[0]), (inner[2], outer[2])):
                c.cuts("mcon", xa, ym - 0.2, xb, ym + 0.2, MCON, MCON_SP)
                c.via1(xa - 0.1, ym - 0.3, xb + 0.1, ym + 0.3)
        c.box("m2", x_rings["gb"][1][2] - 0.27, ym - 0.3, x_s[1], ym + 0.3)
        c.via2(x_s[0], ym - 0.3, x_s[1], ym + 0.3)
        out["s_top"] = ym + 0.3
    well_bottom = u_outer[1] - WELL_EN

    # main PMOS pair: A on the left (gates top), B on the right (gates bottom)
    p_top = well_bottom - 1.27 - WELL_EN - TAP - 1.4  # nwell.2a between the wells
    prow = Row(c, left, p_top - BAR_GAP - BAR_H - P_W / P_NF, P_W / P_NF, [P_L] * (2 * nf), "p")
    pa = prow.bar(list(range(nf)), "top")
    pb = prow.bar(list(range(nf, 2 * nf)), "bottom")
    prow.finish()
    pin = drains_and_sources(c, prow, nf)
    p_ring = (prow.x0 - 0.7, pb[1] - 1.1, prow.x1 + 0.7, pa[3] + 1.1)
    outer = ring(c, *p_ring, "n")
    c.box("nwell", outer[0] - WELL_EN, outer[1] - WELL_EN, outer[2] + WELL_EN, outer[3] + WELL_EN)
    ring_pads(c, outer, p_ring, pin["s"])
    c.box("m2", pin["s"][0], pin["s"][1], x_s[1], pin["s"][3])
    c.via2(x_s[0], pin["s"][1], x_s[1], pin["s"][3])
    c.via2(*pin["a"])
    c.via2(*pin["b"])
    # gate A (top left) to ga, gate B (bottom right) to gb
    gate_link(c, pa, x_ga)
    gate_link(c, pb, x_gb)
    out["y_pa"] = pa[1] - 0.06
    out["y_pb"] = pb[1] - 0.06
    out["y_pd"] = pin["a"][1]
    well_bottom = outer[1] - WELL_EN

    # main NMOS pair, same columns as the PMOS pair
    n_gap = DNW_TO_WELL + DNW_OUT + 2.0 if deep else 1.0
    n_top = well_bottom - n_gap - TAP - 1.4
    nrow = Row(c, left, n_top - BAR_GAP - BAR_H - N_W / N_NF, N_W / N_NF, [N_L] * (2 * nf), "n", lvt=True)
    na = nrow.bar(list(range(nf)), "top")
    nb = nrow.bar(list(range(nf, 2 * nf)), "bottom")
    nrow.finish()
    pin = drains_and_sources(c, nrow, nf)
    n_ring = (nrow.x0 - 0.7, nb[1] - 1.1, nrow.x1 + 0.7, na[3] + 1.1)
    outer = ring(c, *n_ring, "p")
    ring_pads(c, outer, n_ring, pin["s"])
    c.box("m2", x_g[0], pin["s"][1], pin["s"][2], pin["s"][3])
    c.via2(x_g[0], pin["s"][1], x_g[1], pin["s"][3])
    c.via2(*pin["a"])
    c.via2(*pin["b"])
    # cross-coupling: gate A (top left) to b, gate B (bottom right) to a
    gate_link(c, na, x_b)
    gate_link(c, nb, x_a)
    out["y_na"] = pin["b"][1]
    out["y_nb"] = nb[1] - 0.06
    bottom = outer[1]
    if deep:
        # deep n-well under the ring, an nwell ring over its edge tied to s
        dnw = (outer[0] - 0.5 - DNW_IN - 0.2, outer[1] - 0.5 - DNW_IN - 0.2, outer[2] + 0.5 + DNW_IN + 0.2, outer[3] + 0.5 + DNW_IN + 0.2)
        c.box("dnwell", *dnw)
        w_out = (dnw[0] - DNW_OUT - 0.1, dnw[1] - DNW_OUT - 0.1, dnw[2] + DNW_OUT + 0.1, dnw[3] + DNW_OUT + 0.1)
        w_in = (dnw[0] + DNW_IN + 0.1, dnw[1] + DNW_IN + 0.1, dnw[2] - DNW_IN - 0.1, dnw[3] - DNW_IN - 0.1)
        for side in ((w_out[0], w_out[1], w_out[2], w_in[1]), (w_out[0], w_in[3], w_out[2], w_out[3]),
                     (w_out[0], w_in[1], w_in[0], w_in[3]), (w_in[2], w_in[1], w_out[2], w_in[3])):
            c.box("nwell", *side)
        mid_ring = ((w_out[0] + w_in[0]) / 2, (w_out[1] + w_in[1]) / 2, (w_out[2] + w_in[2]) / 2, (w_out[3] + w_in[3]) / 2)
        t_in = (mid_ring[0] + TAP / 2, mid_ring[1] + TAP / 2, mid_ring[2] - TAP / 2, mid_ring[3] - TAP / 2)
        t_out = ring(c, *t_in, "n")
        # tie on the right side, out to s
        yb = (n_ring[1] + n_ring[3]) / 2
        c.cuts("mcon", t_in[2], yb - 0.5, t_out[2], yb + 0.5, MCON, MCON_SP)
        c.box("m1", t_in[2] - 0.06, yb - 0.56, t_out[2] + 0.06, yb + 0.56)
        c.via1(t_in[2] - 0.06, yb - 0.56, t_out[2] + 0.06, yb + 0.56)
        c.box("m2", t_in[2] - 0.06, yb - 0.56, x_s[1], yb + 0.56)
        c.via2(x_s[0], yb - 0.56, x_s[1], yb + 0.56)
        bottom = w_out[1]
        out["x_span"] = (w_out[0], w_out[2])
    out["y_ns"] = pin["s"][1]
    out["y_ps"] = None
    out["bottom"] = bottom
    return out


def drains_and_sources(c, row, nf):
    """met1 on every S/D region; sources (even) to a met2 bar low in the strip, drains of A (left)
    and of B (right) to met2 bars high in it. Returns the bars."""
    y0, y1, w = row.y0, row.y1, row.w
    s_bar = (y0 + 0.2 * w, y0 + 0.2 * w + 0.6)
    d_bar = (y1 - 0.2 * w - 0.6, y1 - 0.2 * w)
    for k in range(2 * nf + 1):
        row.strip(k, y0 + 0.04, y1 - 0.04)
        bar = s_bar if k % 2 == 0 else d_bar
        xk = row.centre(k)
        c.via1(xk - 0.13, bar[0], xk + 0.13, bar[1])
    s = c.box("m2", row.x0 - 0.4, s_bar[0], row.x1 + 0.4, s_bar[1])
    a = c.box("m2", row.centre(1) - 0.13, d_bar[0], row.centre(nf - 1) + 0.13, d_bar[1])
    b = c.box("m2", row.centre(nf + 1) - 0.13, d_bar[0], row.centre(2 * nf - 1) + 0.13, d_bar[1])
    return {"s": s, "a": a, "b": b}


def ring_pads(c, outer, inner, s_bar):
    """Tie the ring's left and right sides to the source bar that crosses them."""
    for x0, x1 in ((outer[0], inner[0]), (inner[2], outer[2])):
        c.cuts("mcon", x0, s_bar[1] + 0.1, x1, s_bar[3] - 0.1, MCON, MCON_SP)
        c.box("m1", x0 - 0.06, s_bar[1], x1 + 0.06, s_bar[3])
        c.via1(x0 - 0.06, s_bar[1], x1 + 0.06, s_bar[3])


def gate_link(c, pad, strap):
    """A gate's met1 pad up to met2, across to a met3 strap."""
    x0, y0, x1, y1 = pad
    c.via1(x0, y0, x1, y1)
    c.box("m2", min(x0, strap[0]), y0, max(x1, strap[1]), y1)
    c.via2(strap[0], y0, strap[1], y1)


# ------------------------------------------------------------------ the whole core


def build():
    c = Canvas("lp_rectifier")
    names = [{"a": "a1", "b": "b1", "ga": "ga1", "gb": "gb1", "g": "GND", "s": "v1"},
             {"a": "a2", "b": "b2", "ga": "ga2", "gb": "gb2", "g": "v1", "s": "VOUT"}]
    width = sum(CAP_W for _ in COLUMNS) + sum(CAPM_SAME if p == q else CAPM_OTHER for p, q in zip(COLUMNS, COLUMNS[1:]))
    gap = max(16.0, (2 * R_PIECES - 1) * R_PITCH + R_W + 2 * RPM_X + 8.0)  # resistors between the arrays
    origins = [0.0, width + gap]
    arrays = [array(c, x, 0.0, n) for x, n in zip(origins, names)]
    g0 = arrays[0]
    bottom, top = g0["bottom"], g0["top"]

    # RF buses on met4: RF_N below the arrays, RF_P above
    x_left, x_right = origins[0] + 0.3, origins[1] + width - 0.3
    rfn = c.box("m4", x_left, g0["rfn_bus"][0], x_right, g0["rfn_bus"][1])
    rfp = c.box("m4", x_left, g0["rfp_bus"][0], x_right, g0["rfp_bus"][1])

    # resistors between the arrays
    rx = width + gap / 2 - (2 * R_PIECES - 1) * R_PITCH / 2
    ends, (ry0, _), rbox = resistors(c, rx, bottom + 1.6)
    pad = lambda x: (x - 0.13, ry0 + 0.04, x + 0.13, ry0 + 1.04)  # noqa: E731
    # RF_P: from its end up to met4, which drops from the RF_P bus
    x = ends["p"]
    c.stack(4, x - 0.5, ry0 - 1.6, x + 0.5, ry0 - 0.6)
    c.box("m1", x - 0.13, ry0 - 1.6, x + 0.13, ry0 + 1.04)
    c.box("m4", x - 0.5, ry0 - 1.6, x + 0.5, g0["rfp_bus"][0])
    # RF_N: its end up to met4 and down to the RF_N bus
    x = ends["n"]
    c.stack(4, x - 0.5, ry0 - 1.6, x + 0.5, ry0 - 0.6)
    c.box("m1", x - 0.13, ry0 - 1.6, x + 0.13, ry0 + 1.04)
    c.box("m4", x - 0.5, g0["rfn_bus"][1], x + 0.5, ry0 - 0.6)
    # v1: the two inner ends, joined, down on met3
    xa, xb = ends["v1p"], ends["v1n"]
    c.box("m1", xa - 0.13, ry0 - 1.6, xb + 0.13, ry0 + 1.04)
    xv = (xa + xb) / 2
    c.stack(3, xv - 0.5, ry0 - 1.6, xv + 0.5, ry0 - 0.6)

    # transistors under each array, centred under the plate gap between columns 5 and 6
    stages = []
    for n, (g, nm) in enumerate(zip(arrays, names)):
        xs = g["xs"]
        mid = g_mid(xs)
        s = stage(c, mid, g["b_bus"][0] - 2.5, deep=(n == 1))
        s["mid"] = mid
        stages.append(s)
        # pump straps: a from the a bus, b from the b bus, down on met3
        c.box("m3", s["x_a"][0], s["y_nb"], s["x_a"][1], g["a_bus"][1])
        c.box("m3", s["x_b"][0], s["y_na"], s["x_b"][1], g["b_bus"][1])
        # ga, gb: from their buses above the array down on met1 under it, then met3
        for key, bus in (("x_ga", "ga_bus"), ("x_gb", "gb_bus")):
            xl, xr = s[key]
            xm = (xl + xr) / 2
            c.via1(xm - 0.2, g[bus][0], xm + 0.2, g[bus][1])
            turn = g["b_bus"][0] - 1.4
            c.box("m1", xm - 0.2, turn, xm + 0.2, g[bus][1])
            c.stack(3, xl, turn, xr, turn + 0.8)
            low = s["y_pa"] if key == "x_ga" else s["y_pb"]
            c.box("m3", xl, low, xr, turn + 0.8)

    # rails along the bottom, met2: GND, v1, VOUT from the top down
    low = min(s["bottom"] for s in stages) - 2.0
    rails = {}
    x0r, x1r = origins[0] - CAPM_M3, origins[1] + width + CAPM_M3
    for k, net in enumerate(("GND", "v1", "VOUT")):
        y1 = low - k * 2.0
        rails[net] = (y1 - 1.5, y1)
        c.box("m2", x0r, y1 - 1.5, x1r, y1)
    # trunks: g and s of each stage, met3 down to their rails
    for s, nm in zip(stages, names):
        for key, ystart in (("x_g", s["g_top"]), ("x_s", s["s_top"])):
            net = nm["g" if key == "x_g" else "s"]
            xl, xr = s[key]
            c.box("m3", xl, rails[net][0], xr, ystart)
            c.via2(xl, rails[net][0], xr, rails[net][1])
    # v1 from the resistors
    c.box("m3", xv - 0.5, rails["v1"][0], xv + 0.5, ry0 - 0.6)
    c.via2(xv - 0.5, rails["v1"][0], xv + 0.5, rails["v1"][1])
    # dummy columns: their plates run down to the GND rail
    for g in arrays:
        for x0, x1 in g["necks"]["D"]:
            c.box("m3", x0, rails["GND"][0], x1, g["bottom"])
            c.via2(x0, rails["GND"][0], x1, rails["GND"][1])

    # ports and inner nets
    c.label("m4.label", "RF_P", (rfp[0] + rfp[2]) / 2, (rfp[1] + rfp[3]) / 2)
    c.label("m4.label", "RF_N", (rfn[0] + rfn[2]) / 2, (rfn[1] + rfn[3]) / 2)
    for net in ("GND", "VOUT"):
        c.label("m2.label", net, x0r + 1.0, sum(rails[net]) / 2)
    c.label("m2.label", "v1", x0r + 1.0, sum(rails["v1"]) / 2)
    for g, nm in zip(arrays, names):
        for key in ("a", "b", "ga", "gb"):
            c.label("m2.label", nm[key], g["inner"][0] + 1.0, sum(g[key + "_bus"]) / 2)
    box = c.cell.bounding_box()
    c.box("boundary", box[0][0], box[0][1], box[1][0], box[1][1])
    return c


def main():
    c = build()
    lib = gdstk.Library("lp_rectifier", unit=1e-6, precision=1e-9)
    lib.add(c.cell)
    out = ROOT / "build" / "gds" / "lp_rectifier.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    (x0, y0), (x1, y1) = c.cell.bounding_box()
    print(f"{out.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    picture(c.cell, ROOT / "doc" / "lp_rectifier_layout.png")


# ------------------------------------------------------------------ picture


SHOWN = [("nwell", "#d8e8d0"), ("dnwell", "#c8d8f0"), ("diff", "#3a9a3a"), ("tap", "#8ac08a"), ("poly", "#c03030"),
         ("li", "#7a4fa0"), ("m1", "#3050c0"), ("m2", "#b08a20"), ("m3", "#20a0a0"), ("capm", "#e07040"), ("m4", "#a060c0")]


def picture(cell, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    (x0, y0), (x1, y1) = cell.bounding_box()
    fig = plt.figure(figsize=(6.4, 6.4 * (y1 - y0) / (x1 - x0) + 0.3), dpi=100)
    ax = fig.add_axes([0, 0, 1, 1])
    by_layer = {}
    for polygon in cell.polygons:
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    alpha = {"m4": 0.25, "capm": 0.35, "m3": 0.35}
    for name, colour in SHOWN:
        shapes = by_layer.get(L[name], [])
        if shapes:
            ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha.get(name, 0.6)))
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.axis("off")
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main())
