"""Command benches of newel-follower, run by signoff as `python3 -m nf.benches NAME`.

Each bench reads $SIGNOFF_HEADER (the kit's models for the corner, `.temp` and `.param vdd` of the
row's point) and $SIGNOFF_NETLIST (the leaf blocks as signoff simulates them), includes the top
level cells/newel_follower.spice, works in $SIGNOFF_DIR, and prints its figures as `name = number`.
A failed simulation, a dead bias (IREF below half its nominal 10 uA) or an unmeasurable response
ends the bench with a non-zero exit and no figure.

The fixture is the same in every bench: a 200 ohm differential source (100 ohm a leg) at the input
common mode 0.80 V, 2 pF a side on the outputs, BW20 and TRIM<3:0> driven to VSS or VDD.

    trim     search the code at 1.2 V / 27 C (10 MHz mode), hold it at the row's supply and
             temperature: fc, ripple and attenuation in both modes, fc20/fc10, fc at codes 0 and
             15, each cell's fitted f0 and Q
    noise    same search, then .noise in the 10 MHz mode: input-referred rms 10 kHz - 10 MHz and
             each block's share of the output noise power
    loop     same search, then each biquad's local loop by Tian's return ratio at M2's gate,
             differential and common mode, both modes, at the searched code and codes 0 and 15
    chansel  same search, then a transient of the whole filter: wanted tone at 0.3 fc and blocker
             at 2 fc, both 200 mVppd; BW20 changes mid-run by an inverter edge, the tones with it
    edge     same search, then 200 mVppd at 0.95 fc in each mode: the large-signal gain against
             the small-signal one, and the least V_DS - V_dsat of the devices that carry the
             band-edge swing (nf_bq3's D node swings about Q f/f0 times its output)
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from nf import budget, fit, loop, measure, ngspice, noise, probes, spectrum, sweep, trim

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "newel_follower.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
BIAS = ROOT / "cells" / "nf_bias.spice"
FC_NOMINAL = {0: 10e6, 1: 20e6}          # BW20 = 0: 10 MHz mode
CELL_F0 = (0.381, 0.738, 0.972)          # relative to fc
IREF_NOMINAL = 10e-6
SEARCH_VDD, SEARCH_TEMP = 1.2, 27.0


class BenchError(RuntimeError):
    """A bench cannot give its figures: dead bias, failed run, or unmeasurable response."""


def r_nominal():
    """The beta multiplier's rppd value, from the line `* R_NOMINAL_OHM = N` of nf_bias."""
    m = re.search(r"^\*\s*R_NOMINAL_OHM\s*=\s*([0-9.eE+-]+)", BIAS.read_text(), re.M)
    if not m:
        raise BenchError(f"{BIAS}: no '* R_NOMINAL_OHM = ' line")
    return float(m.group(1))


def environment():
    """(header path, netlist path, work folder) from signoff's environment."""
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]


def fixture(netlist, bw20, code, sig="vsig sig 0 dc 0 ac 1", bw=None, vdd="vdd vdd 0 {vdd}"):
    """The filter in the shared fixture (benches/fixture.spice): source, load, mode and trim pins.

    sig: the line of the differential input source on node sig; bw: the line that drives node bw
    (default: DC at bw20 times the header's vdd); vdd: the supply line.
    """
    bw = bw or f"vbw bw 0 {{{bw20}*vdd}}"
    return f"""
.include "{netlist}"
.include "{TOP}"
.include "{FIXTURE}"
.param code={code}
{vdd}
{sig}
{bw}
"""


def values(log):
    """{name: value} of the `name = number` lines of an ngspice log (last one wins)."""
    out = {}
    for line in log.splitlines():
        m = re.match(r"\s*([\w().,@\[\]#-]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def check_bias(vals, key="v(xdut.xbias.nr)"):
    """IREF from the drop across the beta multiplier's rppd; BenchError below half its nominal."""
    if key not in vals:
        raise BenchError(f"no {key} in the log: the bias could not be read")
    iref = vals[key] / r_nominal()
    if not iref >= IREF_NOMINAL / 2:
        raise BenchError(f"bias dead: IREF {iref * 1e6:.3g} uA, below half of 10 uA; run voided")
    return iref


def ac_run(header, netlist, folder, bw20, code, tag, sweep_card="dec 100 100k 200meg", bias=True):
    """One .ac run of the whole filter: overall and per-cell responses, and IREF (None if not read).

    With bias=True an operating point is run first and IREF is checked (check_bias); a search run
    skips it (each operating point costs seconds), and a dead bias shows there as no cut-off.
    """
    first = "op\nprint v(xdut.xbias.nr)" if bias else ""
    deck = f"""* newel_follower ac, BW20={bw20}, code={code}
{header}
{fixture(netlist, bw20, code)}
.control
set wr_singlescale
set wr_vecnames
{first}
ac {sweep_card}
let h = v(outp) - v(outn)
let h1 = (v(xdut.o1p) - v(xdut.o1n)) / (v(inp) - v(inn))
let h2 = (v(xdut.o2p) - v(xdut.o2n)) / (v(xdut.o1p) - v(xdut.o1n))
let h3 = (v(xdut.o3p) - v(xdut.o3n)) / (v(xdut.o2p) - v(xdut.o2n))
wrdata {tag}_h.txt h
wrdata {tag}_h1.txt h1
wrdata {tag}_h2.txt h2
wrdata {tag}_h3.txt h3
.endc
.end
"""
    log = ngspice.run(deck, folder, tag)
    iref = check_bias(values(log)) if bias else None
    f, h = sweep.read_ac(os.path.join(folder, f"{tag}_h.txt"))
    cells = [sweep.read_ac(os.path.join(folder, f"{tag}_h{k}.txt"))[1] for k in (1, 2, 3)]
    return f, h, cells, iref


def response(header, netlist, folder, bw20, code, tag):
    """fc, ripple, attenuation and per-cell (f0, Q) of one .ac run."""
    f, h, cells, iref = ac_run(header, netlist, folder, bw20, code, tag)
    fc = measure.cutoff_hz(f, h)
    fits = []
    for rel, hc in zip(CELL_F0, cells):
        sel = f < 3 * rel * FC_NOMINAL[bw20]
        fits.append(fit.fit_biquad(f[sel], hc[sel])[:2])
    return {"fc": fc, "ripple": measure.ripple_db(f, h, fc), "atten": measure.atten_db(f, h, fc),
            "fits": fits, "iref": iref}


def searched_code(header_path, netlist, folder):
    """The trim code for the corner's process: cut-off nearest 10 MHz at 1.2 V / 27 C, 10 MHz mode."""
    head = ngspice.header(header_path, vdd=SEARCH_VDD, temp=SEARCH_TEMP)

    def fc_of(code):
        f, h, _, _ = ac_run(head, netlist, folder, 0, code, f"search{code}", "dec 40 100k 40meg", bias=False)
        return measure.cutoff_hz(f, h)

    code, fc, _ = trim.search_code(fc_of, FC_NOMINAL[0])
    return code, fc


def say(name, value):
    print(f"{name} = {value:.6g}")


CELL_Q = (0.684, 1.810, 6.51)


def tracking(fits, ref_fits=None):
    """The cells' tracking figures of one mode (architecture, "Tracking"; review DR-14).

    fits: [(f0, Q)] of nf_bq1..nf_bq3 in situ. Returns {name: value}: f0 ratio errors of nf_bq2 and
    nf_bq3 to nf_bq1 against the design's ratios (%), each cell's Q error (%), and with ref_fits
    (the same cells at 1.2 V, same temperature) each cell's f0 supply shift (%).
    """
    out = {}
    f0s = [f0 for f0, _ in fits]
    for k in (2, 3):
        want = CELL_F0[k - 1] / CELL_F0[0]
        out[f"bq{k}_f0_ratio_err_pct"] = 100 * (f0s[k - 1] / f0s[0] / want - 1)
    for k, (_, q) in enumerate(fits, start=1):
        out[f"bq{k}_q_err_pct"] = 100 * (q / CELL_Q[k - 1] - 1)
    if ref_fits is not None:
        for k, ((f0, _), (f0r, _)) in enumerate(zip(fits, ref_fits), start=1):
            out[f"bq{k}_f0_supply_pct"] = 100 * (f0 / f0r - 1)
    return out


def worst_signed(values):
    """The value of largest magnitude, sign kept (the first of equal magnitudes)."""
    values = list(values)
    if not values:
        raise BenchError("no value to pick a worst from")
    return max(values, key=abs)


def bench_trim():
    header_path, netlist, folder = environment()
    code, fc_search = searched_code(header_path, netlist, folder)
    head = ngspice.header(header_path)
    vdd_now = float(os.environ.get("SIGNOFF_VDD", "nan"))
    temp_now = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    # the same temperature at 1.2 V, for the supply shift of each cell's f0
    head12 = ngspice.header(header_path, vdd=SEARCH_VDD, temp=temp_now) if np.isfinite(temp_now) else None
    say("trim_code", code)
    say("fc_search_mhz", fc_search / 1e6)
    res = {bw: response(head, netlist, folder, bw, code, f"row{bw}") for bw in (0, 1)}
    say("iref_ua", res[0]["iref"] * 1e6)
    track = {}
    for bw, m in ((0, "10"), (1, "20")):
        say(f"fc{m}_mhz", res[bw]["fc"] / 1e6)
        say(f"ripple{m}_db", res[bw]["ripple"])
        say(f"atten{m}_db", res[bw]["atten"])
        for k, (f0, q) in enumerate(res[bw]["fits"], start=1):
            say(f"bq{k}_f0_{m}_mhz", f0 / 1e6)
            say(f"bq{k}_q_{m}", q)
        ref = None
        if head12 is not None and np.isfinite(vdd_now) and abs(vdd_now - SEARCH_VDD) > 1e-6:
            ref = response(head12, netlist, folder, bw, code, f"ref12_{bw}")["fits"]
        for name, value in tracking(res[bw]["fits"], ref).items():
            say(name.replace("_pct", f"_{m}_pct"), value)
            track.setdefault(name, []).append(value)
    say("fc_ratio", res[1]["fc"] / res[0]["fc"])
    ripples = []
    for bw, m in ((0, "10"), (1, "20")):
        for c in (0, 15):
            r = response(head, netlist, folder, bw, c, f"code{c}_{bw}")
            say(f"fc{m}_code{c}_mhz", r["fc"] / 1e6)
            say(f"ripple{m}_code{c}_db", r["ripple"])
            ripples.append(r["ripple"])
    # the project's tracking rows: the worst over both modes
    say("ripple_codes_db", max(ripples))
    say("f0_ratio_err_pct", worst_signed(track["bq2_f0_ratio_err_pct"] + track["bq3_f0_ratio_err_pct"]))
    say("q12_err_pct", worst_signed(track["bq1_q_err_pct"] + track["bq2_q_err_pct"]))
    say("q3_err_pct", worst_signed(track["bq3_q_err_pct"]))
    if "bq1_f0_supply_pct" in track:
        say("f0_supply_pct", worst_signed(sum((track[f"bq{k}_f0_supply_pct"] for k in (1, 2, 3)), [])))


def bench_noise():
    header_path, netlist, folder = environment()
    code, _ = searched_code(header_path, netlist, folder)
    head = ngspice.header(header_path)
    deck = f"""* newel_follower noise, 10 MHz mode, code={code}
{head}
{fixture(netlist, 0, code)}
.control
set wr_singlescale
set wr_vecnames
op
print v(xdut.xbias.nr)
noise v(outp,outn) vsig dec 50 10k 10meg 1
setplot noise1
wrdata noise_in.txt inoise_spectrum
setplot noise2
print all
.endc
.end
"""
    log = ngspice.run(deck, folder, "noise")
    vals = values(log)
    check_bias(vals)
    names, data = sweep.read_table(os.path.join(folder, "noise_in.txt"))
    vrms = noise.integrate_vrms(data[:, 0], data[:, 1], 1e4, 1e7)
    say("trim_code", code)
    say("noise_uvrms", vrms * 1e6)
    shares = block_shares(vals)
    for block, share in shares.items():
        say(f"share_{block}_pct", share)


def block_shares(vals):
    """Each block's share (%) of the integrated output noise power, from the per-device totals."""
    power = {}
    for name, v in vals.items():
        m = re.match(r"onoise_total_[a-z]\.xdut\.(x\w+?)\.(x[\w.]+?)\.(nsg13_lv_[np]mos|nr1)$", name)
        if m:
            block = m.group(1)[1:]
            power[block] = power.get(block, 0.0) + v * v
    total = sum(power.values())
    if not total > 0:
        raise BenchError("no per-device noise totals in the log")
    return {b: 100 * p / total for b, p in sorted(power.items())}


# --- loop: Tian's return ratio at M2's gate of each biquad ------------------------------------

# The line of M2 in each biquad and the net on its gate (the break point); the probe goes between.
# The net on M2's gate in each biquad (the break point) and the net on its drain (the cell's
# output O): the probe goes between that gate net and every MOS that has both, so a drawn cell
# whose M2 is several devices is broken at each of them, and device names do not matter.
M2_GATES = {"nf_bq1": ("DP", "DN"), "nf_bq2": ("DP", "DN"), "nf_bq3": ("DP", "DN")}
M2_DRAINS = ("OUTP", "OUTN")


def probed_netlist(text):
    """The leaf netlist with a probe pair (voltage source, current source) at each M2 gate.

    In each biquad, on every MOS whose drain is the side's output and whose gate is the side's
    M2 gate net G, the gate is renamed GX; `vz G... ` joins GX (+) to G (-), `iz` injects into
    GX. Both are zero unless altered. Raises BenchError if a cell or its M2 is not found.
    """
    out = re.sub(r"\n\+", " ", text)
    for cell, gates in M2_GATES.items():
        m = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends\b", out)
        if not m:
            raise BenchError(f"{cell} not found in the netlist")
        lines = m.group(0).split("\n")
        for side, gate, drain in zip("PN", gates, M2_DRAINS):
            hits = 0
            for n, line in enumerate(lines):
                parts = line.split()
                if (len(parts) > 5 and parts[0][:1] in "Xx" and re.fullmatch(r"sg13_lv_[np]mos", parts[5], re.I)
                        and parts[1].upper() == drain and parts[2].upper() == gate.upper()):
                    parts[2] = f"{gate}X"
                    lines[n] = " ".join(parts)
                    hits += 1
            if not hits:
                raise BenchError(f"{cell}: no MOS with drain {drain} and gate {gate}")
            probe = f"vz{side} {gate}X {gate} dc 0 ac 0\niz{side} 0 {gate}X dc 0 ac 0"
            lines.insert(len(lines) - 1, probe)
        out = out[:m.start()] + "\n".join(lines) + out[m.end():]
    return out


def bench_loop():
    header_path, netlist, folder = environment()
    code, _ = searched_code(header_path, netlist, folder)
    head = ngspice.header(header_path)
    probed = os.path.join(folder, "cells_probed.spice")
    with open(probed, "w", encoding="utf-8") as fh:
        fh.write(probed_netlist(Path(netlist).read_text()))
    say("trim_code", code)
    worst = {k: None for k in (1, 2, 3)}
    gm_worst, bound_any = None, False
    for bw in (0, 1):
        for c in sorted({code, 0, 15}):
            res = loop_state(head, probed, folder, bw, c)
            for k, (pm, gm, bound) in res.items():
                worst[k] = pm if worst[k] is None else min(worst[k], pm)
                gm_worst = gm if gm_worst is None else min(gm_worst, gm)
                bound_any |= bound
    for k in (1, 2, 3):
        say(f"pm{k}_deg", worst[k])
    say("gm_db", gm_worst)
    if bound_any:
        print("note: at least one gain margin is the bound -20 log|T(10 GHz)|: "
              "no -180 deg crossing below 10 GHz")


def loop_state(head, probed, folder, bw20, code):
    """{cell: (least pm over DM and CM, least gm, gm is a bound)} at one mode and code."""
    tag = f"loop_bw{bw20}_c{code}"
    runs = []
    for k in (1, 2, 3):
        for mode, phase in (("dm", 180), ("cm", 0)):
            for kind in ("v", "i"):
                name = f"{tag}_bq{k}_{mode}_{kind}"
                src = "v.xdut.xbq{}.vz".format(k) if kind == "v" else "i.xdut.xbq{}.iz".format(k)
                gate = M2_GATES[f"nf_bq{k}"][0]
                runs.append(f"""alter @{src}p[acmag] = 1
alter @{src}n[acmag] = 1
alter @{src}n[acphase] = {phase}
ac dec 20 10k 10g
wrdata {name}.txt v(xdut.xbq{k}.{gate}X) v(xdut.xbq{k}.{gate}) i(v.xdut.xbq{k}.vzp)
alter @{src}p[acmag] = 0
alter @{src}n[acmag] = 0""")
    deck = f"""* newel_follower local loops, BW20={bw20}, code={code}
{head}
{fixture(probed, bw20, code)}
.control
alter @vsig[acmag] = 0
set wr_singlescale
set wr_vecnames
op
print v(xdut.xbias.nr)
{chr(10).join(runs)}
.endc
.end
"""
    log = ngspice.run(deck, folder, tag)
    check_bias(values(log))
    out = {}
    for k in (1, 2, 3):
        pms, gms, bound = [], [], False
        for mode in ("dm", "cm"):
            _, dv = sweep.read_table(os.path.join(folder, f"{tag}_bq{k}_{mode}_v.txt"))
            _, di = sweep.read_table(os.path.join(folder, f"{tag}_bq{k}_{mode}_i.txt"))
            f = dv[:, 0]
            vx, vy = dv[:, 1] + 1j * dv[:, 2], dv[:, 3] + 1j * dv[:, 4]
            iv = di[:, 5] + 1j * di[:, 6]
            t = loop.return_ratio(vx, vy, iv)
            m = loop.margins(f, t)
            pms.append(m["pm_deg"])
            gms.append(m["gm_db"])
            bound |= m["gm_bound"]
            say(f"{tag}_bq{k}_{mode}_pm_deg", m["pm_deg"])
        out[k] = (min(pms), min(gms), bound)
    return out


# --- chansel: the whole filter selecting the channel in a transient ---------------------------

def bench_chansel():
    header_path, netlist, folder = environment()
    code, _ = searched_code(header_path, netlist, folder)
    head = ngspice.header(header_path)
    amp = 0.1                       # 200 mVppd differential: 100 mV peak (50 mV a leg)
    t_sw, t_end = 20e-6, 28e-6
    w1, w2 = (15e-6, 5e-6), (23e-6, 5e-6)           # (start, length): whole periods of both tones
    tones1, tones2 = (3e6, 20e6), (6e6, 40e6)
    tw = 2 * np.pi

    def pair(tones):
        return "+".join(f"sin({tw:.12g}*{f:g}*time)" for f in tones)

    src = f"{amp}*(({pair(tones1)})*(time<{t_sw:g})+({pair(tones2)})*(time>={t_sw:g}))"
    # BW20 from a CMOS inverter (kit devices) whose input falls at t_sw with a 1 ns edge
    bw_lines = "\n".join([
        f"vbwin bwin 0 pwl(0 0 1u {{vdd}} {t_sw} {{vdd}} {t_sw + 1e-9} 0)",
        "xinvn bw bwin 0 0 sg13_lv_nmos w=1u l=0.13u",
        "xinvp bw bwin vdd vdd sg13_lv_pmos w=2u l=0.13u"])
    deck = f"""* newel_follower channel selection, code={code}
{head}
{fixture(netlist, 0, code, sig=f"bsig sig 0 v={src}", bw=bw_lines, vdd="vdd vdd 0 pwl(0 0 1u {vdd})")}
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xbias.nr) v(bw)
tran 1n {t_end} 0 1n
let vout = v(outp) - v(outn)
wrdata chansel_out.txt vout v(xdut.xbias.nr) v(bw)
.endc
.end
"""
    ngspice.run(deck, folder, "chansel", timeout_s=3000)
    _, d = sweep.read_table(os.path.join(folder, "chansel_out.txt"))
    t, vout, vnr, bw = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    after = t >= w1[0]
    iref = np.min(vnr[after]) / r_nominal()
    if not iref >= IREF_NOMINAL / 2:
        raise BenchError(f"bias dead: IREF {iref * 1e6:.3g} uA after 15 us; run voided")
    vdd_now = float(np.max(bw[t < t_sw]))
    if not (np.min(bw[(t > t_sw + 50e-9)]) > 0.9 * vdd_now and np.max(bw[(t > 15e-6) & (t < t_sw)]) < 0.1 * vdd_now):
        raise BenchError("BW20 did not go from 0 to VDD at the switch")
    sel = []
    for (start, length), (fw, fb), m in ((w1, tones1, "10"), (w2, tones2, "20")):
        periods_w, periods_b = round(length * fw), round(length * fb)
        aw = spectrum.tone_amplitude(t, vout, fw, start, periods_w)
        ab = spectrum.tone_amplitude(t, vout, fb, start, periods_b)
        s = 20 * np.log10(aw / ab)
        say(f"sel{m}_db", s)
        say(f"wanted{m}_gain_db", 20 * np.log10(aw / amp))
        sel.append(s)
    say("trim_code", code)
    say("iref_ua", iref * 1e6)
    say("sel_db", min(sel))


# --- edge: full-scale tone at the band edge (the Q = 6.51 cell's D node swings Q f/f0 times O) ----

# The differential nodes of the chain, input to output, as the hd3 bench records them.
CHAIN_NODES = ("v(inp)-v(inn)", "v(xdut.o1p)-v(xdut.o1n)", "v(xdut.o2p)-v(xdut.o2n)",
               "v(xdut.o3p)-v(xdut.o3n)", "v(outp)-v(outn)")


def tone_run(head, netlist, folder, bw20, code, ftone, t_start, periods, tag, step=1e-9, chain=False):
    """A 200 mVppd differential tone through the whole filter, with the headroom of its devices.

    Runs the operating point (V_dsat and V_DS of every MOS of the signal cells, nf.probes), then a
    transient to t_start + periods / ftone. Returns (t, v_out differential, least margin over
    the window, the device that has it, the number of devices left out as switches). The run is
    voided (BenchError) on a dead bias or a missing record. With chain=True the transient also
    writes {tag}_chain.txt: time and the differential voltages of CHAIN_NODES (the filter's input
    pins, o1, o2, o3, the output).
    """
    found = probes.devices(Path(netlist).read_text(), TOP.read_text())
    vds = [e for _, e, _, _ in found]
    sat_lines, sat_files = probes.control_lines([p for _, _, p, _ in found], f"{tag}_vdsat")
    op_lines, op_files = probes.control_lines(vds + [g for _, _, _, g in found], f"{tag}_op")
    tr_lines, tr_files = probes.control_lines(vds, f"{tag}_vds")
    t_end = t_start + periods / ftone
    nl = "\n"
    chain_line = f"\nwrdata {tag}_chain.txt {' '.join(CHAIN_NODES)}" if chain else ""
    deck = f"""* newel_follower tone, BW20={bw20}, code={code}, {ftone / 1e6:.4f} MHz, 200 mVppd
{head}
{fixture(netlist, bw20, code, sig=f"vsig sig 0 sin(0 0.1 {ftone:.8g})")}
.control
set wr_singlescale
set wr_vecnames
op
print v(xdut.xbias.nr)
{nl.join(sat_lines)}
{nl.join(op_lines)}
tran {step:g} {t_end + 20 * step:.8g} 0 {step:g}
wrdata {tag}_out.txt v(outp)-v(outn) v(xdut.xbias.nr)
{nl.join(tr_lines)}{chain_line}
.endc
.end
"""
    log = ngspice.run(deck, folder, tag, timeout_s=3000)
    check_bias(values(log))
    _, d = sweep.read_table(os.path.join(folder, f"{tag}_out.txt"))
    t = d[:, 0]
    inside = t >= t_start
    if not np.min(d[inside, 2]) / r_nominal() >= IREF_NOMINAL / 2:
        raise BenchError(f"{tag}: bias dead in the window; run voided")
    vdsat = np.concatenate([sweep.read_row(os.path.join(folder, f))[1] for f in sat_files])
    at_op = np.concatenate([sweep.read_row(os.path.join(folder, f))[1] for f in op_files])
    vds_op, vgs_op = at_op[:len(vds)], at_op[len(vds):]
    vds_min = np.concatenate([np.min(sweep.read_table(os.path.join(folder, f))[1][inside, 1:], axis=0)
                              for f in tr_files])
    margin, k, left_out = probes.margins(vds_min, vds_op, vdsat, vgs_op)
    return t, d[:, 1], margin, found[k][0], len(left_out)


def cell_transfers(head, netlist, folder, bw20, code, ftone, tag):
    """Each stage's small-signal transfer in the chain at ftone and 3 ftone, at the held code.

    One .ac run of the fixture (its own operating point, bias checked), 21 points from ftone to
    3 ftone. Returns (h at ftone, h at 3 ftone), each a complex array of the four stages (nf_bq1
    from the input pins, nf_bq2, nf_bq3, nf_buf: each its output over its input in the chain).
    """
    names = [f"t{k}" for k in range(1, len(CHAIN_NODES))]
    lets = "\n".join(f"let {n} = ({CHAIN_NODES[k + 1]}) / ({CHAIN_NODES[k]})" for k, n in enumerate(names))
    deck = f"""* newel_follower stage transfers, BW20={bw20}, code={code}
{head}
{fixture(netlist, bw20, code)}
.control
set wr_singlescale
set wr_vecnames
op
print v(xdut.xbias.nr)
ac lin 21 {ftone:.10g} {3 * ftone:.10g}
{lets}
wrdata {tag}_t.txt {' '.join(names)}
.endc
.end
"""
    log = ngspice.run(deck, folder, tag)
    check_bias(values(log))
    cols, d = sweep.read_table(os.path.join(folder, f"{tag}_t.txt"))
    if len(cols) != 1 + 2 * len(names):
        raise BenchError(f"{tag}_t.txt: {len(cols)} columns, want {1 + 2 * len(names)}")
    out = []
    for f in (ftone, 3 * ftone):
        i = int(np.argmin(np.abs(d[:, 0] - f)))
        if abs(d[i, 0] - f) > 1e-6 * f:
            raise BenchError(f"{tag}_t.txt: no point at {f:.6g} Hz")
        out.append(np.array([d[i, 1 + 2 * k] + 1j * d[i, 2 + 2 * k] for k in range(len(names))]))
    return out[0], out[1]


def bench_hd3():
    """HD3 of 200 mVppd at 1 MHz, 10 MHz mode, the code searched and held; least V_DS margin;
    each stage's own HD3 in the chain (nf.budget.hd3_by_cell)."""
    header_path, netlist, folder = environment()
    code, _ = searched_code(header_path, netlist, folder)
    head = ngspice.header(header_path)
    f_tone, t_start, periods = 1e6, 15e-6, 5
    t, vout, margin, where, n_sw = tone_run(head, netlist, folder, 0, code, f_tone, t_start, periods,
                                            "hd3", step=2e-9, chain=True)
    say("trim_code", code)
    say("hd3_dbc", spectrum.hd3_dbc(t, vout, f_tone, t_start, periods))
    say("min_vds_margin_mv", 1000 * margin)
    print(f"note: least margin on {where}; {n_sw} MOS left out as switches or idle gates (V_DS under 20 mV or V_GS under 0.1 V at the operating point)")
    # each stage's own third harmonic: the chain's phasors at f and 3 f, and the stages' transfers
    _, d = sweep.read_table(os.path.join(folder, "hd3_chain.txt"))
    if d.shape[1] != 1 + len(CHAIN_NODES):
        raise BenchError(f"hd3_chain.txt: {d.shape[1]} columns, want {1 + len(CHAIN_NODES)}")
    ph1 = [spectrum.tone_phasor(d[:, 0], d[:, 1 + k], f_tone, t_start, periods) for k in range(len(CHAIN_NODES))]
    ph3 = [spectrum.tone_phasor(d[:, 0], d[:, 1 + k], f_tone, t_start, periods, harmonic=3)
           for k in range(len(CHAIN_NODES))]
    h1, h3 = cell_transfers(head, netlist, folder, 0, code, f_tone, "hd3_ac")
    split = budget.hd3_by_cell(ph1, ph3, h1, h3)
    for name, own, at_out in zip(budget.STAGES, split["own_dbc"], split["at_out_dbc"]):
        say(f"hd3_{name}_dbc", own)
        say(f"hd3_{name}_at_out_dbc", at_out)
    gains = ", ".join(f"{n} {g:+.3f} dB" for n, g in zip(budget.STAGES, split["gain_err_db"]))
    carried = split["input_at_out_dbc"]
    print(f"note: each stage's fundamental gain against its small-signal transfer at {f_tone / 1e6:g} MHz: "
          f"{gains}; the input pins' own third harmonic at the output: "
          + ("none" if carried is None else f"{carried:.1f} dBc"))


def bench_edge():
    """200 mVppd at 0.95 fc in each mode: gain against the small-signal gain, and V_DS margins."""
    header_path, netlist, folder = environment()
    code, _ = searched_code(header_path, netlist, folder)
    head = ngspice.header(header_path)
    say("trim_code", code)
    worst_margin = None
    for bw, m in ((0, "10"), (1, "20")):
        f, h, _, _ = ac_run(head, netlist, folder, bw, code, f"edge_ac{bw}")
        fc = measure.cutoff_hz(f, h)
        ftone = 0.95 * fc
        small = abs(np.interp(ftone, f, np.abs(h)))
        periods = int(round(2e-6 * ftone))
        t, vout, margin, where, n_sw = tone_run(head, netlist, folder, bw, code, ftone, 15e-6, periods,
                                                f"edge{bw}")
        amp = spectrum.tone_amplitude(t, vout, ftone, 15e-6, periods)
        say(f"edge_gain_err{m}_db", 20 * np.log10(amp / 0.1 / small))    # input 100 mV peak
        say(f"edge_vds_margin{m}_mv", 1000 * margin)
        print(f"note: BW20={bw}: least margin on {where}; {n_sw} MOS left out as switches")
        worst_margin = margin if worst_margin is None else min(worst_margin, margin)
    say("edge_vds_margin_mv", 1000 * worst_margin)


# --- bq3: the Q = 6.51 cell alone (the drawn core's own row) --------------------------------

BQ3_CM = 0.82       # V: nf_bq2's output level at tt, the input common mode nf_bq3 is designed for


def bq3_deck(head, netlist, bw20, code, tag, sweep_card="dec 100 1meg 100meg"):
    """nf_bq3 alone: fed by nf_bias and nf_mirror, driven at BQ3_CM, loaded by nf_buf and 2 pF a side.

    The other mirror outputs are loaded by diodes as their blocks load them (a PMOS diode on IB1
    and IBO, an NMOS diode on IB2). The input source is the bench's (nf_bq3's input is a gate).
    """
    bits = [(code >> k) & 1 for k in range(4)]
    pins = "\n".join(f"vt{k} t{k} 0 {{{bits[k]}*vdd}}" for k in range(4))
    return f"""* nf_bq3 alone, BW20={bw20}, code={code}
{head}
.include "{netlist}"
vdd vdd 0 {{vdd}}
vcm cm 0 {BQ3_CM}
vsig sig 0 dc 0 ac 1
eip inp cm sig 0 0.5
ein inn cm sig 0 -0.5
vbw bw 0 {{{bw20}*vdd}}
{pins}
xbias vdd 0 iref nf_bias
xmirror vdd 0 iref ib1 ib2 ib3 ibo nf_mirror
xl1 ib1 ib1 vdd vdd sg13_lv_pmos l=1u w=10u ng=1
xlo ibo ibo vdd vdd sg13_lv_pmos l=1u w=10u ng=1
xl2 ib2 ib2 0 0 sg13_lv_nmos l=1u w=5u ng=1
xbq3 vdd 0 inp inn o3p o3n ib3 bw t0 t1 t2 t3 nf_bq3
xbuf vdd 0 o3p o3n outp outn ibo2 nf_buf
xlb ibo2 ibo2 vdd vdd sg13_lv_pmos l=1u w=10u ng=1
ibuf ibo2 0 10u
cl1 outp 0 2p
cl2 outn 0 2p
.control
set wr_singlescale
set wr_vecnames
op
print v(xbias.nr)
ac {sweep_card}
let h3 = (v(o3p) - v(o3n)) / (v(inp) - v(inn))
wrdata {tag}_h3.txt h3
.endc
.end
"""


def bench_bq3():
    """nf_bq3 alone: the code whose 10 MHz f0 is nearest 0.972 x 10 MHz at 1.2 V / 27 C, held;
    each mode's fitted f0 and Q, and the worse Q error against 6.51."""
    header_path, netlist, folder = environment()
    search = ngspice.header(header_path, vdd=SEARCH_VDD, temp=SEARCH_TEMP)
    want = CELL_F0[2] * FC_NOMINAL[0]

    def fit_of(head, bw20, code, tag, card="dec 100 1meg 100meg"):
        log = ngspice.run(bq3_deck(head, netlist, bw20, code, tag, card), folder, tag)
        check_bias(values(log), key="v(xbias.nr)")
        f, h = sweep.read_ac(os.path.join(folder, f"{tag}_h3.txt"))
        sel = f < 3 * CELL_F0[2] * FC_NOMINAL[bw20]
        return fit.fit_biquad(f[sel], h[sel])[:2]

    code, _, _ = trim.search_code(lambda c: fit_of(search, 0, c, f"search{c}", "dec 40 1meg 40meg")[0], want)
    head = ngspice.header(header_path)
    say("trim_code", code)
    errs = []
    for bw, m in ((0, "10"), (1, "20")):
        f0, q = fit_of(head, bw, code, f"bq3_{bw}")
        say(f"bq3_f0_{m}_mhz", f0 / 1e6)
        say(f"bq3_q_{m}", q)
        errs.append(100 * (q / CELL_Q[2] - 1))
    say("q_err_pct", worst_signed(errs))


BENCHES = {"trim": bench_trim, "noise": bench_noise, "loop": bench_loop, "chansel": bench_chansel,
           "edge": bench_edge, "hd3": bench_hd3, "bq3": bench_bq3}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m nf.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except (BenchError, ngspice.NgspiceError, ngspice.HeaderError, ValueError) as exc:   # ProbeError, SweepError too
        print(f"bench {argv[0]} failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
