"""Tian's return ratio at M2's gate of each biquad, and at MF's gate of a fold booster: the probe's
placement, the booster's runs, T, and its margins.

The probe is the subcircuit nf_tian of benches/loop.sp (a 0 V source and a current source at one
break point); probed_netlist places it in the leaf netlist. return_ratio gives T from the two
injections (closed loop 1/(1 + T)); margins gives its phase and gain margins.

A biquad whose fold node F is held by a booster (architecture, "The fold's delay and the input's
feed-forward"; review DR-25) has nets FP/FN (F, the booster's input) and GFP/GFN (the booster's
output, on the gate of MF, the fold's common gate). That loop (F through the booster to MF's gate,
and through MF back to F) is broken at MF's gate the same way: probed_netlist places xtianbP/xtianbN
there in every biquad that has the four nets, booster_runs writes its injections for the loop
deck, and booster_margins reads them. A cell without the nets has no booster loop; a cell with
them whose MF is not found fails.

The phase is unwrapped from the lowest frequency, whose angle is taken in (-270, +90] degrees: a
loop with T(0) large and positive starts near 0 deg, one with two integrators near -180 deg, and a
stable loop's phase stays above -180 deg at the unity crossing. Between points, |T| in dB and the
phase are taken as linear in log10 f.
"""
import re

import numpy as np

from nf.measure import checked_sweep, gain_db


class LoopError(ValueError):
    """A return ratio cannot give margins (bad sweep, or |T| never crosses 1 downward), or the
    probe cannot be placed (a biquad or its M2 not found in the netlist)."""


# The net on M2's gate in each biquad (the break point) and the cell's output O on M2's channel:
# the probe goes between that gate net and every MOS whose gate is on it and whose drain or source
# is O, so a drawn cell whose M2 is several fingers is broken at each of them whichever end of a
# finger the extractor wrote first, and device names do not matter.
M2_GATES = {"nf_bq1": ("DP", "DN"), "nf_bq2": ("DP", "DN"), "nf_bq3": ("DP", "DN")}
M2_DRAINS = ("OUTP", "OUTN")
PROBE = "nf_tian"       # the probe's subcircuit (ports x y), defined in benches/loop.sp
BOOST_IN = ("FP", "FN")         # the fold node F of each side, the booster's input
BOOST_OUT = ("GFP", "GFN")      # the booster's output, on MF's gate
MOS = re.compile(r"sg13_lv_[np]mos", re.I)


def probed_netlist(text):
    """The leaf netlist with the probe nf_tian placed at M2's gate, one a side in each biquad.

    In each biquad, on every MOS whose gate is the side's M2 gate net G and whose drain or source is
    the side's output, the gate is renamed GX, and `xtianP GX G nf_tian` (xtianN on the N side) is
    placed in the cell: x on the gate, y on the net that drives it. Drain or source: an extractor
    writes a finger's two ends in either order (Magic lists half of a drawn M2's fingers with the
    output as their source), and a finger left unbroken keeps closing the loop.

    Why the netlist is still rewritten: the loop broken is each biquad's own (D through M2 to O and
    back to D), closed inside the cell, so no instance outside the cell can break it; only the gate
    connection of M2 is renamed, and the probe itself is the deck's subcircuit. Raises LoopError if a
    cell or its M2 is not found.
    """
    out = re.sub(r"\n\+", " ", text)
    out = place_booster_probes(out)[0]
    for cell, gates in M2_GATES.items():
        m = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b", out)
        if not m:
            raise LoopError(f"{cell} not found in the netlist")
        lines = m.group(0).split("\n")
        for side, gate, drain in zip("PN", gates, M2_DRAINS):
            hits = 0
            for n, line in enumerate(lines):
                parts = line.split()
                if (len(parts) > 5 and parts[0][:1] in "Xx" and MOS.fullmatch(parts[5])
                        and parts[2].upper() == gate.upper() and drain in (parts[1].upper(), parts[3].upper())):
                    parts[2] = f"{gate}X"
                    lines[n] = " ".join(parts)
                    hits += 1
            if not hits:
                raise LoopError(f"{cell}: no MOS with gate {gate} and drain or source {drain}")
            lines.insert(len(lines) - 1, f"xtian{side} {gate}X {gate} {PROBE}")
        out = out[:m.start()] + "\n".join(lines) + out[m.end():]
    return out


def _nets(body):
    """The upper-case nets of a subcircuit body: its ports and every instance's nodes."""
    nets = set()
    for line in body.split("\n"):
        parts = line.split()
        if not parts or parts[0].startswith("*"):
            continue
        if parts[0].lower() == ".subckt":
            nets.update(p.upper() for p in parts[2:] if "=" not in p)
        elif parts[0][:1] in "XxRrCcMmVvIiEeGgBbDd":
            nets.update(p.upper() for p in parts[1:] if "=" not in p)
    return nets


def booster_cells(text):
    """The biquads of the netlist that have a fold booster: all four nets FP, FN, GFP, GFN."""
    text = re.sub(r"\n\+", " ", text)
    found = []
    for cell in M2_GATES:
        m = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b", text)
        if m and set(BOOST_IN + BOOST_OUT) <= _nets(m.group(0)):
            found.append(cell)
    return found


def place_booster_probes(text):
    """The netlist with the probe at MF's gate in each biquad that has a booster, and those cells.

    In such a cell, on every MOS whose gate is the side's booster output (GFP, GFN) and whose drain
    or source is the side's F (FP, FN), the gate is renamed GFPX (GFNX) and `xtianbP GFPX GFP
    nf_tian` (xtianbN on the N side) is placed in the cell: x on MF's gate, y on the booster's
    output. Returns (text, [cells]). Raises LoopError if a cell has the four nets but a side has
    no such MOS: the booster is there and its loop cannot be broken.
    """
    out = re.sub(r"\n\+", " ", text)
    cells = booster_cells(out)
    for cell in cells:
        m = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b", out)
        lines = m.group(0).split("\n")
        for side, gate, fnode in zip("PN", BOOST_OUT, BOOST_IN):
            hits = 0
            for n, line in enumerate(lines):
                parts = line.split()
                if (len(parts) > 5 and parts[0][:1] in "Xx" and MOS.fullmatch(parts[5])
                        and parts[2].upper() == gate and fnode in (parts[1].upper(), parts[3].upper())):
                    parts[2] = f"{gate}X"
                    lines[n] = " ".join(parts)
                    hits += 1
            if not hits:
                raise LoopError(f"{cell}: booster nets {fnode} and {gate} found, but no MOS with gate "
                                f"{gate} on {fnode} (MF): its loop cannot be broken")
            lines.insert(len(lines) - 1, f"xtianb{side} {gate}X {gate} {PROBE}")
        out = out[:m.start()] + "\n".join(lines) + out[m.end():]
    return out, cells


def booster_runs(inst, stem, sweep="dec 20 10k 10g"):
    """The loop deck's control lines for one booster loop: inst is the biquad's instance path
    (xdut.xbq3), stem the files' stem. Differential (the N side's probe in antiphase) and common
    mode, each the voltage injection then the current injection, each writing v(x), v(y) and the
    current through the P side's source to {stem}_{dm,cm}_{v,i}.txt, as the M2 loops are."""
    rec = f"v({inst}.gfpx) v({inst}.gfp) i(v.{inst}.xtianbp.vz)"
    lines = []
    for mode, phase in (("dm", 180), ("cm", 0)):
        lines.append(f"* {inst}: the booster's loop at MF's gate, {mode}")
        for kind, src in (("v", "vz"), ("i", "iz")):
            lines += [f"alter @{kind}.{inst}.xtianbp.{src}[acmag] = 1",
                      f"alter @{kind}.{inst}.xtianbn.{src}[acmag] = 1",
                      f"alter @{kind}.{inst}.xtianbn.{src}[acphase] = {phase}",
                      f"ac {sweep}",
                      f"wrdata {stem}_{mode}_{kind}.txt {rec}",
                      f"alter @{kind}.{inst}.xtianbp.{src}[acmag] = 0",
                      f"alter @{kind}.{inst}.xtianbn.{src}[acmag] = 0"]
    return lines


def margins_of_records(dv, di):
    """The margins (as margins()) of one injection pair: dv and di the voltage and current runs'
    tables (frequency, then v(x), v(y), i as real and imaginary columns: 7 columns). Raises
    LoopError on another column count or frequencies that differ."""
    dv, di = np.asarray(dv, dtype=float), np.asarray(di, dtype=float)
    if dv.ndim != 2 or di.ndim != 2 or dv.shape[1] != 7 or di.shape[1] != 7:
        raise LoopError(f"injection records of shape {dv.shape} and {di.shape}, want 7 columns")
    if dv.shape != di.shape or not np.allclose(dv[:, 0], di[:, 0], rtol=1e-9, atol=0):
        raise LoopError("the voltage and current injections are not on the same frequencies")
    t = return_ratio(dv[:, 1] + 1j * dv[:, 2], dv[:, 3] + 1j * dv[:, 4], di[:, 5] + 1j * di[:, 6])
    return margins(dv[:, 0], t)


def unwrapped_phase_deg(t):
    """Angle of T in degrees, unwrapped, the first point in (-270, +90]."""
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph -= 360.0 * np.ceil((ph[0] - 90.0) / 360.0)
    return ph


def margins(f, t):
    """Phase margin, gain margin and unity-gain frequency of the return ratio t(f).

    pm_deg = 180 + phase at the highest frequency where |T| crosses 1 downward (f_unity).
    gm_db = -20 log10|T| at the first frequency at or above f_unity where the phase reaches -180
    deg (f_180_hz); if it does not within the sweep, gm_db = -20 log10|T(f_max)|, a lower bound,
    with gm_bound True and f_180_hz None. Returns dict(pm_deg, gm_db, gm_bound, f_unity, f_180_hz).
    Raises LoopError on a bad sweep or if |T| never crosses 1 downward.
    """
    f, t = checked_sweep(f, t, error=LoopError)
    lf, g, ph = np.log10(f), gain_db(t), unwrapped_phase_deg(t)
    down = np.nonzero((g[:-1] >= 0) & (g[1:] < 0))[0]
    if down.size == 0:
        raise LoopError("|T| never crosses 1 downward within the sweep")
    i = down[-1]
    frac = g[i] / (g[i] - g[i + 1])
    lf_u = lf[i] + frac * (lf[i + 1] - lf[i])
    ph_u = ph[i] + frac * (ph[i + 1] - ph[i])
    # the part of the sweep from the unity crossing up
    lf_a = np.concatenate([[lf_u], lf[i + 1:]])
    g_a = np.concatenate([[0.0], g[i + 1:]])
    ph_a = np.concatenate([[ph_u], ph[i + 1:]])
    reach = np.nonzero(ph_a <= -180.0)[0]
    if reach.size == 0:
        gm, bound, f180 = -g[-1], True, None
    elif reach[0] == 0:
        gm, bound, f180 = 0.0, False, 10.0 ** lf_u
    else:
        k = reach[0]
        frac = (ph_a[k - 1] + 180.0) / (ph_a[k - 1] - ph_a[k])
        gm = -(g_a[k - 1] + frac * (g_a[k] - g_a[k - 1]))
        bound, f180 = False, 10.0 ** (lf_a[k - 1] + frac * (lf_a[k] - lf_a[k - 1]))
    return {"pm_deg": float(180.0 + ph_u), "gm_db": float(gm), "gm_bound": bound,
            "f_unity": float(10.0 ** lf_u), "f_180_hz": None if f180 is None else float(f180)}


def return_ratio(v_x, v_y, i_z):
    """Return ratio T from Tian's two injections at one break point (Middlebrook's GFT form).

    The probe is a voltage source from the driver side y (-) to the load side x (+), and a current
    source that injects into x. v_x, v_y: node voltages of the run with the voltage source at 1 and
    the current source at 0. i_z: current through the voltage source (from x into it, toward y) in
    the run with the voltage source at 0 and 1 A injected into x. With T_v = -v_y/v_x and
    T_i = i_z/(1 - i_z) (the current into the driver side over that into the load side),
    T = (T_v T_i - 1) / (2 + T_v + T_i); for a driver of gain A and output impedance Zo into a load
    of admittance Y this is A / (1 + Zo Y). Arrays of equal shape, complex.
    """
    v_x, v_y, i_z = (np.asarray(a, dtype=complex) for a in (v_x, v_y, i_z))
    if not (v_x.shape == v_y.shape == i_z.shape):
        raise LoopError("the three injection records differ in length")
    if not (np.all(np.isfinite(v_x)) and np.all(np.isfinite(v_y)) and np.all(np.isfinite(i_z))):
        raise LoopError("an injection record holds NaN or infinity")
    t_v = -v_y / v_x
    t_i = i_z / (1 - i_z)
    return (t_v * t_i - 1) / (2 + t_v + t_i)
