"""Long multitone records through the model (use case 4 of the specification: records too long for
the transistors in CI): writes docs/model.md.

Run by `make model-record`, after `make model` (the model bench at tt), from the repository root:

    python3 model/long_record.py [PARAMS] [OUT]

PARAMS (default: the tt run of `make model`) is the parameter file that the model bench wrote;
its command.log beside it says whether that bench passed. In each mode an 802.11ax-like comb goes
through the model in Icarus Verilog and in Verilator: tones every 78.125 kHz (the subcarrier
spacing) from 78.125 kHz to 9.53 MHz in the 10 MHz mode (122 tones, a 20 MHz channel's half
band) and to 19.06 MHz in the 20 MHz mode (244 tones, a 40 MHz channel's), 2 mV each, with a
blocker of 100 mV at twice the nominal cut-off (20 or 40 MHz). The record is 10 us to settle, then
20 periods of the comb (256 us) at the model's 1 ns step: 266,000 samples. From each output: the
in-band ripple (peak to peak of the comb's tone gains) and the attenuation of the blocker below
the lowest comb tone's gain, the two simulators' largest difference, and each simulator's build
and run time (wall clock on this machine). The same figures of the fitted sections' product
(evaluated, not simulated) show what the discrete model adds.

The table in OUT (default docs/model.md) is written by this script; do not edit it by hand.
"""
import os
import platform
import re
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nf import fit, model, multitone, sweep  # noqa: E402

DEFAULT_PARAMS = ROOT / "build/signoff/newel_follower.sim.model/spec/model/tt" / model.PARAMS
SPACING = 78.125e3
COMB = {0: 122, 1: 244}                 # tones of the comb in each mode
FC_NOMINAL = {0: 10e6, 1: 20e6}
A_TONE, A_BLOCKER = 2e-3, 0.1
PERIODS = 20                            # comb periods in the window
SETTLE_S = 10e-6


def plan(bw20, step):
    n_window = int(round(PERIODS / SPACING / step))
    n_settle = int(round(SETTLE_S / step))
    comb = SPACING * np.arange(1, COMB[bw20] + 1)
    blocker = 2 * FC_NOMINAL[bw20]
    tones = np.append(comb, blocker)
    amps = np.append(np.full(comb.size, A_TONE), A_BLOCKER)
    return tones, amps, n_settle, n_window


def figures(g_db, tones):
    """(ripple of the comb, attenuation of the blocker below the lowest comb tone) in dB."""
    comb = g_db[:-1]
    return float(comb.max() - comb.min()), float(g_db[0] - g_db[-1])


def transistor_figures(params, step):
    """{bw20: (ripple, attenuation)} of the bench run's .ac at the comb's tones, or None if its
    sweeps are not beside the parameter file."""
    out = {}
    for bw in (0, 1):
        path = Path(params).with_name(f"model_ac{bw}_h.txt")
        if not path.is_file():
            return None
        f, h = sweep.read_ac(str(path))
        tones, _, _, _ = plan(bw, step)
        g = np.interp(np.log10(tones), np.log10(f), 20 * np.log10(np.abs(h)))
        out[bw] = figures(g, tones)
    return out


def bench_status(params):
    """What the model bench said in the run that wrote params (its command.log)."""
    log = Path(params).with_name("command.log")
    if not log.is_file():
        return "no command.log beside the parameter file: the bench's verdict is unknown"
    text = log.read_text()
    m = re.search(r"^fc_err_pct = (\S+)", text, re.M)
    if m:
        return f"the bench passed its checks and printed fc_err_pct = {m.group(1)} %"
    fail = [ln for ln in text.splitlines() if ln.startswith("bench model failed")]
    notes = [ln[6:] for ln in text.splitlines() if ln.startswith("note:") and "would read" in ln]
    out = "the bench FAILED and printed no fc_err_pct: " + (fail[-1] if fail else "(no reason in its log)")
    if notes:
        out += "; " + "; ".join(notes)
    return out


def main(argv):
    params = Path(argv[0]) if argv else DEFAULT_PARAMS
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "docs" / "model.md"
    if not params.is_file():
        print(f"long_record: no parameter file {params}: run `make model` first", file=sys.stderr)
        return 1
    p = model.read_params(params)
    where = re.search(r'NF_FIT_WHERE = "([^"]*)"', params.read_text())
    where = where.group(1) if where else "(not stated)"
    code = {0: int(p["FIT_CODE_10M"]), 1: int(p["FIT_CODE_20M"])}
    step = p["STEP_S"]
    work = ROOT / "build" / "model_record"
    work.mkdir(parents=True, exist_ok=True)
    (work / model.PARAMS).write_text(params.read_text())
    rows, builds = [], {}
    for sim in model.SIMULATORS:
        t0 = time.perf_counter()
        cmd = model.build(sim, work, work / sim)
        builds[sim] = time.perf_counter() - t0
        for bw in (0, 1):
            tones, amps, n_settle, n_window = plan(bw, step)
            u = multitone.record(tones, amps, step, n_settle, n_window)
            y, seconds = model.run(cmd, work / sim, u, bw, code[bw], f"long{bw}")
            np.save(work / sim / f"long{bw}_y.npy", y)
            g = multitone.gains(u, y, tones, step, n_settle, n_window)
            ripple, atten = figures(20 * np.log10(np.abs(g)), tones)
            rows.append((bw, sim, len(u), seconds, ripple, atten))
            print(f"{sim} BW20={bw}: {len(u)} samples in {seconds:.2f} s, ripple {ripple:.3f} dB, "
                  f"attenuation {atten:.2f} dB")
    diffs = {}
    for bw in (0, 1):
        a, b = (np.load(work / sim / f"long{bw}_y.npy") for sim in model.SIMULATORS)
        diffs[bw] = float(np.max(np.abs(a - b)))
    ideal = {}
    for bw in (0, 1):
        tones, _, _, _ = plan(bw, step)
        secs, gbuf = model.sections_of(p, bw)
        h = np.full(tones.shape, complex(gbuf))
        for s in secs:
            h = h * fit.biquad(tones, *s)
        ideal[bw] = figures(20 * np.log10(np.abs(h)), tones)
    write(out, params, where, code, step, rows, builds, diffs, ideal, bench_status(params),
          transistor_figures(params, step))
    print(f"wrote {out}")
    return 0


def write(out, params, where, code, step, rows, builds, diffs, ideal, status, transistors):
    mode = {0: "10 MHz", 1: "20 MHz"}
    lines = [
        "# The model on long multitone records",
        "",
        "Written by `model/long_record.py` (`make model-record`); do not edit by hand. Every figure "
        "here is from the **model** (model/nf_filter.sv) in the simulator named, or, in the last "
        "table, from its fitted sections evaluated as continuous-time biquads; none is from a "
        "transistor run.",
        "",
        f"- Run: {datetime.now(timezone.utc).strftime('%Y-%m-%d %H:%M UTC')} on {platform.node() or 'this machine'} "
        f"({os.cpu_count()} cores), Icarus Verilog and Verilator as installed.",
        f"- Parameters: `{os.path.relpath(params, ROOT)}`, from {where}; step {step * 1e9:g} ns.",
        f"- The model bench of that run: {status}.",
        f"- Records: an 802.11ax-like comb every {SPACING / 1e3:g} kHz, {COMB[0]} tones to "
        f"{COMB[0] * SPACING / 1e6:.2f} MHz (10 MHz mode) or {COMB[1]} to {COMB[1] * SPACING / 1e6:.2f} MHz "
        f"(20 MHz mode), {A_TONE * 1e3:g} mV each, plus a {A_BLOCKER * 1e3:g} mV blocker at twice the "
        f"nominal cut-off (20 or 40 MHz); {SETTLE_S * 1e6:g} us to settle, then {PERIODS} comb periods "
        f"({PERIODS / SPACING * 1e6:g} us) in the window. Tone gains from the window's DFT "
        "(nf/multitone.py).",
        "- Ripple: peak to peak of the comb's tone gains (every tone lies below 0.96 of the nominal "
        "cut-off). Attenuation: the lowest comb tone's gain minus the blocker's.",
        "",
        "| mode | simulator | samples | build (s) | run (s) | ripple (dB) | attenuation at 2 fc (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for bw, sim, n, seconds, ripple, atten in rows:
        lines.append(f"| {mode[bw]} | {sim} | {n} | {builds[sim]:.2f} | {seconds:.2f} | {ripple:.3f} | {atten:.2f} |")
    lines += [
        "",
        "Largest difference between the two simulators' output records: "
        + ", ".join(f"{mode[bw]} mode {diffs[bw]:.3g} V" for bw in (0, 1)) + ".",
        "",
        "The fitted sections' product, evaluated at the same tones (what the discrete model should "
        "give):",
        "",
        "| mode | ripple (dB) | attenuation at 2 fc (dB) |",
        "|---|---|---|",
    ]
    for bw in (0, 1):
        lines.append(f"| {mode[bw]} | {ideal[bw][0]:.3f} | {ideal[bw][1]:.2f} |")
    lines += ["", "The **transistors** in the same bench run (its .ac of the whole filter, "
              "`model_ac0_h.txt` and `model_ac1_h.txt` beside the parameter file, interpolated at the "
              "same tones; the model's parameters were fitted to this run):", ""]
    if transistors:
        lines += ["| mode | ripple (dB) | attenuation at 2 fc (dB) |", "|---|---|---|"]
        for bw in (0, 1):
            lines.append(f"| {mode[bw]} | {transistors[bw][0]:.3f} | {transistors[bw][1]:.2f} |")
    else:
        lines.append("(not found: no transistor figures)")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (model.ModelError, ValueError) as exc:
        print(f"long_record failed: {exc}", file=sys.stderr)
        sys.exit(1)
