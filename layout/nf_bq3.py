"""nf_bq3, drawn: the Q = 6.51 biquad of newel-follower on IHP SG13G2, with the kit's PCells.

Run from the repository root (make layout):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/nf_bq3.py
It writes build/gds/nf_bq3.gds. Device sizes come from the schematic (cells/nf_bq3.spice and the
cells/nf_bank.spice subcircuits it uses, read by layout/netlist.py); where they sit and how they
are wired is written here, by role:

  floorplan, top to bottom, with one channel of vertical Metal3 spines on the left that carries
  every net joining two blocks or leaving the cell, but D, G2 and F of each side, whose spines
  run beside their devices (local spines: their capacitance sets Q, layout/NOTES.md):
    decoder rows    the static-CMOS trim decoder (NMOS row, PMOS row)
    core rows       what CORE_ROWS does not name (the bias resistors; the input neutraliser,
                    a cap_cmim row, with their BWB switches in an NMOS row); then, by role:
                    matched pairs common-centroid
                    (ABBA along the row, one dummy at each end) with their own bias devices
                    (current sources with their diode) in the pair's middle; each side's divider
                    RA, CA, CB, RB as one chain, G2 joint short, under the M2 row
    C_D array       the D-to-O capacitor units, common-centroid, with a dummy ring; each side
                    under one top plate whose bus meets its local spine, so D stays short
    C_D switches    one NMOS per capacitor, ordered as their units' columns
    C_O array       the O-to-ground units, P and N columns interleaved
    C_O switches
  A device row: units (PCell fingers) side by side on one baseline; each unit's gate, source and
  drain come out as Metal1 bars (gate and source below, drain above) and Metal1 stubs drop from
  them to horizontal Metal2 tracks, one track per net and direction; a tap strip (substrate, or
  n-well in a PMOS row) at the top and the bottom of the row, outside the tracks, on a supply rail;
  in an NMOS row whose strips lie too far apart to reach every part of every device within
  LU_REACH (the C_O switches under their many drain tracks), p+ columns between the units join the
  two strips (the kit's LU.b; layout/latchup.py checks each part of the diffusion).
  A capacitor array: cap_cmim units of one size (an even count a capacitor), in columns; each
  capacitor's units in pairs mirrored through the centre of its side's columns (so each has its
  centroid there); a shorted dummy at both ends of every column and a dummy column at both sides
  (on VSS). Top plates: C_O one TopMetal1 strip a column, P strips on a TopMetal1 bus, N strips
  (through their end dummies) on a Metal5 bus above it; C_D one plate a side. Bottom plates: a
  Metal5 tab from each unit to a Metal4 track in the gap to the column's right; the tracks drop
  to the switch row below.
The internal nets the benches probe are labelled with the schematic's names (D, O, M2's gate,
F of each side, as they exist in the schematic); every port is labelled on its spine.
"""
import hashlib
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402

SCHEMATIC = os.environ.get("NF_BQ3_SCHEMATIC", "cells/nf_bq3.spice")
OUT = os.environ.get("NF_BQ3_GDS", "build/gds/nf_bq3.gds")
CELL = "nf_bq3"

# --- roles: the schematic's names for the nets and devices that the floorplan places ---
SIDES = ("P", "N")
D_NETS = ("DP", "DN")          # the loop node D of each side (C_D's top plate)
O_NETS = ("OUTP", "OUTN")      # the output O of each side (C_O's top plate)
PROBED = ("DP", "DN", "OUTP", "OUTN", "G2P", "G2N", "FP", "FN", "GFP", "GFN")  # labelled when they exist
# core rows, top to bottom: each a list of device stems (the schematic's name without the side
# letter P/N for a pair); what the list does not name goes into rows by kind at the end
CORE_ROWS = [
    # (stem of a P/N pair, the single devices set in the pair's middle), top to bottom; a name
    # the schematic lacks is skipped; devices that no row names are drawn in rows above these
    [("XMT", ["XMPC", "XMPB", "XMPR", "XMPNC", "XMPVS"])],  # top sources, interdigitated, with the IB diode and its copies
    [("XMTC", ["XMPV", "XMPCD"])],         # top cascodes, with the PMOS bias diodes
    [("XM1", [])],                         # input followers (F, O)
    [("XMB", [])],                         # boosters (gate F, drain GF), common-centroid, beside the fold
    [("XMF", ["XMPV"])],                   # fold common gates (F, D; gate GF), with the diode that sets VPF
    [("XMNB", [])],                        # booster sinks (GF), under the fold
    [("XMS", ["XMND", "XMNV", "XMNC"])],   # sinks, interdigitated with the NB diode and its copies
    [("XMSC", ["XMNCD"])],                 # sink cascodes (D), with the VNC diode
    [("XM2", ["XM2R"])],                   # loop devices (G2 or D, O), with the replica that sets VBL
    # M2's degeneration; a side's divider D -> G2 -> VBL as one chain (RA, CA, CB, RB; * = turned
    # so that G2 comes out below), its G2 joint short
    [("XR2", []), (("XRA", "XCA", "XCB*", "XRB*"), "P")],
    [(("XRA", "XCA", "XCB*", "XRB*"), "N")],   # the N side's chain in its own row, its joint under P's
]
# nets whose two sides' coupling, or whose capacitance, moves Q (architecture, rule 3): their
# tracks and spines keep the two sides apart
SENSITIVE = [("DP", "DN"), ("G2P", "G2N"), ("FP", "FN"), ("GFP", "GFN")]
RES_SEG = 25.0   # a longer rppd is drawn as an odd number of straight segments in series

# --- geometry (um) ---
GRID = 0.005
TRACK_W, TRACK_P = 0.4, 0.9        # Metal2 tracks in rows (as wide as a via pad: no notches)
SUP_W = 0.8                        # supply tracks
SPINE_W, SPINE_P = 0.4, 1.0        # Metal3 spines in the channel
UNIT_GAP = 0.6                     # between units of a row
ROW_GAP = 2.0                      # between rows
FINGER_MAX = 10.0                  # W/ng <= 10 um (the kit's model range)
LU_REACH = 19.0                    # every part of N+ Activ within this of a substrate tie (the kit's
                                   # LU.b allows 20 um; 1 um kept in hand)

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0)}
METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
       ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1"}

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell(CELL)
LI = {name: ly.layer(*ld) for name, ld in LAYERS.items()}


def g(v):
    return int(round(v / GRID)) * int(round(GRID * 1000))


DRY = [False]      # a dry pass places nothing: it only finds where the rows' stubs fall
STUBS = {}         # net: the x of its stubs in the rows (from the dry pass)
STACKS = []        # x of the via stacks through Metal3 in the rows (a local spine keeps clear)


def box(layer, x1, y1, x2, y2):
    if DRY[0]:
        return
    top.shapes(LI[layer]).insert(db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def label(layer, text, x, y):
    if DRY[0]:
        return
    lay = ly.layer(LAYERS[layer][0], 25)
    top.shapes(lay).insert(db.Text(text, db.Trans(g(x), g(y))))


def via(lower, upper, x, y):
    """A via from metal lower to metal upper at (x, y), with a landing pad on each metal."""
    i, j = METAL.index(lower), METAL.index(upper)
    for a, b in zip(METAL[i:j], METAL[i + 1:j + 1]):
        name = VIA[a, b]
        if name == "TopVia1":
            box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
            box("Metal5", x - 0.36, y - 0.36, x + 0.36, y + 0.36)
            box("TopMetal1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        else:
            box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            for m in (a, b):
                h = 0.155 if m == "Metal1" else 0.2
                box(m, x - h, y - h, x + h, y + h)


_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return _pcells[key]


def place(cell, x, y):
    if DRY[0]:
        return
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(g(x), g(y))))


def um(v):
    return f"{v * 1e6:.4f}".rstrip("0").rstrip(".") + "u"


# ---------------------------------------------------------------- units of a row
class Unit:
    """A thing in a row: width, extent above and below the baseline, terminals {key: net} and a
    draw(x, y) that returns {key: (x of its stub, y where the stub starts, 'up' or 'down')}."""
    width = top_ext = bot_ext = 0.0
    nets = {}
    name = ""


class Mos(Unit):
    """One PCell of ng fingers of width wf, its gate, source and drain brought out as bars."""

    def __init__(self, kind, wf, l, ng, nets, name, dummy=False):
        wf = round(wf / 0.005) * 0.005 if wf >= 0.3 else round(wf / 0.01) * 0.01
        self.kind, self.wf, self.l, self.ng, self.name, self.dummy = kind, wf, l, int(ng), name, dummy
        self.nets = {"s": nets[2]} if dummy else dict(zip("dgs", nets[:3]))
        self.cell = pcell(kind, w=um(wf * self.ng * 1e-6), l=um(l * 1e-6), ng=str(self.ng))
        # where the PCell put its diffusion, source/drain strips and gate fingers
        act = self.cell.dbbox_per_layer(LI["Activ"])
        self.ox, self.oy, self.h = act.left, act.bottom, act.height()
        strips, polys = set(), set()
        it = self.cell.begin_shapes_rec(LI["Metal1"])
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans())
            strips.add((b.left / 1000 - self.ox, b.right / 1000 - self.ox))
            it.next()
        it = self.cell.begin_shapes_rec(LI["GatPoly"])
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans())
            polys.add((b.left / 1000 - self.ox, b.right / 1000 - self.ox, b.bottom / 1000 - self.oy))
            it.next()
        self.strips = sorted(strips)
        self.polys = sorted(polys)
        self.active_w = act.width()
        self.poly_l = self.polys[0][0]
        self.poly_r = self.polys[-1][1]
        self.bar_r = max(self.poly_r, self.poly_l + 0.60)
        self.width = max(self.active_w, self.bar_r)
        self.top_ext, self.bot_ext = self.h + 0.60, 1.30

    def draw(self, x, y):
        wf = self.h
        place(self.cell, x - self.ox, y - self.oy)
        strips = [x + a for a, b in self.strips]
        sw = self.strips[0][1] - self.strips[0][0]
        for a, b, bot in self.polys:                         # gates down to the poly bar
            box("GatPoly", x + a, y + bot, x + b, y - 0.90)
        box("GatPoly", x + self.poly_l, y - 1.30, x + self.bar_r, y - 0.90)
        gx1, gx2 = max(x + self.poly_l, strips[0] + sw + 0.22), x + self.bar_r
        n = max(1, int((gx2 - gx1 - 0.10) // 0.36))
        c0 = (gx1 + gx2) / 2 - (n - 1) * 0.18
        for k in range(n):
            box("Cont", c0 + k * 0.36 - 0.08, y - 1.18, c0 + k * 0.36 + 0.08, y - 1.02)
        box("Metal1", gx1, y - 1.30, gx2, y - 0.90)
        src, drn = strips[0::2], strips[1::2]
        for sx in src:
            box("Metal1", sx, y + 0.1, sx + sw, y - 0.60)
        box("Metal1", src[0], y - 0.60, src[-1] + sw, y - 0.30)
        for dx in drn:
            box("Metal1", dx, y + wf - 0.1, dx + sw, y + wf + 0.30)
        box("Metal1", drn[0], y + wf + 0.30, drn[-1] + sw, y + wf + 0.60)
        if self.dummy:                                       # gate, source and drain shorted
            box("Metal1", x + 0.07, y - 1.30, x + self.width - 0.05, y + wf + 0.60)
            return {"s": (src[0] + sw / 2, y - 0.60, "down")}
        return {"d": ((drn[0] + drn[-1] + sw) / 2, y + wf + 0.60, "up"),
                "s": (src[0] + sw / 2, y - 0.60, "down"),
                "g": ((gx1 + gx2) / 2, y - 1.30, "down")}


class Res(Unit):
    """An rppd as an odd number k of straight segments (b = 0) in series, side by side, joined by
    Metal1 at alternate ends: the first node at the first segment's top, the second at the last
    segment's bottom. Series segments of one width are one resistor to LVS."""

    def __init__(self, w, l, nets, name, mirror=False):
        self.mirror = mirror
        self.k = max(1, math.ceil(l / RES_SEG))
        self.k += self.k % 2 == 0
        self.w, self.l, self.name = w, round(l / self.k / 0.005) * 0.005, name
        self.nets = {"d": nets[1], "s": nets[0]} if mirror else {"d": nets[0], "s": nets[1]}
        self.pitch = w + 1.0
        self.width, self.top_ext, self.bot_ext = self.k * self.pitch - 0.6, self.l + 0.43, 0.61

    def draw(self, x, y):
        w, l = self.w, self.l
        for j in range(self.k):
            place(pcell("rppd", w=um(w * 1e-6), l=um(l * 1e-6), b="0"), x + 0.2 + j * self.pitch, y)
        for j in range(self.k - 1):
            yl = y - 0.43 if (j % 2 == 0) != self.mirror else y + l + 0.13
            box("Metal1", x + 0.22 + j * self.pitch, yl, x + 0.18 + w + (j + 1) * self.pitch, yl + 0.3)
        c0 = x + 0.2 + w / 2
        c1 = c0 + (self.k - 1) * self.pitch
        if self.mirror:     # the second node at the first segment's bottom, the first at the last's top
            return {"d": (c1, y + l + 0.43, "up"), "s": (c0, y - 0.43, "down")}
        return {"d": (c0, y + l + 0.43, "up"), "s": (c1, y - 0.43, "down")}


class Cap(Unit):
    """A core capacitor (not part of a bank): square units of at most 70 um side in a column on
    one Metal5 plate, one TopMetal1 strip; top plate (first node) out above, bottom below."""

    def __init__(self, w, l, nets, name, mirror=False):
        area = w * l
        self.n = max(1, math.ceil(area / 4900.0))
        self.side = round(math.sqrt(area / self.n), 2)
        self.mirror = mirror    # mirrored: the top plate comes out below, the bottom plate above
        self.name = name
        self.nets = {"d": nets[1], "s": nets[0]} if mirror else {"d": nets[0], "s": nets[1]}
        self.width = self.side + 2.4
        self.top_ext = self.n * (self.side + 2.0) + 4.0
        self.bot_ext = 3.6

    def draw(self, x, y):
        s, cx = self.side, x + 1.2 + self.side / 2
        for k in range(self.n):
            place(pcell("cmim", w=um(s * 1e-6), l=um(s * 1e-6)), x + 1.2, y + k * (s + 2.0))
        ytop = y + (self.n - 1) * (s + 2.0) + s
        box("Metal5", x + 0.6, y - 0.6, x + 1.8 + s, ytop + 0.6)        # one bottom plate
        box("TopMetal1", x + 1.16, y - 0.04, x + 1.24 + s, ytop + 0.04)  # one top plate
        STACKS.append(cx)
        if self.mirror:
            box("TopMetal1", cx - 0.82, y, cx + 0.82, y - 3.2)
            via("Metal1", "TopMetal1", cx, y - 2.6)                      # the top plate out, below
            box("Metal5", x + 0.6, ytop + 0.6, x + 1.8 + s, ytop + 2.0)
            via("Metal1", "Metal5", cx, ytop + 1.6)                      # the bottom plate out, above
            return {"d": (cx, ytop + 1.6, "up"), "s": (cx, y - 2.6, "down")}
        box("TopMetal1", cx - 0.82, ytop, cx + 0.82, ytop + 3.2)
        via("Metal1", "TopMetal1", cx, ytop + 2.6)                       # the top plate out
        box("Metal5", x + 0.6, y - 0.6, x + 1.8 + s, y - 2.0)
        via("Metal1", "Metal5", cx, y - 1.6)                             # the bottom plate out
        return {"d": (cx, ytop + 2.6, "up"), "s": (cx, y - 1.6, "down")}


class Tie(Unit):
    """A substrate tie across an NMOS row: a p+ column from the bottom tap strip to the top one,
    contacted along its length, its Metal1 joined to both strips' (VSS). Set in rows whose two
    strips are too far apart to reach every part of every device (Row.with_ties)."""
    width = 0.9

    def __init__(self):
        self.nets, self.name, self.span = {}, "tie", None

    def draw(self, x, y):
        lo, hi = self.span                                   # the two strips' centres
        box("Activ", x + 0.2, lo - 0.25, x + 0.7, hi + 0.25)
        box("pSD", x, lo - 0.45, x + 0.9, hi + 0.45)
        box("Metal1", x + 0.25, lo, x + 0.65, hi)
        yc = lo + 0.6
        while yc < hi - 0.55:
            box("Cont", x + 0.37, yc - 0.08, x + 0.53, yc + 0.08)
            yc += 0.36
        return {}


# ---------------------------------------------------------------- rows, channel, drops
class Channel:
    """Vertical Metal3 spines on the left, one a net; every block's tracks of that net reach it."""

    def __init__(self, nets, supplies):
        self.x = {}
        x = 1.0
        for net in supplies:
            self.x[net] = x + 1.0
            x += 3.0
        for net in nets:
            if net not in self.x:
                x += 2.0 if net in [m for pair in SENSITIVE for m in pair] else 0
                self.x[net] = x
                x += SPINE_P
        self.right = x + 1.0
        self.taps = {net: [] for net in self.x}
        self.supplies = supplies
        self.local = {}

    def width(self, net):
        return 2.0 if net in self.supplies else SPINE_W

    def join(self, net, y, layer):
        """A via from a horizontal wire on layer (Metal2, Metal4 or Metal5) to the spine at y."""
        x = self.x[net]
        if layer == "Metal2":
            via("Metal2", "Metal3", x, y)
        else:
            via("Metal3", layer, x, y)
        self.taps.setdefault(net, []).append(y)

    def draw(self, labels):
        for net, x in self.x.items():
            ys = self.taps[net]
            if not ys:
                continue
            w = self.width(net) / 2
            box("Metal3", x - w, min(ys) - 0.5, x + w, max(ys) + 0.5)
            if net in labels:
                label("Metal3", net, x, max(ys))


def spread(nets):
    """Track order: the P sides of the sensitive nets first, the N sides last (a net's coupling to
    its other side damps the differential Q as twice a capacitance to ground)."""
    ps = [p for p, n in SENSITIVE]
    ns = [n for p, n in SENSITIVE]
    return [x for x in nets if x in ps] + [x for x in nets if x not in ps + ns] + [x for x in nets if x in ns]


def first_n(nets):
    """The first N-side sensitive net of a list that also holds a P-side one (a gap goes before it)."""
    ps = {p for p, n in SENSITIVE}
    ns = [x for x in nets if x in {n for p, n in SENSITIVE}]
    return ns[0] if ns and ps & set(nets) else None


class Row:
    """Units on one baseline, tracks above (drains) and below (gates, sources), and a tap strip
    (substrate p+ for 'n', 'r' and 'c' rows; n-well n+ for 'p' rows, in the row's n-well) at the
    top and at the bottom, outside the tracks, so that no stub crosses a tap. Where the two strips
    are too far apart for every part of every device to lie within LU_REACH of one (an NMOS row
    with many tracks, such as C_O's switches), p+ columns (Tie) join them between the units
    (the kit's latch-up rules, read for each part of the diffusion: LU.a for the n-well strips of
    the PMOS rows, LU.b for the substrate's)."""

    def __init__(self, kind, units):
        self.kind, self.units = kind, units
        self.supply = "VDD" if kind == "p" else "VSS"

    def nets_of(self, where):
        keys = "d" if where == "up" else "gs"
        nets = []
        for u in self.units:
            for k in keys:
                if k in u.nets and u.nets[k] not in nets:
                    nets.append(u.nets[k])
        return nets

    def both(self):
        return set(self.nets_of("up")) & set(self.nets_of("down"))

    def with_ties(self, x0, base, tap_bot, tap_top):
        """The units as they are where the two strips reach every part of every device within
        LU_REACH (counted from each strip's diffusion edge); else with a Tie at each end and
        between units wherever the next unit's far end would lie more than LU_REACH from both of
        its neighbouring ties."""
        lo, hi = tap_bot + 0.25 + LU_REACH, tap_top - 0.25 - LU_REACH    # what neither strip reaches
        acts = [(base, base + u.h) for u in self.units if isinstance(u, Mos)]
        if not acts or max(lo, min(a for a, b in acts)) >= min(hi, max(b for a, b in acts)):
            return self.units
        a0, a1 = min(a for a, b in acts), max(b for a, b in acts)
        mid = min(max((tap_top + tap_bot) / 2, a0), a1)
        far = max(min(tap_top - 0.25 - y, y - tap_bot - 0.25) for y in (a0, a1, mid))
        if self.kind != "n":    # an n-well row would need n+ columns clear of its pSD: not drawn
            raise RuntimeError(f"a {self.kind} row {tap_top - tap_bot:.1f} um tall: its strips do not "
                               f"reach every device within {LU_REACH} um, and only NMOS rows get ties")
        out, x = [], x0
        tie_r = None
        for u in self.units:
            if u.width + UNIT_GAP + 0.4 > 2 * LU_REACH:
                raise RuntimeError(f"{u.name}: a unit {u.width:.1f} um wide is out of reach between two ties")
            if tie_r is None or x + u.width + UNIT_GAP + 0.2 - tie_r > 2 * LU_REACH:
                out.append(Tie())
                tie_r = x + 0.7
                x += Tie.width + UNIT_GAP
            out.append(u)
            x += u.width + UNIT_GAP
        out.append(Tie())
        ties = [t for t in out if isinstance(t, Tie)]
        for t in ties:
            t.span = (tap_bot, tap_top)
        if not DRY[0]:
            print(f"row at y = {tap_top:.2f} um: its strips alone reach {far:.2f} um; {len(ties)} tie columns")
        return out

    def tap(self, x1, x2, y, channel):
        """A tap strip centred at y from x1 to x2, its metal on a Metal2 rail to the supply spine."""
        box("Activ", x1, y - 0.25, x2, y + 0.25)
        if self.kind != "p":
            box("pSD", x1 - 0.2, y - 0.45, x2 + 0.2, y + 0.45)
        box("Metal1", x1 + 0.05, y - 0.2, x2 - 0.05, y + 0.2)
        n = int((x2 - x1 - 0.3) // 0.36)
        c0 = (x1 + x2) / 2 - (n - 1) * 0.18
        for k in range(n):
            box("Cont", c0 + k * 0.36 - 0.08, y - 0.08, c0 + k * 0.36 + 0.08, y + 0.08)
        xv = x1 + 0.5
        while xv < x2 - 0.4:
            via("Metal1", "Metal2", xv, y)
            xv += 5.0
        box("Metal2", channel.x[self.supply] - 0.2, y - SUP_W / 2, x2, y + SUP_W / 2)
        channel.join(self.supply, y, "Metal2")

    def draw(self, x0, ytop, channel, drops=None, label_nets=()):
        """Draw with the highest point at ytop; returns (lowest point, right end). drops: {net:
        [(x, y of a Metal4 line's lower end)]} to land on this row's track of that net."""
        drops = drops or {}
        up, down = spread(self.nets_of("up")), spread(self.nets_of("down"))
        if os.environ.get("NF_DEBUG"):
            print("row", self.kind, round(ytop, 2), up, down)
        for n in drops:
            if n not in up and n not in down:
                up.append(n)
        wide = lambda n: SUP_W if n in ("VDD", "VSS") else TRACK_W
        tap_top = ytop - 0.9
        yy, up_y = tap_top - 0.55, {}
        gap_up = first_n(up)
        for n in reversed(up):
            yy -= 1.6 if gap_up and n == up[up.index(gap_up) - 1] else 0
            up_y[n] = yy - 0.5 - wide(n) / 2
            yy -= 0.5 + wide(n)
        base = yy - 1.0 - max(u.top_ext for u in self.units)
        yy = base - max(u.bot_ext for u in self.units) - 0.6
        down_y = {}
        gap_down = first_n(down)
        for n in down:
            yy -= 1.6 if n == gap_down else 0
            down_y[n] = yy - 0.5 - wide(n) / 2
            yy -= 0.5 + wide(n)
        tap_bot = yy - 1.05
        bottom = tap_bot - 0.9
        ends = {}
        x = x0
        for u in self.with_ties(x0, base, tap_bot, tap_top):
            for key, (sx, sy, way) in u.draw(x, base).items():
                net = u.nets[key]
                STUBS.setdefault(net, []).append(sx)
                ty = up_y[net] if way == "up" else down_y[net]
                box("Metal1", sx - 0.08, sy, sx + 0.08, ty)
                via("Metal1", "Metal2", sx, ty)
                ends.setdefault((net, way), []).append(sx)
            x += u.width + UNIT_GAP
        x1 = x
        for net in drops:
            ends.setdefault((net, "up" if net in up_y else "down"), [])
        if self.kind == "p":
            box("NWell", x0 - 1.1, tap_bot - 0.9, x1 + 0.6, tap_top + 0.9)
            top_ext = max(u.top_ext for u in self.units)
            box("pSD", x0 - 0.2, base - 0.3, x1 - UNIT_GAP + 0.2, base + top_ext - 0.3)
        self.tap(x0 - 0.5, x1, tap_top, channel)
        self.tap(x0 - 0.5, x1, tap_bot, channel)
        # tracks: from the channel (if the net leaves the row) or the leftmost stub, to the right end
        for (net, way), xs in ends.items():
            ty = (up_y if way == "up" else down_y)[net]
            xs = xs + [dx for dx, _ in drops.get(net, [])] if (way == "up") == (net in up_y) else xs
            w = wide(net)
            if net in channel.x:
                xs = xs + [channel.x[net]]
                channel.join(net, ty, "Metal2")
            box("Metal2", min(xs) - 0.2, ty - w / 2, max(xs) + 0.2, ty + w / 2)
            if net in label_nets:
                label("Metal2", net, max(xs), ty)
        for net, pts in drops.items():
            ty = up_y[net] if net in up_y else down_y[net]
            for dx, dy in pts:
                box("Metal4", dx - 0.15, ty, dx + 0.15, dy)
                via("Metal2", "Metal4", dx, ty)
        return bottom, x1


# ---------------------------------------------------------------- capacitor arrays
class Array:
    """Bank capacitors whose top plates are the two nets tops = (P net, N net)."""

    def __init__(self, caps, tops, halves=False):
        self.tops, self.halves = tops, halves
        self.caps = caps  # [(name, top, bottom, area um2)]
        lsb = min(a for *_, a in caps)
        self.unit = lsb / 2
        self.parts = []
        for name, t, b, a in caps:
            n = 2 * max(1, round(a / (2 * self.unit)))
            n = max(n, 2 * math.ceil(a / 5625.0 / 2))
            self.parts.append(dict(name=name, top=t, bottom=b, n=n, side=round(math.sqrt(a / n), 2)))
        self.side = max(p["side"] for p in self.parts)

    def shield(self, xs, s, gaps, nc, side_of, x_left, x_right, y_lo, y_hi, channel):
        """A Metal3 comb under each half of the C_D array, on that side's O: what D's plate and
        the bank units' bottom plates (Metal5, and their Metal4 tracks) would see of the
        substrate they see of O instead. In the 20 MHz mode bank B's open units float their
        bottom plates on D, so their capacitance to the substrate was D's (layout/NOTES.md, 9);
        to O it is part of C_D, which the fit takes up and which does not damp. Fingers 6 um
        tall at 7 um pitch (no plate over 35 x 35 um, the kit's slit rule), a 3 um bar on the
        left, a Metal2 line from O's spine in the channel."""
        for side, onet in zip(SIDES, O_NETS):
            cols = [c for c in range(nc) if side_of[c] == side]
            xl = x_left if cols[0] == 0 else xs[cols[0]] - 4.0
            xr = x_right if cols[-1] == nc - 1 else xs[cols[-1]] + s + gaps[cols[-1]] - 6.0
            box("Metal3", xl, y_lo, xl + 3.0, y_hi)
            y = y_hi
            while y - 6.0 >= y_lo:
                box("Metal3", xl, y - 6.0, xr, y)
                y -= 7.0
            yc = y_hi - 3.0 - (0 if side == "P" else 7.0)
            channel.join(onet, yc, "Metal2")
            box("Metal2", channel.x[onet] - 0.2, yc - 0.2, xl + 1.5, yc + 0.2)
            via("Metal2", "Metal3", xl + 1.5, yc)

    def draw(self, x0, ytop, channel):
        """Returns (lowest point, right edge, drops {bottom net: [(x, y)]})."""
        per_side = {s: [p for p in self.parts if p["top"] == t] for s, t in zip(SIDES, self.tops)}
        units = max(sum(p["n"] for p in ps) for ps in per_side.values())
        # columns: a multiple of 4. Interleaved (P N N P P N N P ..., each side's columns mirror
        # onto themselves), about as many columns as rows; or in halves (P columns left, N right,
        # each half mirrors onto itself), each half about square, so that each side's top plates
        # are one plate of the least perimeter (a plate's edge loads its net to the substrate)
        if self.halves:
            nc = 2 * max(2, 2 * round(math.sqrt(units * (self.side + 2.0) / (self.side + 4.0)) / 2))
        else:
            nc = 4 * max(1, round(math.sqrt(units / 2.0) / 2))
        rows = math.ceil(units / (nc // 2))
        if self.halves:
            side_of = ["P" if c < nc // 2 else "N" for c in range(nc)]
            mirror = lambda c: nc // 2 - 1 - c if c < nc // 2 else nc // 2 + nc - 1 - c
        else:
            side_of = ["P" if c % 4 in (0, 3) else "N" for c in range(nc)]
            mirror = lambda c: nc - 1 - c
        grid = [[None] * rows for _ in range(nc)]
        for s in SIDES:
            cols = [c for c in range(nc) if side_of[c] == s and c < mirror(c)]
            slots = [(c, r) for c in cols for r in range(rows)]
            k = 0
            for p in sorted(per_side[s], key=lambda p: -p["n"]):
                for _ in range(p["n"] // 2):
                    c, r = slots[k]
                    grid[c][r] = p
                    grid[mirror(c)][rows - 1 - r] = p
                    k += 1
        # the gap right of each column holds one Metal4 track per bottom net in that column
        nets_in = [[] for _ in range(nc)]
        for c in range(nc):
            for p in grid[c]:
                if p and p["bottom"] not in nets_in[c]:
                    nets_in[c].append(p["bottom"])
        s, dh = self.side, 2.0
        gaps = [max(2.4, 1.8 + 0.6 * len(nets_in[c]))
                + (10.0 if self.halves and c + 1 < nc and side_of[c] != side_of[c + 1] else 0)
                for c in range(nc)]
        pitch_y = s + 2.0
        # column x (left MIM edge), with a dummy column (a MIM strip dh wide) at each side
        xs, x = [], x0 + 1.0
        dummy_l = x
        x += dh + 3.4
        for c in range(nc):
            xs.append(x)
            x += s + gaps[c]
        dummy_r = x
        right = x + dh + 1.0
        # rows: bus area on top, a dummy row (MIM strips dh tall), the units, a dummy row
        y_busN = ytop - 1.5            # Metal5 bus of the N side (centre)
        y_busP = ytop - 8.0            # TopMetal1 bus of the P side (centre)
        y_top_mim = ytop - 14.0        # top of the top dummy row's MIM
        ry = [y_top_mim - dh - 2.0 - s - r * pitch_y for r in range(rows)]  # bottom of each row's MIM
        y_dum_top = y_top_mim - dh
        y_dum_bot = ry[-1] - 2.0 - dh
        bottom = y_dum_bot - 4.0
        drops = {}
        cm = lambda w, h: pcell("cmim", w=um(w * 1e-6), l=um(h * 1e-6))
        for c in range(nc):
            xc = xs[c]
            cx = xc + s / 2
            # units
            tracks = {net: xc + s + 0.9 + 0.6 * k for k, net in enumerate(nets_in[c])}
            low = {}
            for r in range(rows):
                p = grid[c][r]
                if p is None:       # an empty slot (the array is not full): left empty
                    continue
                u = p["side"]
                ux = xc + (s - u) / 2
                uy = ry[r] + (s - u) / 2
                place(cm(u, u), ux, uy)
                ty = ry[r] + s / 2
                tx = tracks[p["bottom"]]
                box("Metal5", ux + u, ty - 0.3, tx + 0.2, ty + 0.3)
                via("Metal4", "Metal5", tx, ty)
                low[p["bottom"]] = max(low.get(p["bottom"], ty), ty)
            # end dummies: shorted onto the column's top net by a TopVia1 just outside the MIM;
            # their Metal5 stays small (it loads D or O to the substrate); an N column's strip
            # reaches its Metal5 bus by a 1 um Metal5 jumper from that via
            place(cm(s, dh), xc, y_dum_top)
            box("Metal5", xc - 0.6, y_dum_top - 0.6, xc + s + 0.6, y_top_mim + 0.6)
            box("Metal5", cx - 0.4, y_top_mim, cx + 0.4, y_top_mim + 1.9)
            via("Metal5", "TopMetal1", cx, y_top_mim + 1.5)
            if side_of[c] == "N" and not self.halves:
                box("Metal5", cx - 0.5, y_top_mim + 1.5, cx + 0.5, y_busN + 1.0)
            place(cm(s, dh), xc, y_dum_bot)
            box("Metal5", xc - 0.6, y_dum_bot + dh + 0.6, xc + s + 0.6, y_dum_bot - 0.6)
            box("Metal5", cx - 0.4, y_dum_bot, cx + 0.4, y_dum_bot - 1.9)
            via("Metal5", "TopMetal1", cx, y_dum_bot - 1.5)
            # the column's top plate strip (in halves, one plate covers each half)
            ytop_strip = y_busP + 1.0 if side_of[c] == "P" else y_top_mim + 2.4
            if self.halves:
                ytop_strip = y_busP + 1.0 if side_of[c] == "P" else y_busN + 1.0
                last = c + 1 == nc or side_of[c + 1] != side_of[c]
                first = c == 0 or side_of[c - 1] != side_of[c]
                x_l = xc - 0.04 if first else xs[c - 1] + s
                x_r = xc + s + 0.04 if last else xc + s
                box("TopMetal1", x_l, y_dum_bot - 2.4, x_r, ytop_strip)
            else:
                box("TopMetal1", xc - 0.04, y_dum_bot - 2.4, xc + s + 0.04, ytop_strip)
            # bottom-plate tracks, down out of the array
            for net, tx in tracks.items():
                box("Metal4", tx - 0.15, bottom, tx + 0.15, low[net] + 0.2)
                drops.setdefault(net, []).append((tx, bottom))
        # dummy columns: one MIM strip each, plates shorted, on VSS by a Metal5 line under the
        # array (a floating dummy leaves ngspice a node with no DC path)
        y_ring = y_dum_bot - 3.2
        for xd in (dummy_l, dummy_r):
            h = y_top_mim - y_dum_bot
            place(cm(dh, h), xd, y_dum_bot)
            box("Metal5", xd - 0.6, y_ring, xd + dh + 0.6, y_top_mim + 0.6)
            # the strip runs 0.6 um past the MIM's top: the PCell's plate, rounded to its grid,
            # can end 5-10 nm above y_top_mim and leave a sliver under TopMetal1's width (TM1.a)
            box("TopMetal1", xd - 0.04, y_dum_bot - 2.9, xd + dh + 0.04, y_top_mim + 0.6)
            via("Metal5", "TopMetal1", xd + dh / 2, y_dum_bot - 1.9)
        box("Metal5", channel.x["VSS"] - 0.5, y_ring - 0.5, dummy_r + dh + 0.6, y_ring + 0.5)
        channel.join("VSS", y_ring, "Metal5")
        if self.halves:
            self.shield(xs, s, gaps, nc, side_of, dummy_l, dummy_r + dh, y_dum_bot - 2.9,
                        y_top_mim + 0.6, channel)
        # buses: P on TopMetal1, N on Metal5 above it; each down to its spine
        pnet, nnet = self.tops
        p_right = max(xs[c] + s for c in range(nc) if side_of[c] == "P")
        if pnet in channel.local:
            # the plates' buses meet their local spines, which come straight down from the rows
            n_right = max(xs[c] + s for c in range(nc) if side_of[c] == "N")
            for net, yb, right_end in ((pnet, y_busP, p_right), (nnet, y_busN, n_right)):
                xl = channel.x[net]
                box("TopMetal1", min(xl - 0.9, xs[0]), yb - 1.0, right_end, yb + 1.0)
                channel.join(net, yb, "TopMetal1")
            self.grid, self.nc, self.rows = grid, nc, rows
            print(f"array {self.tops}: {nc} columns x {rows} rows, unit side {s:.2f} um, "
                  f"{sum(p['n'] for p in self.parts)} units")
            return bottom, right, drops
        box("TopMetal1", channel.right + 0.5, y_busP - 1.0, p_right, y_busP + 1.0)
        xp = channel.right + 1.5
        if self.halves:     # the N plate's own TopMetal1 bus, above the P bus, to the channel
            n_right = max(xs[c] + s for c in range(nc) if side_of[c] == "N")
            box("TopMetal1", channel.right + 0.5, y_busN - 1.0, n_right, y_busN + 1.0)
            via("Metal5", "TopMetal1", xp, y_busN)
            box("Metal5", channel.x[nnet] - 0.4, y_busN - 0.4, xp, y_busN + 0.4)
        else:
            box("Metal5", channel.x[nnet] - 0.5, y_busN - 1.0, dummy_r, y_busN + 1.0)
        via("Metal5", "TopMetal1", xp, y_busP)
        box("Metal5", channel.x[pnet] - 0.4, y_busP - 0.4, xp, y_busP + 0.4)
        channel.join(pnet, y_busP, "Metal5")
        channel.join(nnet, y_busN, "Metal5")
        self.grid, self.nc, self.rows = grid, nc, rows
        empty = sum(p is None for col in grid for p in col)
        print(f"array {self.tops}: {nc} columns x {rows} rows, {empty} empty slots, unit side {s:.2f} um, "
              f"{sum(p['n'] for p in self.parts)} units")
        return bottom, right, drops


# ---------------------------------------------------------------- the cell
def split(devs, kind, wf_max=FINGER_MAX):
    """The units (ng, finger width) of one device."""
    w, l, ng = devs["w"] * 1e6, devs["l"] * 1e6, int(devs.get("ng", 1))
    ng = max(ng, math.ceil(w / wf_max - 1e-9))
    return w / ng, l, ng


def mos_units(dev, per_unit):
    wf, l, ng = split(dev, dev["kind"])
    out, left = [], ng
    while left > 0:
        k = min(per_unit, left)
        out.append(Mos(dev["kind"], wf, l, k, dev["nets"], dev["name"]))
        left -= k
    return out


def pair_units(a, b, mid=()):
    """ABBA along the row, the units of mid (single devices of the same kind) in the middle, a
    dummy at each end: the pair's common centroid is the row's middle."""
    wf, l, ng = split(a, a["kind"])
    per = 2 if (ng % 4 == 0) else 1
    n = ng // per
    seq = []
    for k in range(n):
        first, second = (a, b) if k % 2 == 0 else (b, a)
        seq += [first, second]
    sup = ["VSS"] * 3 if a["kind"] == "nmos" else ["VDD"] * 3
    dummy = lambda: Mos(a["kind"], wf, l, 1, sup, "dummy", dummy=True)
    # neighbours of one device (the BB and AA of ABBA) are one PCell: they share a drain strip
    # instead of each ending in its own diffusion (the drains are F, D, O: their capacitance counts)
    halves = []
    for half in (seq[:n], seq[n:]):
        runs = []
        for d in half:
            if runs and runs[-1][0] is d:
                runs[-1][1] += per
            else:
                runs.append([d, per])
        halves.append([Mos(d["kind"], wf, l, k, d["nets"], d["name"]) for d, k in runs])
    return [dummy()] + halves[0] + list(mid) + halves[1] + [dummy()]


def main():
    subs = netlist.read([SCHEMATIC, os.path.join(os.path.dirname(SCHEMATIC), "nf_bank.spice")])
    ports, devs = netlist.flatten(subs, CELL)
    for d in devs:
        if d["kind"] in ("nmos", "pmos") and d["w"] / d.get("ng", 1) > FINGER_MAX * 1e-6 + 1e-12:
            print(f"note: {d['name']} has fingers over 10 um; drawn in fingers of at most 10 um")
    byname = {d["name"]: d for d in devs}
    caps = [d for d in devs if d["kind"] == "cmim"]
    # bank units: a capacitor from D or O whose bottom plate goes only to one switch's drain or
    # source (or straight to O for a C_D unit, to VSS for a C_O unit); the rest are the core's
    users = {}
    for d in devs:
        pins = d["nets"][:3] if d["kind"] in ("nmos", "pmos") else d["nets"][:2]
        for k, n in enumerate(pins):
            users.setdefault(n, []).append((d, k))
    bank, switches = [], []
    for c in caps:
        t, b = c["nets"][:2]
        on_b = [(d, k) for d, k in users[b] if d is not c]
        sw = [d for d, k in on_b if d["kind"] in ("nmos", "pmos") and k in (0, 2)]
        if t in D_NETS + O_NETS and b not in ports and len(on_b) == 1 and sw:
            bank.append(c)
            switches.append(sw[0])
            if sw[0]["nets"][0] != b:           # drain on the capacitor's bottom plate
                sw[0]["nets"] = [b, sw[0]["nets"][1], sw[0]["nets"][0], sw[0]["nets"][3]]
        elif t in D_NETS and b in O_NETS or t in O_NETS and b == "VSS":
            bank.append(c)
    dec_names = {d["name"] for d in devs if "nf_trimdec" in d["within"] or d["name"][:3] in ("XIB", "XIT", "XIA", "XNB")}
    decoder = [d for d in devs if d["name"] in dec_names]
    taken = {d["name"] for d in bank + switches + decoder}
    core = [d for d in devs if d["name"] not in taken]

    # rows of the core, by role
    rows = []
    used = set()

    def units_of(d):
        if d["kind"] == "rppd":
            return [Res(d["w"] * 1e6, d["l"] * 1e6, d["nets"], d["name"])]
        if d["kind"] == "cmim":
            return [Cap(d["w"] * 1e6, d["l"] * 1e6, d["nets"], d["name"])]
        return mos_units(d, 10)

    for groups in CORE_ROWS:
        units, kind = [], None
        for stem, centre in groups:
            if isinstance(stem, tuple):     # a chain of one side: its devices side by side, joints short
                sides = [centre]
                names = [x.rstrip("*") + side for side in sides for x in stem]
                if all(n in byname and n not in used for n in names):
                    for side in sides:
                        for x in stem:
                            d = byname[x.rstrip("*") + side]
                            kind_of = Res if d["kind"] == "rppd" else Cap
                            units.append(kind_of(d["w"] * 1e6, d["l"] * 1e6, d["nets"], d["name"],
                                                 mirror=x.endswith("*")))
                    used |= set(names)
                    kind = "rppd"
                continue
            a, b = byname.get(stem + "P"), byname.get(stem + "N")
            mid = [u for c in centre if c in byname and c not in used for u in units_of(byname[c])]
            used |= set(centre) & set(byname)
            if a and b and a["name"] not in used and a["kind"] in ("nmos", "pmos"):
                units += pair_units(a, b, mid)
            elif a and b and a["name"] not in used:
                units += units_of(a) + mid + units_of(b)
            else:
                units += mid
                continue
            used |= {a["name"], b["name"]}
            kind = a["kind"]
        if units:
            kind = kind or byname[[c for g in groups for c in g[1] if c in byname][0]]["kind"]
            rows.append(Row({"pmos": "p", "nmos": "n", "rppd": "r", "cmim": "c"}[kind], units))
    # what no row names: above the named rows
    rest = [d for d in core if d["name"] not in used]
    top_rows = []
    for kind, rk in (("pmos", "p"), ("nmos", "n"), ("rppd", "r"), ("cmim", "c")):
        units = [u for d in rest if d["kind"] == kind for u in units_of(d)]
        if units:
            top_rows.append(Row(rk, units))
    rows = top_rows + rows
    dec_rows = [Row("n", [u for d in decoder if d["kind"] == "nmos" for u in mos_units(d, 10)]),
                Row("p", [u for d in decoder if d["kind"] == "pmos" for u in mos_units(d, 10)])]

    cd = Array([(c["name"], c["nets"][0], c["nets"][1], c["w"] * c["l"] * 1e12) for c in bank
                if c["nets"][0] in D_NETS], D_NETS, halves=True)
    co = Array([(c["name"], c["nets"][0], c["nets"][1], c["w"] * c["l"] * 1e12) for c in bank
                if c["nets"][0] in O_NETS], O_NETS)
    sw_cd = [s for s in switches if any(s["nets"][0] == c["nets"][1] for c in bank if c["nets"][0] in D_NETS)]
    sw_co = [s for s in switches if s not in sw_cd]

    # which nets need a spine: ports, and nets seen in more than one block
    blocks = [r.units for r in dec_rows + rows]
    seen = {}
    for k, units in enumerate(blocks):
        for u in units:
            for n in u.nets.values():
                seen.setdefault(n, set()).add(k)
    for k, group in ((100, sw_cd), (101, sw_co)):
        for s in group:
            for n in s["nets"][1:3]:
                seen.setdefault(n, set()).add(k)
    for n in list(D_NETS) + list(O_NETS):
        seen.setdefault(n, set()).update({200, 201})
    for r in dec_rows + rows:
        for n in r.both():
            seen.setdefault(n, set()).update({300, 301})
    glob = [n for n in ports if n not in ("VDD", "VSS")] + sorted(n for n, ks in seen.items() if len(ks) > 1 and n not in ports)
    local = [n for pair in SENSITIVE for n in pair if n in seen]
    glob = spread([n for n in glob if n not in local])
    channel = Channel(glob, ["VSS", "VDD"])
    labels = set(ports) | set(PROBED)
    x0 = channel.right + 3.0

    # a dry pass through the rows finds where each sensitive net's stubs fall; its spine is then
    # drawn there (a local spine) rather than in the channel, so that its tracks stay short
    DRY[0] = True
    y = 0.0
    for r in dec_rows + rows:
        if r.units:
            y, _ = r.draw(x0, y, channel)
            y -= ROW_GAP
    DRY[0] = False
    channel.taps = {net: [] for net in channel.x}
    # a pair's two spines 6 um apart, P left and N right of the median of both sides' stubs (side
    # by side, the two spines of D coupled 11 fF over 130 um)
    want = []
    for p, q in SENSITIVE:
        xs = sorted(STUBS.get(p, []) + STUBS.get(q, []))
        if xs:
            want += [(xs[len(xs) // 2] - 3.0, p), (xs[len(xs) // 2] + 3.0, q)]
    want = sorted((x, n) for x, n in want if n in local)
    placed = []
    for x, n in want:
        x = max([x] + [p + 1.2 for p in placed])
        while any(abs(x - c) < 1.0 for c in STACKS):
            x += 0.5
        placed.append(x)
        channel.local[n] = x
    channel.x.update(channel.local)

    y = 0.0
    right = x0
    for r in dec_rows + rows:
        if not r.units:
            continue
        y, xr = r.draw(x0, y, channel, label_nets=labels)
        right = max(right, xr)
        y -= ROW_GAP
    for arr, group in ((cd, sw_cd), (co, sw_co)):
        y -= 2.0
        if not arr.caps:
            continue
        y, xr, drops = arr.draw(x0, y, channel)
        right = max(right, xr)
        units = []
        for dx in sorted({x for pts in drops.values() for x, _ in pts}):
            for s in group:
                if any(x == dx for x, _ in drops.get(s["nets"][0], [])) and s not in [u_ for u_ in units]:
                    units.append(s)
        units += [s for s in group if s not in units]
        row = Row("n", [u for s in units for u in mos_units(s, 10)])
        y, xr = row.draw(x0, y, channel, drops=drops, label_nets=labels)
        right = max(right, xr)
        y -= ROW_GAP
    channel.draw(labels)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    ly.write(OUT)
    digest = hashlib.sha1(open(SCHEMATIC, "rb").read()).hexdigest()[:10]
    with open(os.path.splitext(OUT)[0] + ".txt", "w") as f:      # what the layout was drawn from
        f.write(f"{SCHEMATIC} sha1 {digest}\n")
    print(f"wrote {OUT}: {(right) * (-y) / 1e6:.3f} mm2 bounding, {len(devs)} devices")


main()
