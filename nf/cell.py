"""The cell bench, outside CI: one biquad alone at one corner, `python3 -m nf.cell CELL CORNER`
(`make cell C=nf_bq3 CORNER=ss_cold`).

The deck is benches/cell.sp: the cell (a schematic, cells/*.spice) fed by nf_bias and nf_mirror,
driven by an ideal differential source at its design input common mode, loaded by its next stage
as in the chain (nf_bq1 by nf_bq2, nf_bq2 by nf_bq3, nf_bq3 by nf_buf and 2 pF a side). Input
common modes: nf_bq1 0.80 V (the filter's input), nf_bq3 0.82 V (nf_bq2's output at tt, as the
bq3 bench), nf_bq2 the output level of nf_bq1 driven at 0.80 V on this bench at the same point
(an operating point of nf_bq1 run first).

It prints, as a plain text table a cell header can quote and as `name = value` lines:
1. the level table at the plan's points: 1.14 V at the corner's process and temperature (and at
   tt 1.2 V, 27 C too), input common mode -50 / 0 / +50 mV: each net's DC level (the nets of the
   cell's own MOS and resistors), V_DS, V_dsat (the model's vdss) and V_DS - V_dsat of every MOS
   placed in the cell (ends oriented by potential, as nf.probes does; switches, idle gates and
   diodes marked), and the block's supply current and power (its own VDD pin, plus its bias
   current where the mirror sources it);
2. the trim code searched for the cell alone: the code whose fitted f0 in the 10 MHz mode at
   1.2 V, 27 C is nearest the design's (0.381, 0.738, 0.972 x 10 MHz), held; at that code, at the
   trim point (1.2 V, 27 C) and at the corner's own point (1.14 V, the corner's temperature), in
   both modes: the fitted f0 and Q (nf.fit.fit_biquad below 3 design f0), and the slope of |H|
   from 3 f0 to 10 f0 (review DR-1);
3. from the operating point of each of those runs, the damping terms of the plan's rule 3 as
   parts of 1/Q: g_ds2/g_m2; the conductance at D, g_D Q^2/Gms1; the capacitance from D to
   ground, Q^2 C_Dg/C_O with C_O = Q Gm2/w0 (the design's relation); the conductance at O
   besides M1 and M2, g_O/Gm2; and the fold's delay tau_F = C_F/(g_mF + g_ds1) with w0 tau_F
   (its excess phase takes w0 tau_F Q of 1/Q away). In a regulated fold (a booster MB, gate on
   F, driving MF's gate) F sees g_mF (1 + A), A = g_mB/g_GF the booster's gain from the op
   (g_GF: the conductance at MF's gate), and tau_F = C_F/(g_mF (1 + A) + g_ds1): the first-order
   term in s of M1's current reaching D, exact while A >> 1 (the booster's pole at GF then adds
   an s^2 term, no phase); MF's output conductance seen from D is divided by the same 1 + A.

Roles are found by nets, on the P side: O is OUTP, D the net DP, F the net FP; M1 the MOS with
its gate on INP and a channel end on F; M2 the MOS with its gate on D and a channel end on O; MF
the MOS whose channel joins F and D. A net or a role that is not found exactly once ends the
bench with a message and a non-zero exit. Small-signal values are the model's op values (gm, gmb,
gds, and the capacitances cgg, cdd, css and their mutual parts, cjd, cjs); a resistor's value is
read from the op as its drop over its current (the current of the MOS at one of its ends).
Estimates, as the plan's rule 3 makes them: a device's output conductance seen at a node is its
g_ds reduced by its source's conductance to ground one level deep (g_ds g_S / (g_m + g_ds + g_S)),
C_Dg and C_F count the MOS placed in the cell and its wiring (cparasitic) but not the capacitor
banks' switch junctions. The runs are in build/cell/CELL_CORNER/, at most two at a time.
"""
import concurrent.futures as cf
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from nf import fit, ngspice, probes, sweep, trim

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ("nf_bias", "nf_mirror", "nf_bank", "nf_bq1", "nf_bq2", "nf_bq3", "nf_buf")
WORKERS = min(2, int(os.environ.get("WORKERS", "2")))   # ngspice runs at a time, one thread each
LOW_VDD = 1.14                            # the plan's level table: the worst supply
CM_STEPS = (-0.05, 0.0, 0.05)             # V about the design input common mode
MODES = ((0, "10"), (1, "20"))
OP_PARAMS = ("ids", "gm", "gds", "gmb", "vdss", "cgg", "cgd", "cgs", "cdd", "cdg", "cds",
             "css", "csg", "csd", "cjd", "cjs")
RAILS = ("vdd", "vss")
DRIVEN = ("inp", "inn")                   # nets the bench drives from an ideal source
SWITCH_VDS, OFF_VGS = probes.SWITCH_VDS, probes.OFF_VGS
# the cell's ports as the deck wires them (vdc: the cell's own supply source; ibc: its bias pin,
# behind the 0 V source vib from its mirror output)
PORTS = {"vdd": "vdc", "vss": "0", "inp": "inp", "inn": "inn", "outp": "op", "outn": "on",
         "ib": "ibc", "bw20": "bw", "trim0": "t0", "trim1": "t1", "trim2": "t2", "trim3": "t3"}
PDIODE = "sg13_lv_pmos l=1u w=10u ng=1"   # the load of a mirror output that sinks (a PMOS diode)
NDIODE = "sg13_lv_nmos l=1u w=5u ng=1"    # the load of a mirror output that sources
CHAIN_WIRE = "cparasitic c=20f"           # the top's estimated inter-block route, on each output
PINS = "bw t0 t1 t2 t3"
# each cell: its index, design input common mode (V, or the cell whose output sets it), its
# mirror output, and its load lines (the next stage, the mirror outputs no block uses)
CELLS = {
    "nf_bq1": (1, 0.80, "ib1", [f"xload vdd 0 op on lp ln ib2 {PINS} nf_bq2",
                                f"xd3 ib3 ib3 vdd vdd {PDIODE}", f"xdo ibo ibo vdd vdd {PDIODE}"]),
    "nf_bq2": (2, "nf_bq1", "ib2", [f"xload vdd 0 op on lp ln ib3 {PINS} nf_bq3",
                                    f"xd1 ib1 ib1 vdd vdd {PDIODE}", f"xdo ibo ibo vdd vdd {PDIODE}"]),
    "nf_bq3": (3, 0.82, "ib3", ["xload vdd 0 op on lp ln ibo nf_buf", "cl1 lp 0 2p", "cl2 ln 0 2p",
                                f"xd1 ib1 ib1 vdd vdd {PDIODE}", f"xd2 ib2 ib2 0 0 {NDIODE}"]),
}
O_NET, D_NET, F_NET, IN_NET = "outp", "dp", "fp", "inp"
DRAWN = ("nf_bq3",)                       # cells with a layout (`make layout`, then extraction)


class CellError(ValueError):
    """The cell bench cannot give a figure: a net or a role not found, a value missing from the
    run, a resistor that cannot be read, a bad argument."""


# --- the cell's netlist: devices, resistors, wiring ----------------------------------------------

class Mos:
    """A MOS placed in the cell: name, nets (drain, gate, source, bulk as written), NMOS or not,
    and its fingers: [(instance name, written with drain and source swapped)]; a schematic MOS
    is its own one finger, an extracted cell's fingers on the same nets are one device."""

    def __init__(self, name, d, g, s, b, nmos, fingers=None):
        self.name, self.d, self.g, self.s, self.b, self.nmos = name, d, g, s, b, nmos
        self.fingers = fingers or [(name, False)]

    def channel(self):
        return (self.d, self.s)

    def __repr__(self):
        return f"Mos({self.name} {self.d} {self.g} {self.s} {self.b} {'n' if self.nmos else 'p'})"


def parse_cell(netlist_text, cell):
    """(mos, resistors, wires) of the cell's own lines (not its sub-circuits' contents).

    mos: [Mos]; resistors: [(name, a, b)] of rppd lines; wires: [(name, a, b, farads)] of
    cparasitic lines. Net names lower case. Raises CellError if the cell is not in the netlist,
    a MOS line has not four nodes, a wire has no c=, or the cell places no MOS."""
    subs = probes.subcircuits(netlist_text)
    if cell not in subs:
        raise CellError(f"no .subckt {cell} in the netlist")
    _, body = subs[cell]
    mos, res, wires = [], [], []
    groups = {}
    for line in body:
        parts = [("vss" if p == "0" else p) for p in line.lower().split()]
        if parts[0].startswith("c") and len(parts) == 4:          # an extracted wire capacitance
            m = re.fullmatch(r"([0-9.eE+-]+)([a-z]*)", parts[3])
            if not m:
                raise CellError(f"{cell}: {parts[0]}: value {parts[3]!r} not understood")
            wires.append((parts[0], parts[1], parts[2], float(m.group(1)) * _unit(m.group(2))))
            continue
        if not parts[0].startswith("x"):
            continue
        model = next((p for p in parts[1:] if re.fullmatch(r"sg13_lv_[np]mos", p)), None)
        if model:
            nodes = parts[1:parts.index(model)]
            if len(nodes) != 4:
                raise CellError(f"{cell}: {parts[0]} has {len(nodes)} nodes, not d g s b")
            d, g, s_, b = nodes
            key = (model, frozenset((d, s_)), g, b)
            if key in groups:
                first = groups[key]
                first.fingers.append((parts[0], d != first.d))
            else:
                groups[key] = Mos(parts[0], d, g, s_, b, nmos=model.endswith("nmos"))
                mos.append(groups[key])
        elif "rppd" in parts[1:]:
            res.append((parts[0], parts[1], parts[2]))
        elif "cparasitic" in parts[1:]:
            m = re.search(r"\bc\s*=\s*([0-9.eE+-]+)([a-z]*)", line.lower())
            if not m:
                raise CellError(f"{cell}: {parts[0]} has no c=")
            wires.append((parts[0], parts[1], parts[2], float(m.group(1)) * _unit(m.group(2))))
    if not mos:
        raise CellError(f"{cell}: no MOS placed in the cell")
    return mos, res, wires


def _unit(suffix):
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if suffix not in scale:
        raise CellError(f"unit {suffix!r} not understood")
    return scale[suffix]


def find_roles(mos):
    """{'m1', 'm2', 'mf'} of the P side by nets (see the module's text). Raises CellError if a
    net (O, D, F) is on no MOS, or a role is found other than exactly once."""
    nets = {n for m in mos for n in (m.d, m.g, m.s)}
    for net, what in ((O_NET, "O"), (D_NET, "D"), (F_NET, "F")):
        if net not in nets:
            raise CellError(f"no MOS on net {net.upper()} ({what}): the cell's roles cannot be found")
    found = {
        "m1": [m for m in mos if m.g == IN_NET and F_NET in m.channel()],
        "m2": [m for m in mos if m.g == D_NET and O_NET in m.channel() and m.d != m.s],
        "mf": [m for m in mos if set(m.channel()) == {F_NET, D_NET}],
    }
    roles = {}
    for role, hits in found.items():
        if len(hits) != 1:
            names = ", ".join(m.name for m in hits) or "none"
            raise CellError(f"role {role.upper()}: {len(hits)} MOS found ({names}), need exactly one")
        roles[role] = hits[0]
    return roles


def bench_node(net):
    """The deck's name of a cell net: a port as the deck wires it, an inner net as xdut.NET."""
    return PORTS.get(net, f"xdut.{net}")


def op_vector(finger, nmos, param):
    """The ngspice vector of a MOS finger's op value in the deck (the kit's wrapper holds the
    PSP device)."""
    return f"@n.xdut.{finger}.nsg13_lv_{'nmos' if nmos else 'pmos'}[{param}]"


# a finger written with drain and source swapped: its values in the device's own terms
SWAP = {"cdd": "css", "css": "cdd", "cjd": "cjs", "cjs": "cjd", "cgd": "cgs", "cgs": "cgd",
        "cdg": "csg", "csg": "cdg", "cds": "csd", "csd": "cds"}


def probe_lines(mos, res, tag):
    """print lines for every net's level and every MOS's op values, appended to TAG_op.txt."""
    nets = sorted({n for m in mos for n in (m.d, m.g, m.s, m.b)} | {n for _, a, b in res for n in (a, b)})
    lines = [f"print v({bench_node(n)}) >> {tag}_op.txt" for n in nets if bench_node(n) != "0"]
    lines += [f"print {op_vector(f, m.nmos, p)} >> {tag}_op.txt" for m in mos for f, _ in m.fingers
              for p in OP_PARAMS]
    return lines


def read_op(vals, mos, res, vdd):
    """(volts {net: V}, op {device: {param: value}}) from the log's values. Raises CellError on a
    missing value."""
    volts = {"vss": 0.0}
    nets = {n for m in mos for n in (m.d, m.g, m.s, m.b)} | {n for _, a, b in res for n in (a, b)}
    for n in nets:
        node = bench_node(n)
        if node == "0":
            volts[n] = 0.0
            continue
        key = f"v({node})"
        if key not in vals:
            raise CellError(f"no {key} in the log")
        volts[n] = vals[key]
    op = {}
    for m in mos:
        op[m.name] = dict.fromkeys(OP_PARAMS, 0.0)
        for n, (finger, swapped) in enumerate(m.fingers):
            for p in OP_PARAMS:
                key = op_vector(finger, m.nmos, p).lower()
                if key not in vals:
                    raise CellError(f"no {key} in the log")
                if p == "vdss":
                    if n == 0:
                        op[m.name][p] = vals[key]          # the fingers' own, alike
                    continue
                op[m.name][SWAP.get(p, p) if swapped else p] += abs(vals[key]) if p == "ids" else vals[key]
    return volts, op


# --- operating-point measures ---------------------------------------------------------------------

def oriented(dev, volts):
    """(drain net, source net) of a MOS by potential: the source is the lower end of an NMOS, the
    higher of a PMOS; at equal potentials (within SWITCH_VDS) the ends as written."""
    vd, vs = volts[dev.d], volts[dev.s]
    if abs(vd - vs) < SWITCH_VDS:
        return dev.d, dev.s
    lo, hi = (dev.d, dev.s) if vd < vs else (dev.s, dev.d)
    return (hi, lo) if dev.nmos else (lo, hi)


def headroom(dev, volts, op):
    """(V_DS, V_dsat, V_DS - V_dsat, mark) of a MOS (V_SD for PMOS; V_dsat the model's vdss,
    sign ignored). mark: 'dummy' (drain on source), 'diode' (gate on a channel end), 'switch'
    (V_DS under SWITCH_VDS), 'off' (V_GS under OFF_VGS), or '' for a device that counts."""
    d, s = oriented(dev, volts)
    vds = abs(volts[d] - volts[s])
    vgs = (volts[dev.g] - volts[s]) if dev.nmos else (volts[s] - volts[dev.g])
    vdsat = abs(op[dev.name]["vdss"])
    mark = ""
    if dev.d == dev.s:
        mark = "dummy"
    elif dev.g in (dev.d, dev.s):
        mark = "diode"
    elif vds < SWITCH_VDS:
        mark = "switch"
    elif vgs < OFF_VGS:
        mark = "off"
    return vds, vdsat, vds - vdsat, mark


def channel_current_into(net, mos, volts, op, skip=()):
    """The sum of the MOS channel currents flowing into net (A): a channel's current flows from its
    higher end to its lower one, |ids| of the model."""
    total = 0.0
    for m in mos:
        if m.name in skip or net not in m.channel() or m.d == m.s:
            continue
        other = m.s if m.d == net else m.d
        i = abs(op[m.name]["ids"])
        total += i if volts[other] > volts[net] else -i
    return total


def resistance(r, mos, res, volts, op):
    """A resistor's value from the op: its drop over its current, the current taken at an end
    where it is the only resistor and no rail or driven net. Raises CellError if neither end
    allows it or the current is under 1 nA."""
    name, a, b = r
    for end, other in ((a, b), (b, a)):
        if end in RAILS or end in DRIVEN:
            continue
        if sum(1 for _, x, y in res if end in (x, y)) != 1:
            continue
        i = channel_current_into(end, mos, volts, op)
        if abs(i) < 1e-9:
            continue
        return abs(volts[end] - volts[other]) / abs(i)
    raise CellError(f"resistor {name}: its current cannot be read at either end")


def gmb_eff(dev, op, source):
    """g_mb where the bulk is not on the source (else 0)."""
    return 0.0 if dev.b == source else op[dev.name]["gmb"]


def node_conductance(net, mos, res, volts, op, exclude=()):
    """Conductance from net to AC ground through everything but the devices in exclude, one
    level deep: a rail or a driven net is infinite; a MOS whose drain is on net adds g_ds, one
    whose source is on net g_m + g_mb + g_ds, a diode g_m + g_ds; a resistor 1/R."""
    if net in RAILS or net in DRIVEN:
        return math.inf
    g = 0.0
    for m in mos:
        if m.name in exclude or net not in m.channel() or m.d == m.s:
            continue
        d, s = oriented(m, volts)
        o = op[m.name]
        if m.g in m.channel():
            g += o["gm"] + o["gds"]
        elif s == net:
            g += o["gm"] + gmb_eff(m, op, s) + o["gds"]
        else:
            g += o["gds"]
    for r in res:
        if net in (r[1], r[2]):
            g += 1.0 / resistance(r, mos, res, volts, op)
    return g


def seen_conductance(dev, net, mos, res, volts, op, boost=0.0):
    """The conductance looking into a MOS's channel from net (one of its ends): g_ds g_S /
    (g_m (1 + boost) + g_mb + g_ds + g_S), g_S the other end's conductance without this device
    (g_ds when that end is a rail); boost the gain of an amplifier that drives its gate against
    its source (a regulated cascode: 0 for a plain one); g_m + g_mb + g_ds when net is its source
    (a follower); a closed switch (V_DS under SWITCH_VDS) g_ds in series with g_S."""
    if net not in dev.channel():
        raise CellError(f"{dev.name} has no channel end on {net}")
    d, s = oriented(dev, volts)
    o = op[dev.name]
    other = dev.s if dev.d == net else dev.d
    gs = node_conductance(other, mos, res, volts, op, exclude=(dev.name,))
    if abs(volts[dev.d] - volts[dev.s]) < SWITCH_VDS:      # a closed switch: g_ds in series
        return o["gds"] if math.isinf(gs) else o["gds"] * gs / (o["gds"] + gs)
    if s == net:
        return o["gm"] + gmb_eff(dev, op, s) + o["gds"]
    if math.isinf(gs):
        return o["gds"]
    return o["gds"] * gs / (o["gm"] * (1.0 + boost) + gmb_eff(dev, op, other) + o["gds"] + gs)


TERM_CAP = {"g": ("cgg", None), "d": ("cdd", "cjd"), "s": ("css", "cjs")}
MUTUAL = {("g", "d"): "cgd", ("g", "s"): "cgs", ("d", "g"): "cdg", ("d", "s"): "cds",
          ("s", "g"): "csg", ("s", "d"): "csd"}


def node_capacitance(net, mos, wires, op, but=None):
    """The capacitance on net from the MOS terminals there (self capacitance: cgg; cdd + cjd;
    css + cjs) and the cell's wiring, less the parts to the net `but` (mutual capacitances of the
    same device's terminals on `but`, wires to it)."""
    c = 0.0
    for m in mos:
        o = op[m.name]
        nets = {"g": m.g, "d": m.d, "s": m.s}
        for t, (self_c, junc) in TERM_CAP.items():
            if nets[t] != net:
                continue
            c += o[self_c] + (o[junc] if junc else 0.0)
            for u in ("g", "d", "s"):
                if u != t and but is not None and nets[u] == but:
                    c -= o[MUTUAL[(t, u)]]
    for _, a, b, farads in wires:
        if net in (a, b) and but not in (a, b):
            c += farads
    return c


def transconductances(roles, mos, res, volts, op):
    """(Gms1, Gm2): M1's source conductance in series with its source resistor to O where it has
    one; M2's g_m over (1 + (g_m + g_mb) R2), R2 its source resistor to a rail where it has one.
    Raises CellError if M1's source is not O and no resistor joins it to O, or M2's source is
    neither a rail nor joined to one by a resistor."""
    m1, m2 = roles["m1"], roles["m2"]
    _, s1 = oriented(m1, volts)
    o1 = op[m1.name]
    gms = o1["gm"] + gmb_eff(m1, op, s1) + o1["gds"]
    if s1 == O_NET:
        gms1 = gms
    else:
        rs = [r for r in res if {r[1], r[2]} == {s1, O_NET}]
        if len(rs) != 1:
            raise CellError(f"M1 ({m1.name}): source {s1} is not O and no one resistor joins it to O")
        gms1 = 1.0 / (resistance(rs[0], mos, res, volts, op) + 1.0 / gms)
    _, s2 = oriented(m2, volts)
    o2 = op[m2.name]
    if s2 in RAILS:
        gm2 = o2["gm"]
    else:
        rs = [r for r in res if s2 in (r[1], r[2]) and ({r[1], r[2]} - {s2}) <= set(RAILS)]
        if len(rs) != 1:
            raise CellError(f"M2 ({m2.name}): source {s2} is not a rail and no one resistor joins it to one")
        r2 = resistance(rs[0], mos, res, volts, op)
        gm2 = o2["gm"] / (1.0 + (o2["gm"] + gmb_eff(m2, op, s2)) * r2)
    return gms1, gm2


def find_booster(mos, mf):
    """The booster of a regulated fold, or None: the MOS whose gate is on F and whose channel has
    an end on MF's gate (that gate then is no bias line but the booster's output). Raises
    CellError if more than one is found."""
    if mf.g in RAILS or mf.g in DRIVEN:
        return None
    hits = [m for m in mos if m.g == F_NET and mf.g in m.channel() and m.d != m.s]
    if len(hits) > 1:
        raise CellError(f"booster: {len(hits)} MOS with the gate on F and a channel end on MF's gate "
                        f"({', '.join(m.name for m in hits)}), need at most one")
    return hits[0] if hits else None


def damping(roles, mos, res, wires, volts, op, f0_hz, q):
    """The rule-3 terms, as fractions of 1/Q (q: the design's Q, f0_hz: the fitted f0):
    {gds2_gm2, d_cond, d_cap, o_cond, total, tau_f_s, w0_tau_f, fold} and the values they come
    from (gms1, gm2, g_d, c_dg, g_o, c_f, gmf, gds1)."""
    m1, m2, mf = roles["m1"], roles["m2"], roles["mf"]
    gms1, gm2 = transconductances(roles, mos, res, volts, op)
    w0 = 2 * math.pi * f0_hz
    # a regulated fold: the booster MB (gate on F) drives MF's gate GF, whose own conductance
    # g_GF (MB's and its sink's g_ds) sets the booster's gain A = g_mB / g_GF; F then sees
    # g_mF (1 + A), MF's output at D is cascoded by the same 1 + A, and the fold's delay, to
    # first order in s, is C_F over g_mF (1 + A) plus g_ds1
    mb = find_booster(mos, mf)
    a_b, g_gf = 0.0, 0.0
    if mb is not None:
        g_gf = node_conductance(mf.g, mos, res, volts, op)
        if g_gf <= 0.0:
            raise CellError(f"booster {mb.name}: no conductance at MF's gate {mf.g}")
        a_b = op[mb.name]["gm"] / g_gf
    g_d = sum(seen_conductance(m, D_NET, mos, res, volts, op, a_b if m.name == mf.name else 0.0) for m in mos
              if D_NET in m.channel() and m.d != m.s)
    c_dg = node_capacitance(D_NET, mos, wires, op, but=O_NET)
    g_o = sum(seen_conductance(m, O_NET, mos, res, volts, op) for m in mos
              if O_NET in m.channel() and m.d != m.s and m.name not in (m1.name, m2.name))
    c_f = node_capacitance(F_NET, mos, wires, op)
    _, sf = oriented(mf, volts)
    gmf = op[mf.name]["gm"] + gmb_eff(mf, op, sf)
    gds1 = op[m1.name]["gds"]
    tau_f = c_f / (gmf * (1.0 + a_b) + gds1)
    out = {"gds2_gm2": op[m2.name]["gds"] / op[m2.name]["gm"], "d_cond": g_d * q * q / gms1,
           "d_cap": q * c_dg * w0 / gm2, "o_cond": g_o / gm2, "tau_f_s": tau_f,
           "w0_tau_f": w0 * tau_f, "fold": w0 * tau_f * q,
           "gms1": gms1, "gm2": gm2, "g_d": g_d, "c_dg": c_dg, "g_o": g_o, "c_f": c_f, "gmf": gmf,
           "gds1": gds1, "booster_gain": a_b, "g_gf": g_gf}
    out["total"] = out["gds2_gm2"] + out["d_cond"] + out["d_cap"] + out["o_cond"]
    return out


# --- the runs -------------------------------------------------------------------------------------

class Bench:
    """One cell at one corner: the netlist, the deck's lines, and the runs."""

    def __init__(self, cell, corner, extracted=None, work=None):
        if cell not in CELLS:
            raise CellError(f"unknown cell {cell!r}: one of {', '.join(CELLS)}")
        if corner not in ngspice.CORNERS:
            raise CellError(f"unknown corner {corner!r}: one of {', '.join(ngspice.CORNERS)}")
        self.cell, self.corner = cell, corner
        self.k, self.cm_design, self.ib, self.load = CELLS[cell]
        self.process, self.res_c, self.cap_c, self.temp, _ = ngspice.CORNERS[corner]
        self.work = Path(work or ROOT / "build" / "cell" / f"{cell}_{corner}")
        self.work.mkdir(parents=True, exist_ok=True)
        self.netlist = self.work / "cells.spice"
        texts = [(ROOT / "cells" / f"{c}.spice").read_text() for c in LEAVES]
        self.source = "schematic (cells/*.spice)"
        if extracted:
            # the drawn cell's extracted netlist first: ngspice keeps the first definition
            if cell not in DRAWN:
                raise CellError(f"{cell} is not drawn: only {', '.join(DRAWN)} has an extracted netlist")
            if not Path(extracted).is_file():
                raise CellError(f"{extracted}: no such extracted netlist")
            texts.insert(0, Path(extracted).read_text())
            self.source = f"extracted layout ({extracted}), the other blocks schematic"
        self.netlist.write_text("\n".join(texts) + "\n")
        self.mos, self.res, self.wires = parse_cell(self.netlist.read_text(), cell)
        self.roles = find_roles(self.mos)
        self.runs = 0

    def dut(self, cell=None):
        cell = cell or self.cell
        k, _, ib, load = CELLS[cell]
        lines = [f"xdut vdc 0 inp inn op on ibc {PINS} {cell}", f"vib {ib} ibc 0",
                 f"xwop op 0 {CHAIN_WIRE}", f"xwon on 0 {CHAIN_WIRE}"]
        return "\n".join(lines + load)

    def run(self, tag, vdd, temp, cm, code, mode, ac="", cell=None, probes=True):
        head = ngspice.corner_header(self.process, self.res_c, self.cap_c, temp, vdd)
        text = ngspice.deck("cell", header=head, netlist=self.netlist, code=code, mode=mode,
                            cm=f"{cm:.6g}", dut=self.dut(cell), ac=ac, tag=tag,
                            probes="\n".join(probe_lines(self.mos, self.res, tag)) if probes else "")
        op_file = self.work / f"{tag}_op.txt"
        if op_file.exists():
            op_file.unlink()
        ngspice.run(text, str(self.work), tag)
        self.runs += 1
        if not op_file.is_file():
            raise CellError(f"{op_file}: not written")
        vals = ngspice.values(op_file.read_text())
        ngspice.check_bias(vals, key="v(xbias.nr)")
        return vals

    def cm_at(self, vdd, temp):
        """The design input common mode at a point: a number, or the output level of the cell
        named (run on this bench at the same point, its own design common mode)."""
        if not isinstance(self.cm_design, str):
            return self.cm_design
        up = self.cm_design
        vals = self.run(f"up_{up}_{vdd:g}_{temp:g}", vdd, temp, CELLS[up][1], 6, 0, cell=up, probes=False)
        for key in ("v(op)", "v(on)"):
            if key not in vals:
                raise CellError(f"no {key} in the operating point of {up}'s run")
        return (vals["v(op)"] + vals["v(on)"]) / 2

    def ac_lines(self, tag, f_lo, f_hi, per_dec):
        return "\n".join([f"ac dec {per_dec} {f_lo:.6g} {f_hi:.6g}",
                          "let h = (v(op) - v(on)) / (v(inp) - v(inn))", f"wrdata {tag}_h.txt h"])

    def response(self, tag, vdd, temp, cm, code, mode, coarse=False):
        """(f, h, op values) of one .ac run: fine from f0/30 to 20 f0 of the design (10 f0 of the
        fit inside), or coarse (40 a decade, f0/10 to 3.05 f0) for the search."""
        f0 = ngspice.CELL_F0[self.k - 1] * ngspice.FC_NOMINAL[mode]
        card = self.ac_lines(tag, f0 / 10, 3.05 * f0, 40) if coarse else self.ac_lines(tag, f0 / 30, 20 * f0, 100)
        vals = self.run(tag, vdd, temp, cm, code, mode, ac=card, probes=not coarse)
        f, h = sweep.read_ac(str(self.work / f"{tag}_h.txt"))
        return f, h, vals

    def fitted(self, f, h, mode, slope=True):
        """(f0, Q, slope from 3 f0 to 10 f0 or None): the fit below 3 design f0 of the mode."""
        f0d = ngspice.CELL_F0[self.k - 1] * ngspice.FC_NOMINAL[mode]
        sel = f < 3 * f0d
        f0, q, _ = fit.fit_biquad(f[sel], h[sel])
        return f0, q, (fit.slope_db_per_dec(f, h, 3 * f0, 10 * f0) if slope else None)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m nf.cell nf_bq1|nf_bq2|nf_bq3 tt|ss_cold|ff_hot [EXTRACTED_NETLIST]",
              file=sys.stderr)
        return 2
    start = time.time()
    try:
        report(Bench(*argv))
    except (CellError, ngspice.BenchError, ngspice.NgspiceError, ngspice.HeaderError,
            ngspice.DeckError, ValueError) as exc:      # FitError, SweepError, TrimError too
        print(f"cell bench failed: {exc}", file=sys.stderr)
        return 1
    print(f"note: {time.time() - start:.0f} s of wall time")
    return 0


def cm_tag(step):
    """A name for a common-mode step: cm0, cmp50 (+50 mV), cmm50 (-50 mV)."""
    mv = int(round(step * 1000))
    return "cm0" if mv == 0 else f"cm{'p' if mv > 0 else 'm'}{abs(mv)}"


def report(b):
    """Run the cell bench and print its tables and figures."""
    q_design = ngspice.CELL_Q[b.k - 1]
    ref_vdd, ref_temp = ngspice.SEARCH_VDD, ngspice.SEARCH_TEMP
    cm_ref = b.cm_at(ref_vdd, ref_temp)

    def f0_of(code):
        f, h, _ = b.response(f"search{code}", ref_vdd, ref_temp, cm_ref, code, 0, coarse=True)
        return b.fitted(f, h, 0, slope=False)[0]

    target = ngspice.CELL_F0[b.k - 1] * ngspice.FC_NOMINAL[0]
    code, _, _ = trim.search_code(f0_of, target)
    cm_low = b.cm_at(LOW_VDD, b.temp)
    levels = [(f"v114_{cm_tag(d)}", LOW_VDD, b.temp, cm_low + d) for d in CM_STEPS]
    if b.corner == "tt":
        levels.append((f"v120_{cm_tag(0.0)}", ref_vdd, ref_temp, cm_ref))
    points = [("trim", ref_vdd, ref_temp, cm_ref), ("corner", LOW_VDD, b.temp, cm_low)]
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        lv = {tag: pool.submit(b.run, f"lvl_{tag}", vdd, temp, cm, code, 0)
              for tag, vdd, temp, cm in levels}
        ac = {(at, bw): pool.submit(b.response, f"{at}_bw{bw}", vdd, temp, cm, code, bw)
              for at, vdd, temp, cm in points for bw, _ in MODES}
        lv = {k: v.result() for k, v in lv.items()}
        ac = {k: v.result() for k, v in ac.items()}

    figures = []

    def say(name, value):              # the `name = value` lines, printed after the tables
        figures.append((name, value))
    m1, m2, mf = (b.roles[r].name for r in ("m1", "m2", "mf"))
    print(f"# {b.cell} alone, corner {b.corner} ({b.process}, rppd {b.res_c}, cap_cmim {b.cap_c}): "
          f"{b.source}; `make cell C={b.cell} CORNER={b.corner}`")
    print(f"# roles by nets (P side): M1 {m1}, M2 {m2}, MF {mf}; O outp, D dp, F fp")
    say("trim_code", code)
    # 1. level table
    tables = {}
    for tag, vdd, temp, cm in levels:
        tables[tag] = read_op(lv[tag], b.mos, b.res, vdd)
    tags = [t for t, *_ in levels]
    print(f"\nLevel table: {b.corner}, 10 MHz mode, code {code}; V_DS / V_dsat and V_DS - V_dsat in mV"
          " (V_SD for PMOS; V_dsat the model's vdss)")
    head = "".join(f"{t:>18}" for t in tags)
    print(f"{'':22}{head}")
    print(f"{'supply V, temp C':22}" + "".join(f"{f'{v:g} V {t:g} C':>18}" for _, v, t, _ in levels))
    print(f"{'input CM V':22}" + "".join(f"{cm:>18.3f}" for *_, cm in levels))
    first = [O_NET, D_NET, F_NET]
    nets = first + sorted(n for n in tables[tags[0]][0] if n not in RAILS and n not in first)
    for n in nets:
        print(f"{n.upper():22}" + "".join(f"{tables[t][0][n]:>18.3f}" for t in tags))
        for t in tags:
            say(f"lvl_{t}_v_{n}", tables[t][0][n])
    least = {}
    for dev in b.mos:
        cells_txt, mark = [], ""
        for t in tags:
            vds, vdsat, margin, mark = headroom(dev, *tables[t])
            cells_txt.append(f"{vds * 1e3:.0f}/{vdsat * 1e3:.0f} {margin * 1e3:+.0f}")
            say(f"lvl_{t}_margin_{dev.name}_mv", margin * 1e3)
            if not mark:
                least.setdefault(t, []).append((margin, dev.name))
        role = next((r.upper() for r, m in b.roles.items() if m is dev), "")
        label = dev.name.upper() + "".join(f" ({x})" for x in (role, mark) if x)
        print(f"{label:22}" + "".join(f"{c:>18}" for c in cells_txt))
    for t, (_, vdd, _, _) in zip(tags, levels):
        supply = -lv[t]["i(vdut)"]
        ib_in = lv[t]["i(vib)"]
        power = vdd * (supply + max(ib_in, 0.0))
        say(f"lvl_{t}_supply_ua", supply * 1e6)
        say(f"lvl_{t}_power_mw", power * 1e3)
        if not least.get(t):
            raise CellError(f"{t}: every MOS is marked (switch, off, diode, dummy): no margin to take")
        margin, where = min(least[t])
        say(f"lvl_{t}_least_margin_mv", margin * 1e3)
        print(f"note: {t}: supply {supply * 1e6:.1f} uA at the cell's VDD pin, bias {abs(ib_in) * 1e6:.2f} uA "
              f"{'into' if ib_in > 0 else 'out of'} IB; power {power * 1e3:.3f} mW; least margin "
              f"{margin * 1e3:.0f} mV on {where.upper()} (marked devices left out)")
    # 2-3. fits, slopes, damping
    print(f"\nAlone at code {code}: fitted f0 and Q (below 3 design f0), slope of |H| 3 f0 to 10 f0; "
          f"rule-3 terms as % of 1/Q (design Q {q_design}, C_O = Q Gm2/w0)")
    cols = ["f0 MHz", "Q", "Q err %", "slope", "gds2/gm2", "D cond", "D cap", "O cond", "total",
            "tau_F ns", "w0 tau_F", "fold %"]
    print(f"{'point':18}{'mode':>6}" + "".join(f"{c:>10}" for c in cols))
    for at, vdd, temp, cm in points:
        for bw, m in MODES:
            f, h, vals = ac[(at, bw)]
            f0, q, slope = b.fitted(f, h, bw)
            volts, op = read_op(vals, b.mos, b.res, vdd)
            d = damping(b.roles, b.mos, b.res, b.wires, volts, op, f0, q_design)
            row = [f0 / 1e6, q, 100 * (q / q_design - 1), slope, 100 * d["gds2_gm2"], 100 * d["d_cond"],
                   100 * d["d_cap"], 100 * d["o_cond"], 100 * d["total"], d["tau_f_s"] * 1e9,
                   d["w0_tau_f"], 100 * d["fold"]]
            print(f"{f'{at} {vdd:g} V {temp:g} C':18}{m:>6}" + "".join(f"{x:>10.4g}" for x in row))
            for name, x in zip(("f0_mhz", "q", "q_err_pct", "slope_db_dec", "damp_gds2_pct", "damp_d_cond_pct",
                                "damp_d_cap_pct", "damp_o_cond_pct", "damp_total_pct", "tau_f_ns",
                                "w0_tau_f", "fold_pct"), row):
                say(f"{at}_{name}_{m}", x)
            print(f"note: {at}, {m} MHz mode: Gms1 {d['gms1'] * 1e3:.3f} mS, Gm2 {d['gm2'] * 1e3:.3f} mS, "
                  f"g_D {d['g_d'] * 1e6:.2f} uS, C_Dg {d['c_dg'] * 1e15:.1f} fF, g_O {d['g_o'] * 1e6:.2f} uS, "
                  f"C_F {d['c_f'] * 1e15:.1f} fF, g_mF {d['gmf'] * 1e3:.3f} mS, g_ds1 {d['gds1'] * 1e6:.1f} uS"
                  + (f", booster gain {d['booster_gain']:.1f} (g_GF {d['g_gf'] * 1e6:.2f} uS)"
                     if d["booster_gain"] else ""))
            say(f"{at}_booster_gain_{m}", d["booster_gain"])
    print()
    for name, value in figures:
        ngspice.say(name, value)
    print(f"note: {b.runs} ngspice runs in {b.work}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
