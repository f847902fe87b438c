"""Command benches of newel-follower, run by signoff as `python3 -m nf.benches NAME`.

Each bench reads $SIGNOFF_HEADER (the kit's models for the corner, `.temp` and `.param vdd` of the
row's point) and $SIGNOFF_NETLIST (the leaf blocks as signoff simulates them), fills the decks of
benches/ with them (nf.ngspice.deck: ac, search, noise, loop, chansel, tone, stages, bq3), runs
them in $SIGNOFF_DIR, and prints its figures as `name = number`. A failed simulation, a dead bias
(IREF below half its nominal 10 uA) or an unmeasurable response ends the bench with a non-zero
exit and no figure.

The whole-filter decks include the top level cells/newel_follower.spice and the one fixture,
benches/fixture.spice: a 200 ohm differential source (100 ohm a leg) at the input common mode
0.80 V, 2 pF a side on the outputs, BW20 and TRIM<3:0> driven to VSS or VDD.

The code is searched for each mode (review DR-29, as a receiver's calibration does; the
specification, use case 1): at 1.2 V / 27 C for the corner's process, the 10 MHz mode's code by
the successive-approximation search and the 20 MHz mode's by a walk from it
(nf.ngspice.searched_codes); each bench holds, in each mode it measures, the code searched in that
mode. `trim_code` is the 10 MHz mode's code, trim_code_20m the 20 MHz mode's.

    trim     search both modes' codes at 1.2 V / 27 C, hold each at the row's supply and
             temperature: fc, ripple and attenuation in both modes, fc20/fc10, fc at codes 0 and
             15, each cell's fitted f0 and Q, each cell's departure from its fitted section at fc
             and the rest of the chain's droop at fc (the cut-off budget's, nf.budget); the
             codes' least distance from the ends of 0..15
             (trim_code_margin_lsb, 1 or more wanted); and at the trim point itself (1.2 V,
             27 C): the ripple in both modes (ripple_trim_db the worse), fc20/fc10 with each
             mode's code (fc_ratio_err_pct against 2) and with the 10 MHz code held in both
             (fc_ratio_held_err_pct, from the searches' runs), each cell's departure from its
             fitted section at 0.95 fc (depart_bqK_db, the worst of the two modes by magnitude)
    noise    the 10 MHz mode's code, then .noise in the 10 MHz mode: input-referred rms
             10 kHz - 10 MHz and each block's share of the output noise power
    loop     both codes, then each biquad's local loop by Tian's return ratio at M2's gate,
             differential and common mode, both modes, at the mode's code and codes 0 and 15;
             and where a cell has a fold booster (nets FP/FN into it, GFP/GFN out to MF's gate),
             the booster's loop broken at MF's gate the same way (its own figures)
    chansel  both codes, then a transient of the whole filter: wanted tone at 0.3 fc and blocker
             at 2 fc, both 200 mVppd; BW20 changes mid-run by an inverter edge, the tones and the
             code (the 10 MHz mode's, then the 20 MHz mode's) with it
    edge     both codes, then 200 mVppd at 0.95 fc in each mode: the large-signal gain against
             the small-signal one, and the least V_DS - V_dsat of the devices that carry the
             band-edge swing (nf_bq3's D node swings about Q f/f0 times its output)
    hd3      the 10 MHz mode's code, then HD3 of 200 mVppd at 1 MHz in the 10 MHz mode, the least
             V_DS - V_dsat, and each stage's own third harmonic
    bq3      nf_bq3 alone (the drawn cell's own row): its code searched in each mode (its f0
             nearest 0.972 fc of the mode), its fitted Q in both modes
    recover  both codes, then in each mode a 200 mVppd burst at 0.95 fc for about 2 us, then
             silence: the output's differential and common-mode peak-to-peak in a 2 us window
             that opens 8 us after the burst ends (a filter at rest reads a few uV)
    recover70  the same with a 70 mVppd burst
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from nf import budget, fit, loop, measure, ngspice, noise, probes, spectrum, sweep, trim
# the parts the model bench (nf.model) shares, from the one module both import
from nf.ngspice import (CELL_F0, CELL_Q, FC_NOMINAL, IREF_NOMINAL, SEARCH_VDD, SEARCH_TEMP,  # noqa: F401
                        BenchError, ac_run, check_bias, environment, r_nominal, say, searched_code,
                        searched_codes, values, worst_signed)

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "newel_follower.spice"


def response(header, netlist, folder, bw20, code, tag):
    """response_of one .ac run of the whole filter (benches/ac.sp)."""
    return response_of(*ac_run(header, netlist, folder, bw20, code, tag), bw20)


def response_of(f, h, cells, iref, bw20):
    """fc, ripple, attenuation, per-cell (f0, Q), each cell's departure from its fitted section
    (dB, nf.fit.departure_db) at 0.95 fc ("depart") and at fc ("depart_fc", the cut-off budget's),
    and rest_droop: the gain of the rest of the chain (the output over the three cells' product:
    the buffer, and the 200 ohm source into the input pins) at fc against its lowest frequency, dB.
    f, h: the filter's response; cells: each biquad's in the chain; bw20: the mode."""
    fc = measure.cutoff_hz(f, h)
    fits, depart, depart_fc = [], [], []
    for rel, hc in zip(CELL_F0, cells):
        sel = f < 3 * rel * FC_NOMINAL[bw20]
        f0, q, k = fit.fit_biquad(f[sel], hc[sel])
        fits.append((f0, q))
        depart.append(fit.departure_db(f, hc, f0, q, k, 0.95 * fc))
        depart_fc.append(fit.departure_db(f, hc, f0, q, k, fc))
    rest = measure.gain_db(h / (cells[0] * cells[1] * cells[2]))
    droop = measure.interp_logf(f, rest, fc) - rest[0]
    return {"fc": fc, "ripple": measure.ripple_db(f, h, fc), "atten": measure.atten_db(f, h, fc),
            "fits": fits, "depart": depart, "depart_fc": depart_fc, "rest_droop": droop, "iref": iref}


def mode_ratio_err_pct(fc10, fc20):
    """fc20/fc10 against the design's 2, in % (review DR-29). Raises BenchError unless both
    cut-offs are positive and finite."""
    if not (np.isfinite(fc10) and np.isfinite(fc20) and fc10 > 0 and fc20 > 0):
        raise BenchError(f"cut-offs {fc10} and {fc20} Hz: no mode ratio")
    return 100 * (fc20 / fc10 / 2 - 1)


def trim_point(header_path, netlist, folder, codes, res=None):
    """The figures at the trim point itself (1.2 V, 27 C, each mode at its searched code, codes
    {bw20: code}; reviews DR-24 and DR-29), as {name: value}: each mode's ripple, the worse of the
    two, fc20/fc10 and its error against 2, and each cell's departure from its fitted section at
    0.95 fc in each mode and the worst of the two by magnitude. res: the two modes' responses when
    the row's point is the trim point (else two .ac runs there)."""
    if res is None:
        head = ngspice.header(header_path, vdd=SEARCH_VDD, temp=SEARCH_TEMP)
        res = {bw: response(head, netlist, folder, bw, codes[bw], f"trimpt{bw}") for bw in (0, 1)}
    out = {}
    for bw, m in ((0, "10"), (1, "20")):
        out[f"ripple_trim{m}_db"] = res[bw]["ripple"]
        for k, d in enumerate(res[bw]["depart"], start=1):
            out[f"depart_bq{k}_{m}_db"] = d
    out["ripple_trim_db"] = max(out["ripple_trim10_db"], out["ripple_trim20_db"])
    out["fc_ratio_trim"] = res[1]["fc"] / res[0]["fc"]
    out["fc_ratio_err_pct"] = mode_ratio_err_pct(res[0]["fc"], res[1]["fc"])
    for k in (1, 2, 3):
        out[f"depart_bq{k}_db"] = worst_signed([out[f"depart_bq{k}_10_db"], out[f"depart_bq{k}_20_db"]])
    return out


def code_figures(codes):
    """The searched codes' figures (review DR-29), from searched_codes' {bw20: (code, fc, tried)}:
    each mode's code and searched cut-off, the codes' least distance from the ends of 0..15 in
    LSB, and fc20/fc10 with the 10 MHz mode's code held in both modes (both cut-offs from the
    searches' runs: the 20 MHz walk starts at that code) and its error against 2. Raises
    BenchError if the 20 MHz search did not try the 10 MHz code."""
    (c10, fc10, tried10), (c20, fc20, tried20) = codes[0], codes[1]
    if c10 not in tried20 or c10 not in tried10:
        raise BenchError(f"the 20 MHz mode's search did not try code {c10}: no held mode ratio")
    return {"trim_code": c10, "trim_code_10m": c10, "trim_code_20m": c20,
            "fc_search_mhz": fc10 / 1e6, "fc_search_20m_mhz": fc20 / 1e6,
            "trim_code_margin_lsb": trim.code_margin_lsb([c10, c20]),
            "fc_ratio_held_trim": tried20[c10] / tried10[c10],
            "fc_ratio_held_err_pct": mode_ratio_err_pct(tried10[c10], tried20[c10])}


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


def bench_trim():
    header_path, netlist, folder = environment()
    searched = searched_codes(header_path, netlist, folder)
    codes = {bw: searched[bw][0] for bw in (0, 1)}
    head = ngspice.header(header_path)
    vdd_now = float(os.environ.get("SIGNOFF_VDD", "nan"))
    temp_now = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    # the same temperature at 1.2 V, for the supply shift of each cell's f0
    head12 = ngspice.header(header_path, vdd=SEARCH_VDD, temp=temp_now) if np.isfinite(temp_now) else None
    for name, value in code_figures(searched).items():
        say(name, value)
    res = {bw: response(head, netlist, folder, bw, codes[bw], f"row{bw}") for bw in (0, 1)}
    say("iref_ua", res[0]["iref"] * 1e6)
    track = {}
    for bw, m in ((0, "10"), (1, "20")):
        say(f"fc{m}_mhz", res[bw]["fc"] / 1e6)
        say(f"ripple{m}_db", res[bw]["ripple"])
        say(f"atten{m}_db", res[bw]["atten"])
        for k, (f0, q) in enumerate(res[bw]["fits"], start=1):
            say(f"bq{k}_f0_{m}_mhz", f0 / 1e6)
            say(f"bq{k}_q_{m}", q)
        # what the cut-off budget needs beyond the fits (nf.budget.cutoff_budget)
        for k, d in enumerate(res[bw]["depart_fc"], start=1):
            say(f"bq{k}_depart_fc_{m}_db", d)
        say(f"rest_droop_{m}_db", res[bw]["rest_droop"])
        ref = None
        if head12 is not None and np.isfinite(vdd_now) and abs(vdd_now - SEARCH_VDD) > 1e-6:
            ref = response(head12, netlist, folder, bw, codes[bw], f"ref12_{bw}")["fits"]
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
    # the trim point itself (DR-24, DR-29): the same at every row's point of a corner
    at_trim = abs(vdd_now - SEARCH_VDD) < 1e-6 and abs(temp_now - SEARCH_TEMP) < 1e-6
    for name, value in trim_point(header_path, netlist, folder, codes, res if at_trim else None).items():
        say(name, value)


def bench_noise():
    header_path, netlist, folder = environment()
    code = searched_code(header_path, netlist, folder, 0)[0]
    head = ngspice.header(header_path)
    deck = ngspice.deck("noise", header=head, netlist=netlist, code=code)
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

def bench_loop():
    header_path, netlist, folder = environment()
    searched = searched_codes(header_path, netlist, folder)
    head = ngspice.header(header_path)
    probed = os.path.join(folder, "cells_probed.spice")
    with open(probed, "w", encoding="utf-8") as fh:
        fh.write(loop.probed_netlist(Path(netlist).read_text()))
    boosted = [int(cell[-1]) for cell in loop.booster_cells(Path(netlist).read_text())]
    say("trim_code", searched[0][0])
    say("trim_code_20m", searched[1][0])
    worst = {k: None for k in (1, 2, 3)}
    gm_worst, bound_any = None, False
    boost = {}
    for bw in (0, 1):
        for c in sorted({searched[bw][0], 0, 15}):
            res, res_b = loop_state(head, probed, folder, bw, c, boosted)
            for k, (pm, gm, bound) in res.items():
                worst[k] = pm if worst[k] is None else min(worst[k], pm)
                gm_worst = gm if gm_worst is None else min(gm_worst, gm)
                bound_any |= bound
            for key, m in res_b.items():
                boost.setdefault(key, []).append(m)
    for k in (1, 2, 3):
        say(f"pm{k}_deg", worst[k])
    say("gm_db", gm_worst)
    for name, value in booster_figures(boost).items():
        say(name, value)
    if not boosted:
        print("note: no biquad has a fold booster (nets FP, FN, GFP, GFN): no booster loop")
    if bound_any:
        print("note: at least one gain margin is the bound -20 log|T(10 GHz)|: "
              "no -180 deg crossing below 10 GHz")


def booster_figures(boost):
    """The booster loops' figures from {(k, "dm" or "cm"): [margins of each mode and code]}: for
    each, the least phase margin (boost{k}_pm_{dm,cm}_deg) and the least unity-gain frequency
    (boost{k}_ugf_{dm,cm}_mhz) over the modes and codes run. Raises BenchError on a key with no
    margins."""
    out = {}
    for (k, mode), ms in sorted(boost.items()):
        if not ms:
            raise BenchError(f"nf_bq{k}'s booster, {mode}: no margins")
        out[f"boost{k}_pm_{mode}_deg"] = min(m["pm_deg"] for m in ms)
        out[f"boost{k}_ugf_{mode}_mhz"] = min(m["f_unity"] for m in ms) / 1e6
    return out


def loop_state(head, probed, folder, bw20, code, boosted=()):
    """At one mode and code: ({cell: (least pm over DM and CM, least gm, gm is a bound)},
    {(cell, "dm" or "cm"): margins of its booster loop} for the cells in boosted).

    One run of benches/loop.sp on the probed netlist: for each biquad and mode, the voltage
    injection's record (v(x), v(y), ...) and the current injection's (..., the current through the
    P side's 0 V source), each in columns of real and imaginary parts after the frequency; and the
    same for each booster loop at MF's gate (nf.loop.booster_runs).
    """
    tag = f"loop_bw{bw20}_c{code}"
    runs = sum((loop.booster_runs(f"xdut.xbq{k}", f"{tag}_boost{k}") for k in boosted), [])
    runs = "\n".join(runs) or "* no biquad has a fold booster"
    log = ngspice.run(ngspice.deck("loop", header=head, netlist=probed, code=code, mode=bw20, tag=tag,
                                   booster_runs=runs), folder, tag)
    check_bias(values(log))
    out = {}
    for k in (1, 2, 3):
        pms, gms, bound = [], [], False
        for mode in ("dm", "cm"):
            stem = os.path.join(folder, f"{tag}_bq{k}_{mode}")
            _, dv = sweep.read_table(f"{stem}_v.txt")
            _, di = sweep.read_table(f"{stem}_i.txt")
            if dv.shape[1] != 7 or di.shape[1] != 7:
                raise BenchError(f"{stem}: {dv.shape[1]} and {di.shape[1]} columns, want 7")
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
    out_b = {}
    for k in boosted:
        for mode in ("dm", "cm"):
            stem = os.path.join(folder, f"{tag}_boost{k}_{mode}")
            m = loop.margins_of_records(sweep.read_table(f"{stem}_v.txt")[1], sweep.read_table(f"{stem}_i.txt")[1])
            say(f"{tag}_boost{k}_{mode}_pm_deg", m["pm_deg"])
            say(f"{tag}_boost{k}_{mode}_ugf_mhz", m["f_unity"] / 1e6)
            out_b[(k, mode)] = m
    return out, out_b


# --- chansel: the whole filter selecting the channel in a transient ---------------------------

# The stimulus of benches/chansel.sp: 200 mVppd (100 mV peak, 50 mV a leg) wanted tone at 0.3 fc
# and blocker at 2 fc of each mode, BW20 switched at t_switch; the windows (start, length) hold
# whole periods of both tones of their mode.
CHANSEL = {"amp": 0.1, "tones": {"10": (3e6, 20e6), "20": (6e6, 40e6)}, "t_switch": 20e-6,
           "t_end": 28e-6, "windows": {"10": (15e-6, 5e-6), "20": (23e-6, 5e-6)}}


def bench_chansel():
    header_path, netlist, folder = environment()
    searched = searched_codes(header_path, netlist, folder)
    code, code20 = searched[0][0], searched[1][0]
    head = ngspice.header(header_path)
    amp, t_sw, t_end = CHANSEL["amp"], CHANSEL["t_switch"], CHANSEL["t_end"]
    (fw10, fb10), (fw20, fb20) = CHANSEL["tones"]["10"], CHANSEL["tones"]["20"]
    deck = ngspice.deck("chansel", header=head, netlist=netlist, code=code, code_after=code20, amp=amp,
                        f_want10=f"{fw10:g}", f_block10=f"{fb10:g}", f_want20=f"{fw20:g}",
                        f_block20=f"{fb20:g}", t_switch=f"{t_sw:g}", t_edge=t_sw + 1e-9, t_end=t_end)
    ngspice.run(deck, folder, "chansel", timeout_s=3000)
    _, d = sweep.read_table(os.path.join(folder, "chansel_out.txt"))
    t, vout, vnr, bw = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    after = t >= CHANSEL["windows"]["10"][0]
    iref = np.min(vnr[after]) / r_nominal()
    if not iref >= IREF_NOMINAL / 2:
        raise BenchError(f"bias dead: IREF {iref * 1e6:.3g} uA after 15 us; run voided")
    vdd_now = float(np.max(bw[t < t_sw]))
    if not (np.min(bw[(t > t_sw + 50e-9)]) > 0.9 * vdd_now and np.max(bw[(t > 15e-6) & (t < t_sw)]) < 0.1 * vdd_now):
        raise BenchError("BW20 did not go from 0 to VDD at the switch")
    sel = []
    for m in ("10", "20"):
        (start, length), (fw, fb) = CHANSEL["windows"][m], CHANSEL["tones"][m]
        periods_w, periods_b = round(length * fw), round(length * fb)
        aw = spectrum.tone_amplitude(t, vout, fw, start, periods_w)
        ab = spectrum.tone_amplitude(t, vout, fb, start, periods_b)
        s = 20 * np.log10(aw / ab)
        say(f"sel{m}_db", s)
        say(f"wanted{m}_gain_db", 20 * np.log10(aw / amp))
        sel.append(s)
    say("trim_code", code)
    say("trim_code_20m", code20)
    say("iref_ua", iref * 1e6)
    say("sel_db", min(sel))


# --- edge: full-scale tone at the band edge (the Q = 6.51 cell's D node swings Q f/f0 times O) ----

# The differential nodes of the chain, input to output, as benches/tone.sp records them (its
# _chain.txt) and benches/stages.sp takes each stage's transfer between them (t1..t4).
CHAIN_NODES = ("v(inp)-v(inn)", "v(xdut.o1p)-v(xdut.o1n)", "v(xdut.o2p)-v(xdut.o2n)",
               "v(xdut.o3p)-v(xdut.o3n)", "v(outp)-v(outn)")
STAGE_TRANSFERS = ("t1", "t2", "t3", "t4")
TONE_PEAK = 0.1     # V: 200 mVppd differential


def tone_run(head, netlist, folder, bw20, code, ftone, t_start, periods, tag, step=1e-9):
    """A 200 mVppd differential tone through the whole filter, with the headroom of its devices.

    Runs the operating point (V_dsat and V_DS of every MOS of the signal cells, nf.probes), then a
    transient to t_start + periods / ftone. Returns (t, v_out differential, least margin over
    the window, the device that has it, the number of devices left out as switches). The run is
    voided (BenchError) on a dead bias or a missing record. One run of benches/tone.sp; it also
    writes {tag}_chain.txt: time and the differential voltages of CHAIN_NODES (the filter's input
    pins, o1, o2, o3, the output).
    """
    found = probes.devices(Path(netlist).read_text(), TOP.read_text())
    vds = [e for _, e, _, _ in found]
    sat_lines, sat_files = probes.control_lines([p for _, _, p, _ in found], f"{tag}_vdsat")
    op_lines, op_files = probes.control_lines(vds + [g for _, _, _, g in found], f"{tag}_op")
    tr_lines, tr_files = probes.control_lines(vds, f"{tag}_vds")
    t_end = t_start + periods / ftone
    deck = ngspice.deck("tone", header=head, netlist=netlist, code=code, mode=bw20, amp=TONE_PEAK,
                        freq=f"{ftone:.8g}", step=f"{step:g}", stop=f"{t_end + 20 * step:.8g}",
                        probes_op="\n".join(sat_lines + op_lines), probes_tran="\n".join(tr_lines), tag=tag)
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

    One run of benches/stages.sp (its own operating point, bias checked), 21 points from ftone to
    3 ftone. Returns (h at ftone, h at 3 ftone), each a complex array of the four stages (nf_bq1
    from the input pins, nf_bq2, nf_bq3, nf_buf: each its output over its input in the chain).
    """
    names = STAGE_TRANSFERS
    deck = ngspice.deck("stages", header=head, netlist=netlist, code=code, mode=bw20,
                        sweep=f"lin 21 {ftone:.10g} {3 * ftone:.10g}", tag=tag)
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
    code = searched_code(header_path, netlist, folder, 0)[0]
    head = ngspice.header(header_path)
    f_tone, t_start, periods = 1e6, 15e-6, 5
    t, vout, margin, where, n_sw = tone_run(head, netlist, folder, 0, code, f_tone, t_start, periods,
                                            "hd3", step=2e-9)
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
    searched = searched_codes(header_path, netlist, folder)
    head = ngspice.header(header_path)
    say("trim_code", searched[0][0])
    say("trim_code_20m", searched[1][0])
    worst_margin = None
    for bw, m in ((0, "10"), (1, "20")):
        code = searched[bw][0]
        f, h, _, _ = ac_run(head, netlist, folder, bw, code, f"edge_ac{bw}")
        fc = measure.cutoff_hz(f, h)
        ftone = 0.95 * fc
        small = abs(np.interp(ftone, f, np.abs(h)))
        periods = int(round(2e-6 * ftone))
        t, vout, margin, where, n_sw = tone_run(head, netlist, folder, bw, code, ftone, 15e-6, periods,
                                                f"edge{bw}")
        amp = spectrum.tone_amplitude(t, vout, ftone, 15e-6, periods)
        say(f"edge_gain_err{m}_db", 20 * np.log10(amp / TONE_PEAK / small))
        say(f"edge_vds_margin{m}_mv", 1000 * margin)
        print(f"note: BW20={bw}: least margin on {where}; {n_sw} MOS left out as switches")
        worst_margin = margin if worst_margin is None else min(worst_margin, margin)
    say("edge_vds_margin_mv", 1000 * worst_margin)


# --- recover: the filter back at rest after a band-edge burst ---------------------------------

# A burst of whole periods at 0.95 fc of each mode (at the mode's searched code) lasting about
# RECOVER["burst"], then silence; the output's differential and common-mode peak-to-peak over a
# window of RECOVER["window"] that opens RECOVER["wait"] after the burst ends. A filter at rest
# reads a few uV there; one that a burst has thrown into a self-sustained oscillation reads the
# oscillation. The burst's peak: 200 mVppd (recover) and 70 mVppd (recover70).
RECOVER = {"burst": 2e-6, "wait": 8e-6, "window": 2e-6, "step": 1e-9}
RECOVER_PEAK = {"recover": 0.1, "recover70": 0.035}


def burst_run(head, netlist, folder, bw20, code, ftone, amp, tag):
    """One burst through the whole filter (benches/burst.sp): amp (peak, V differential) at ftone
    for the whole number of periods nearest RECOVER["burst"], then silence. Returns the output's
    differential and common-mode peak-to-peak (V) in the quiet window, and the differential
    peak-to-peak over the burst's last ten periods (the tone that passed). The run is voided
    (BenchError) on a dead bias at the operating point or in the window, or a record that is
    missing, short or garbled."""
    periods = int(round(RECOVER["burst"] * ftone))
    if periods < 1:
        raise BenchError(f"{tag}: a burst of {RECOVER['burst']} s holds no period of {ftone:.6g} Hz")
    t_burst = periods / ftone
    start, length, step = t_burst + RECOVER["wait"], RECOVER["window"], RECOVER["step"]
    deck = ngspice.deck("burst", header=head, netlist=netlist, code=code, mode=bw20, amp=amp,
                        freq=f"{ftone:.10g}", t_burst=f"{t_burst:.10g}", step=f"{step:g}",
                        stop=f"{start + length + 20 * step:.10g}", tag=tag)
    log = ngspice.run(deck, folder, tag, timeout_s=3000)
    check_bias(values(log))
    cols, d = sweep.read_table(os.path.join(folder, f"{tag}_out.txt"))
    if d.ndim != 2 or d.shape[1] != 4:
        raise BenchError(f"{tag}_out.txt: columns {cols}, want time, OUTP, OUTN, IREF's node")
    t, outp, outn = d[:, 0], d[:, 1], d[:, 2]
    quiet = (t >= start) & (t <= start + length)
    if not np.any(quiet) or not np.min(d[quiet, 3]) / r_nominal() >= IREF_NOMINAL / 2:
        raise BenchError(f"{tag}: bias dead in the quiet window; run voided")
    dm = spectrum.window_ptp(t, outp - outn, start, length)
    cm = spectrum.window_ptp(t, (outp + outn) / 2, start, length)
    last = min(periods, 10) / ftone
    tone = spectrum.window_ptp(t, outp - outn, t_burst - last, last)
    return dm, cm, tone


def rest_figures(rest):
    """The recover benches' figures from {bw20: (dm, cm)} in volts: each mode's differential and
    common-mode peak-to-peak in mV (rest_dm10_mvpp, rest_cm20_mvpp, ...) and the larger of the two
    modes for each (rest_dm_mvpp, rest_cm_mvpp). Raises BenchError unless both modes are there
    with finite, non-negative values."""
    if sorted(rest) != [0, 1]:
        raise BenchError(f"quiet windows of modes {sorted(rest)}: want both, 0 and 1")
    out = {}
    for bw, m in ((0, "10"), (1, "20")):
        for name, v in zip(("dm", "cm"), rest[bw]):
            if not (np.isfinite(v) and v >= 0):
                raise BenchError(f"BW20={bw}: a {name} peak-to-peak of {v}: not a measurement")
            out[f"rest_{name}{m}_mvpp"] = 1000 * v
    for name in ("dm", "cm"):
        out[f"rest_{name}_mvpp"] = max(out[f"rest_{name}10_mvpp"], out[f"rest_{name}20_mvpp"])
    return out


def bench_recover(which="recover"):
    """A burst at 0.95 fc in each mode, then silence: the output's peak-to-peak once the burst has
    ended (RECOVER); which names the burst's level (RECOVER_PEAK)."""
    header_path, netlist, folder = environment()
    searched = searched_codes(header_path, netlist, folder)
    head = ngspice.header(header_path)
    amp = RECOVER_PEAK[which]
    say("trim_code", searched[0][0])
    say("trim_code_20m", searched[1][0])
    rest = {}
    for bw, m in ((0, "10"), (1, "20")):
        code = searched[bw][0]
        f, h, _, _ = ac_run(head, netlist, folder, bw, code, f"{which}_ac{bw}")
        ftone = 0.95 * measure.cutoff_hz(f, h)
        dm, cm, tone = burst_run(head, netlist, folder, bw, code, ftone, amp, f"{which}{bw}")
        rest[bw] = (dm, cm)
        say(f"burst{m}_mhz", ftone / 1e6)
        say(f"burst_out{m}_mvpp", 1000 * tone)
    for name, value in rest_figures(rest).items():
        say(name, value)


# --- bq3: the Q = 6.51 cell alone (the drawn core's own row) --------------------------------

def bench_bq3():
    """nf_bq3 alone: in each mode the code whose f0 is nearest 0.972 fc of the mode at 1.2 V /
    27 C (the 10 MHz mode's searched, the 20 MHz mode's walked from it), held; each mode's fitted
    f0 and Q at its code, and the worse Q error against 6.51."""
    header_path, netlist, folder = environment()
    search = ngspice.header(header_path, vdd=SEARCH_VDD, temp=SEARCH_TEMP)

    def fit_of(head, bw20, code, tag, card="dec 100 1meg 100meg"):
        log = ngspice.run(ngspice.deck("bq3", header=head, netlist=netlist, code=code, mode=bw20,
                                       sweep=card, tag=tag), folder, tag)
        check_bias(values(log), key="v(xbias.nr)")
        f, h = sweep.read_ac(os.path.join(folder, f"{tag}_h3.txt"))
        sel = f < 3 * CELL_F0[2] * FC_NOMINAL[bw20]
        return fit.fit_biquad(f[sel], h[sel])[:2]

    def f0_of(bw20):
        stop = f"{4 * FC_NOMINAL[bw20]:.6g}"
        return lambda c: fit_of(search, bw20, c, f"search{c}_bw{bw20}", f"dec 40 1meg {stop}")[0]

    codes = {0: trim.search_code(f0_of(0), CELL_F0[2] * FC_NOMINAL[0])[0]}
    codes[1] = trim.walk_code(f0_of(1), CELL_F0[2] * FC_NOMINAL[1], codes[0])[0]
    head = ngspice.header(header_path)
    say("trim_code", codes[0])
    say("trim_code_20m", codes[1])
    errs = []
    for bw, m in ((0, "10"), (1, "20")):
        f0, q = fit_of(head, bw, codes[bw], f"bq3_{bw}")
        say(f"bq3_f0_{m}_mhz", f0 / 1e6)
        say(f"bq3_q_{m}", q)
        errs.append(100 * (q / CELL_Q[2] - 1))
    say("q_err_pct", worst_signed(errs))


BENCHES = {"trim": bench_trim, "noise": bench_noise, "loop": bench_loop, "chansel": bench_chansel,
           "edge": bench_edge, "hd3": bench_hd3, "bq3": bench_bq3,
           "recover": lambda: bench_recover("recover"), "recover70": lambda: bench_recover("recover70")}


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
