"""Headroom probes: V_DS (V_SD for PMOS) and V_dsat of every MOS placed in the filter's signal cells.

The plan's rule (architecture, "The technique", rule 1; review DR-3): every device that carries
the signal keeps V_DS - V_dsat >= 100 mV at the signal's peaks. The devices are found in the
netlist that is simulated ($SIGNOFF_NETLIST: schematic or extracted), so the list follows the
cells: every sg13_lv MOS line placed directly in nf_bq1, nf_bq2, nf_bq3 and nf_buf (the capacitor
banks and the decoder are sub-circuits of nf_bank and are not signal devices). A drawn cell is
flat, so its switches and gates come along; `switches` tells them apart at the operating point.

Node names are those of the bench fixture's instance `xdut` of cells/newel_follower.spice:
a cell's port follows the top's wiring (O1P -> xdut.o1p; INP -> inp), an inner net is
xdut.<instance>.<net>, and VSS is ground.
"""
import re

SIGNAL_CELLS = ("nf_bq1", "nf_bq2", "nf_bq3", "nf_buf")
# the fixture's connection of the top cell's ports (benches/fixture.spice, which the decks include)
TOP_PORTS = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
             "bw20": "bw", "trim0": "t0", "trim1": "t1", "trim2": "t2", "trim3": "t3"}
SWITCH_VDS = 0.02     # V: a MOS with less than this across it at the operating point is a closed switch
OFF_VGS = 0.1         # V: a MOS with less than this V_GS (V_SG) at the operating point is off


class ProbeError(ValueError):
    """The netlist lacks a cell or an instance, or a MOS line cannot be read."""


def subcircuits(text):
    """{name: (ports, body lines)} of the .subckt blocks of a netlist text (lower case).

    A subcircuit defined twice keeps its first definition, as ngspice does (it ignores the
    redefinition), so the devices probed are the devices simulated."""
    text = re.sub(r"\n\+", " ", text)
    out = {}
    for m in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", text):
        ports = [p.lower() for p in m.group(2).split() if "=" not in p]
        body = [ln.strip() for ln in m.group(3).splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
        out.setdefault(m.group(1).lower(), (ports, body))
    return out


def devices(netlist_text, top_text, cells=SIGNAL_CELLS, inst="xdut"):
    """[(label, vds expression, vdsat probe, vgs expression)] of every MOS placed directly in `cells`.

    label: 'xbq3.xm1p' (instance in the top, device). Left out: a MOS with its drain on its source
    (a dummy) and one with its gate on either channel end (a diode, which cannot leave saturation,
    or a device held off). Raises ProbeError if the top cell or one of
    `cells` is not found, a cell is not placed in the top, or a MOS line has fewer than four nodes.
    """
    subs = subcircuits(netlist_text)
    tops = subcircuits(top_text)
    if "newel_follower" not in tops:
        raise ProbeError("no .subckt newel_follower in the top text")
    top_ports, top_body = tops["newel_follower"]

    def top_net(net):
        if net in top_ports:
            return TOP_PORTS.get(net, f"{inst}.{net}")
        return f"{inst}.{net}"

    placed = {}
    for line in top_body:
        parts = line.lower().split()
        if parts[0].startswith("x") and parts[-1] in cells:
            placed[parts[-1]] = (parts[0], parts[1:-1])
    out = []
    for cell in cells:
        if cell not in subs:
            raise ProbeError(f"no .subckt {cell} in the netlist")
        if cell not in placed:
            raise ProbeError(f"{cell} is not placed in newel_follower")
        ports, body = subs[cell]
        xname, nets = placed[cell]
        if len(nets) != len(ports):
            raise ProbeError(f"{xname}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        wiring = dict(zip(ports, nets))

        def node(net):
            return top_net(wiring[net]) if net in wiring else f"{inst}.{xname}.{net}"

        for line in body:
            parts = line.split()
            model = next((p for p in parts[1:] if re.fullmatch(r"sg13_lv_[np]mos", p, re.I)), None)
            if not parts[0].lower().startswith("x") or model is None:
                continue
            nodes = parts[1:parts.index(model)]
            if len(nodes) != 4:
                raise ProbeError(f"{cell}: {parts[0]} has {len(nodes)} nodes, not d g s b")
            d, g, s, _ = (node(n.lower()) for n in nodes)
            if d == s:
                continue            # a dummy (drain on its source): it carries nothing
            if g in (d, s):
                continue            # gate on a channel end: a diode, saturated by construction
                                    # (V_DS = V_GS), or a device held off; either end may be the
                                    # one an extractor lists first
            nmos = model.lower().endswith("nmos")
            vds, vgs = oriented(d, g, s, nmos)
            probe = f"@n.{inst}.{xname}.{parts[0].lower()}.n{model.lower()}[vdss]"
            out.append((f"{xname}.{parts[0].lower()}", vds, probe, vgs))
    if not out:
        raise ProbeError("no MOS in the signal cells")
    return out


def potential(net):
    """The ngspice expression of a net's voltage: ground ('0') is the number 0, not v(0)."""
    return "0" if net == "0" else f"v({net})"


def oriented(d, g, s, nmos):
    """(V_DS, V_GS) expressions of a MOS (V_SD, V_SG for PMOS), whichever of its two channel
    terminals the netlist lists first.

    A MOS is symmetric and ngspice takes as its source the terminal at the lower potential (NMOS;
    the higher for PMOS). An extractor names the two ends in either order (the drawn nf_bq3 lists
    its cascode MTC with TX first and F second, the schematic F first), so drain minus source as
    written reads a saturated device as V_DS -0.27 V. Here V_DS = |v(d) - v(s)| and the source is
    the lower end for NMOS, min(v(d), v(s)) = (v(d) + v(s) - |v(d) - v(s)|) / 2, the higher
    for PMOS; the expressions hold at every time point of a transient.
    """
    vd, vg, vs = potential(d), potential(g), potential(s)
    span = f"abs({vd}-{vs})"
    if nmos:
        return span, f"{vg}-({vd}+{vs}-{span})/2"
    return span, f"({vd}+{vs}+{span})/2-{vg}"


def margins(vds_min, vds_op, vdsat, vgs_op):
    """(least margin, its index, indices left out as switches) over the devices.

    vds_min: each device's least V_DS over the window; vds_op and vgs_op: its V_DS and V_GS (V_SD,
    V_SG for PMOS) at the operating point; vdsat: its V_dsat (sign ignored). A device with |V_DS|
    under SWITCH_VDS (a closed switch, a gate's conducting side) or V_GS under OFF_VGS (an open
    switch, a gate's idle side) at the operating point is left out. Raises ProbeError if the
    lengths differ or no device is left.
    """
    if not (len(vds_min) == len(vds_op) == len(vdsat) == len(vgs_op)):
        raise ProbeError(f"{len(vds_min)}, {len(vds_op)}, {len(vdsat)} and {len(vgs_op)} values: lengths differ")
    left_out = [k for k, (v, g) in enumerate(zip(vds_op, vgs_op)) if abs(v) < SWITCH_VDS or g < OFF_VGS]
    kept = [k for k in range(len(vds_min)) if k not in left_out]
    if not kept:
        raise ProbeError("every device looks like a switch: no margin to take")
    worst = min(kept, key=lambda k: vds_min[k] - abs(vdsat[k]))
    return vds_min[worst] - abs(vdsat[worst]), worst, left_out


def control_lines(exprs, stem, per_file=8, command="wrdata"):
    """Control lines that write the expressions, at most per_file to a file (no overlong deck
    lines), and the files' names. Each expression is first given a vector of its own name
    (`let stem_k = ...`): wrdata writes a vector repeated in its list only once, which would put
    the columns out of step with the devices (two devices on the same nets)."""
    lets = [f"let {stem}_{k} = {e}" for k, e in enumerate(exprs)]
    lines, files = list(lets), []
    for k in range(0, len(exprs), per_file):
        name = f"{stem}{k // per_file}.txt"
        files.append(name)
        lines.append(f"{command} {name} " + " ".join(f"{stem}_{j}" for j in range(k, min(k + per_file, len(exprs)))))
    return lines, files
