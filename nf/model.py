"""The model bench, run by signoff as `python3 -m nf.model`: the SystemVerilog model against the
transistors at one corner.

1. The trim code is searched at 1.2 V / 27 C for the corner's process in each mode (review DR-29:
   the 10 MHz mode's searched, the 20 MHz mode's walked from it, nf.ngspice.searched_codes) and
   each held in its mode. At the row's supply and temperature, one .ac run of the whole filter in each mode
   (nf.ngspice.ac_run, the deck benches/ac.sp) gives the transistors' response h and each cell's
   in-situ response h1, h2, h3 (its output over its input in the chain); the transistors' fc is
   nf.measure.cutoff_hz of h.
2. Each cell is fitted with nf.fit.fit_biquad over f < 3 f0 (f0 the design's), and its response
   must fall at -40 +- 2 dB/dec from 3 f0 to 10 f0 (nf.fit.check_all_pole, review DR-1): a zero
   below 10 f0 is a response that three all-pole sections cannot be.
3. The fits (f0, Q, g of each cell in each mode), the buffer's gain (h over h1 h2 h3 at the
   lowest frequency) and the step are written to $SIGNOFF_DIR/nf_filter_params.svh, which
   model/nf_filter.sv includes.
4. The model (model/nf_tb.sv around model/nf_filter.sv) is built and run in Icarus Verilog and in
   Verilator on a multitone record in each mode; each tone's gain comes from the output record
   (nf.multitone), and the model's fc is nf.measure.cutoff_hz of those gains.

Prints, as `name = number`: the code, each mode's transistor fc and ripple, each cell's fit and
slope, the fc of the fitted sections' product on the .ac grid (the fit's own error, before any
simulator), each simulator's model fc and error in each mode, and fc_err_pct, the worst of the
four with its sign. Also each simulator's pass-band ripple in each mode (to 0.95 of the model's
own fc, from the record's tones) against the transistors' (to 0.95 of theirs), and
model_ripple_err_db, the worst of the four differences by magnitude, sign kept (review DR-27:
model minus transistors; positive, the model ripples more). A simulator that does not build or run, a record that is missing, short or garbled, a fit
that fails, or a cell with a zero below 10 f0 ends the bench non-zero with no fc_err_pct; after a
failed slope check the model is still run and what its fc would read is printed as a note only;
the ripple figures are printed then too (model_ripple_err_db measures how far the fitted
sections are from the transistors' pass band, which is what a cell that is not all-pole moves),
and the bench still ends non-zero.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from nf import fit, measure, multitone, ngspice

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
SOURCES = [MODEL / "nf_tb.sv", MODEL / "nf_filter.sv", MODEL / "nf_biquad.sv"]
PARAMS = "nf_filter_params.svh"
STEP_S = 1e-9                      # the model's step: 1 GHz, 25 to 50 samples a period at fc
FIT_SPAN = 3.0                     # each cell fitted over f < FIT_SPAN x its design f0
MODES = ((0, "10"), (1, "20"))
SIMULATORS = ("icarus", "verilator")
AC_SWEEP = "dec 100 100k 500meg"   # 10 f0 of a cell fitted up to 50 MHz lies inside


class ModelError(RuntimeError):
    """The model cannot give its figure: a simulator missing or failing, a bad record or fit."""


# --- fits and the parameter file ---------------------------------------------------------------

def fit_cell(f, h, f0_design):
    """(f0, Q, g) of one cell's response fitted over f < FIT_SPAN f0_design, and its slope from
    3 f0 to 10 f0 in dB/dec. Raises FitError if the fit fails or the slope cannot be taken; the
    slope is returned, not judged (check_slope judges it)."""
    f, h = measure.checked_sweep(f, h, error=fit.FitError)
    sel = f < FIT_SPAN * f0_design
    f0, q, g = fit.fit_biquad(f[sel], h[sel])
    slope = fit.slope_db_per_dec(f, h, 3.0 * f0, 10.0 * f0)
    return f0, q, g, slope


def check_slope(f, h, f0):
    """None if the cell is all-pole to 10 f0 (nf.fit.check_all_pole), else the reason."""
    try:
        fit.check_all_pole(f, h, f0)
    except fit.FitError as exc:
        return str(exc)
    return None


def fit_mode(f, h, cells, bw20):
    """The model's parameters of one mode from one .ac run.

    f, h: the whole filter's response; cells: the in-situ responses of nf_bq1..nf_bq3 (each
    fitted over FIT_SPAN times its design f0 in that mode). Returns (sections [(f0, Q, g)],
    slopes [dB/dec], buffer gain, failures [cell, mode and slope of each cell that is not
    all-pole to 10 f0: nf.fit.check_all_pole]). The buffer gain is h over the product of the cells at the lowest frequency (real
    part: the buffer and the source's divider, flat in band). Raises FitError or MeasureError on a
    missing, short or garbled response, or a fit that fails.
    """
    if len(cells) != 3:
        raise ModelError(f"{len(cells)} cell responses, need 3")
    sections, slopes, failures = [], [], []
    for k, (rel, hc) in enumerate(zip(ngspice.CELL_F0, cells), start=1):
        f0, q, g, slope = fit_cell(f, hc, rel * ngspice.FC_NOMINAL[bw20])
        sections.append((f0, q, g))
        slopes.append(slope)
        if check_slope(f, hc, f0):
            failures.append(f"nf_bq{k} BW20={bw20} {slope:+.1f}")
    f, h = measure.checked_sweep(f, h)
    product = np.asarray(cells[0]) * np.asarray(cells[1]) * np.asarray(cells[2])
    gbuf = float(np.real(h[0] / product[0]))
    return sections, slopes, gbuf, failures


def cascade_fc(f, sections, gbuf=1.0):
    """fc of gbuf times the product of the sections [(f0, Q, g)] on the frequencies f."""
    h = np.full(np.shape(f), complex(gbuf))
    for f0, q, g in sections:
        h = h * fit.biquad(f, f0, q, g)
    return measure.cutoff_hz(f, h)


def params_text(sets, gbuf, codes, where, step=STEP_S):
    """The parameter file's text.

    sets: {bw20: [(f0, Q, g) of nf_bq1, nf_bq2, nf_bq3]} for bw20 0 and 1; gbuf: {bw20: gain};
    codes: {bw20: the trim code fitted at in that mode}; where: what the fits came from (one line, quoted in the
    model's message). Raises ModelError on a missing mode, a count other than three cells, a value
    not finite, f0 or Q not positive, f0 not below a quarter of the sample rate (the prewarp's tan
    is steep beyond), a missing code or one outside 0..15, or a step not positive.
    """
    if not (step > 0 and np.isfinite(step)):
        raise ModelError(f"step {step} is not a positive time")
    if not isinstance(codes, dict) or set(codes) != {0, 1}:
        raise ModelError(f"need the trim code of both modes (BW20 0 and 1), got {codes!r}")
    for code in codes.values():
        if not (int(code) == code and 0 <= code <= 15):
            raise ModelError(f"trim code {code} is not 0..15")
    if set(sets) != {0, 1} or set(gbuf) != {0, 1}:
        raise ModelError("need the parameters of both modes (BW20 0 and 1)")
    lines = [
        "// nf_filter parameters, written by nf/model.py (the model bench); do not edit.",
        f"// From: {where}",
        f"localparam int NF_FIT_CODE_10M = {int(codes[0])};",
        f"localparam int NF_FIT_CODE_20M = {int(codes[1])};",
        f'localparam string NF_FIT_WHERE = "{_quoted(where)}";',
        f"localparam real NF_STEP_S = {step!r};",
    ]
    for bw, m in MODES:
        if len(sets[bw]) != 3:
            raise ModelError(f"{len(sets[bw])} cells in mode BW20={bw}, need 3")
        for k, (f0, q, g) in enumerate(sets[bw], start=1):
            if not all(np.isfinite([f0, q, g])) or f0 <= 0 or q <= 0:
                raise ModelError(f"nf_bq{k}, BW20={bw}: f0 {f0}, Q {q}, g {g} is not a section")
            if not f0 < 0.25 / step:
                raise ModelError(f"nf_bq{k}, BW20={bw}: f0 {f0:.4g} Hz is not below a quarter of "
                                 f"the sample rate {1 / step:.4g} Hz")
            lines += [f"localparam real NF_BQ{k}_F0_{m}M = {float(f0)!r};",
                      f"localparam real NF_BQ{k}_Q_{m}M = {float(q)!r};",
                      f"localparam real NF_BQ{k}_G_{m}M = {float(g)!r};"]
        if not np.isfinite(gbuf[bw]) or gbuf[bw] == 0:
            raise ModelError(f"buffer gain {gbuf[bw]} in mode BW20={bw} is not a gain")
        lines.append(f"localparam real NF_GBUF_{m}M = {float(gbuf[bw])!r};")
    return "\n".join(lines) + "\n"


def _quoted(text):
    return text.replace("\\", "/").replace('"', "'").replace("\n", " ")


def read_params(path):
    """{name: value} of the numeric localparams of a parameter file (the names without NF_),
    the codes among them (FIT_CODE_10M, FIT_CODE_20M). Raises ModelError if the file is missing or holds no parameter."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no parameter file")
    out = {}
    for m in re.finditer(r"localparam\s+(?:real|int)\s+NF_(\w+)\s*=\s*([-+0-9.eE]+)\s*;",
                         Path(path).read_text()):
        out[m.group(1)] = float(m.group(2))
    if "FIT_CODE_10M" not in out or "FIT_CODE_20M" not in out or "STEP_S" not in out:
        raise ModelError(f"{path}: not a parameter file of nf_filter")
    return out


def sections_of(params, bw20):
    """[(f0, Q, g)] of the three cells and the buffer gain of one mode, from read_params()."""
    m = "20" if bw20 else "10"
    return ([(params[f"BQ{k}_F0_{m}M"], params[f"BQ{k}_Q_{m}M"], params[f"BQ{k}_G_{m}M"])
             for k in (1, 2, 3)], params[f"GBUF_{m}M"])


# --- the simulators ------------------------------------------------------------------------------

def _tool(name):
    path = shutil.which(name)
    if not path:
        raise ModelError(f"{name} not found: the model cannot be run in it")
    return path


def _call(cmd, cwd, what, timeout_s=600):
    try:
        proc = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{what}: timed out after {timeout_s} s") from None
    log = Path(cwd) / f"{what.replace(' ', '_')}.log"
    log.write_text(proc.stdout)
    if proc.returncode != 0 or re.search(r"^%Error|\berror\s*:", proc.stdout, re.M | re.I):
        tail = "\n  ".join(proc.stdout.strip().splitlines()[-8:])
        raise ModelError(f"{what}: exit {proc.returncode}; log {log}:\n  {tail}")
    return proc.stdout


def build(simulator, param_dir, work):
    """Build the model's bench in one simulator; returns the command that runs it (a list).

    Icarus: iverilog -g2012. Verilator: --binary (its own main), one build job, the default
    compiler flags (verilated.mk: -Os, no tuning to the build machine), lint warnings are errors. Raises ModelError if the tool is
    missing, the build fails, or the parameter file is not in param_dir.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    if not (Path(param_dir) / PARAMS).is_file():
        raise ModelError(f"no {PARAMS} in {param_dir}")
    srcs = [str(s) for s in SOURCES]
    if simulator == "icarus":
        out = work / "nf_tb.vvp"
        _call([_tool("iverilog"), "-g2012", "-Wall", "-I", str(param_dir), "-o", str(out)] + srcs,
              work, "icarus build")
        return [_tool("vvp"), "-n", str(out)]
    if simulator == "verilator":
        obj = work / "obj_verilator"
        _call([_tool("verilator"), "--binary", "-j", "1", "-Wall", f"-I{param_dir}",
               "-Mdir", str(obj), "--top-module", "nf_tb"] + srcs, work, "verilator build",
              timeout_s=900)
        exe = obj / "Vnf_tb"
        if not exe.is_file():
            raise ModelError(f"verilator build made no {exe}")
        return [str(exe)]
    raise ModelError(f"unknown simulator {simulator!r}")


def run(cmd, work, u, bw20, code, tag):
    """Run a built bench on the input record u (volts a step); returns (y, seconds of the run).

    Raises ModelError if the run fails, or its output record is missing, of another length than
    u, or garbled, or its closing line does not count the samples.
    """
    work = Path(work)
    fin, fout = work / f"{tag}_in.txt", work / f"{tag}_out.txt"
    np.savetxt(fin, np.asarray(u, dtype=float), fmt="%.17g")
    if fout.exists():
        fout.unlink()
    start = time.perf_counter()
    log = _call(cmd + [f"+in={fin}", f"+out={fout}", f"+bw20={int(bw20)}", f"+trim={int(code)}"],
                work, f"{tag} run")
    seconds = time.perf_counter() - start
    m = re.search(r"nf_tb: (\d+) samples", log)
    if not m or int(m.group(1)) != len(u):
        raise ModelError(f"{tag}: the bench did not report {len(u)} samples")
    y = read_record(fout, len(u))
    return y, seconds


def read_record(path, n):
    """The n samples of an output record (one number a line). Raises ModelError if the file is
    missing, holds another count, or a line that is not a finite number."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no output record")
    lines = Path(path).read_text().split()
    if len(lines) != n:
        raise ModelError(f"{path}: {len(lines)} samples, {n} expected")
    try:
        y = np.array([float(x) for x in lines])
    except ValueError:
        raise ModelError(f"{path}: a sample is not a number") from None
    if not np.all(np.isfinite(y)):
        raise ModelError(f"{path}: NaN or infinite sample")
    return y


# --- the model's fc from its own record ----------------------------------------------------------

def tone_plan(fc_hz, grid_hz):
    """Tone frequencies for the -3 dB point near fc and the pass band's ripple: the lowest at
    100 kHz (the reference, as the .ac sweeps' lowest point), 24 a decade from 0.05 fc to 0.85 fc,
    one every 0.01 fc (to the grid) from 0.30 to 0.85 fc, where the ripple's peaks and dips are
    narrowest, every grid step from 0.85 to 1.15 fc, and 24 a decade from 1.15 to 3 fc; all on
    the grid."""
    lo = np.geomspace(0.05 * fc_hz, 0.85 * fc_hz, 30)
    band_step = max(1.0, np.rint(0.01 * fc_hz / grid_hz)) * grid_hz
    band = np.arange(np.ceil(0.30 * fc_hz / band_step), np.floor(0.85 * fc_hz / band_step) + 1) * band_step
    mid = np.arange(np.ceil(0.85 * fc_hz / grid_hz), np.floor(1.15 * fc_hz / grid_hz) + 1) * grid_hz
    hi = np.geomspace(1.15 * fc_hz, 3.0 * fc_hz, 12)
    return np.unique(np.rint(np.concatenate([[1e5], lo, band, mid, hi]) / grid_hz)) * grid_hz


def fc_record(fc_hz, step=STEP_S):
    """(tones, u, n_settle, n_window) of the fc record of a mode: the grid is 100 kHz / m, the
    nearest to fc/400 (so the reference tone is 100 kHz exactly), the window one grid period,
    10 us to settle first (about 45 times the Q = 6.51 cell's envelope time at 10 MHz)."""
    m = max(1, int(round(1e5 / (fc_hz / 400.0))))
    grid = 1e5 / m
    n_window = int(round(1.0 / (grid * step)))
    n_settle = int(round(10e-6 / step))
    tones = tone_plan(fc_hz, multitone.grid_hz(step, n_window))
    u = multitone.record(tones, 1e-3, step, n_settle, n_window)
    return tones, u, n_settle, n_window


def model_fc(tones, u, y, n_settle, n_window, step=STEP_S):
    """The model's -3 dB frequency from its record: nf.measure.cutoff_hz of the tones' gains."""
    g = multitone.gains(u, y, tones, step, n_settle, n_window)
    return measure.cutoff_hz(tones, g)


def ripple_err_db(f, h, tones, g):
    """(model ripple, transistors' ripple, model minus transistors) in dB (review DR-27).

    Each ripple is nf.measure.ripple_db of its own response up to 0.95 of its own -3 dB point:
    the transistors' .ac (f, h) and the model's tone gains (tones, g). Raises MeasureError on a
    bad or short response, or one without a cut-off."""
    fc_tr = measure.cutoff_hz(f, h)
    fc_m = measure.cutoff_hz(tones, g)
    r_tr = measure.ripple_db(f, h, fc_tr)
    r_m = measure.ripple_db(tones, g, fc_m)
    return r_m, r_tr, r_m - r_tr


# --- the bench -----------------------------------------------------------------------------------

def provenance(netlist_text):
    """Which blocks of the simulated netlist are extracted layouts (from the lines
    '* CELL, extracted by ...' that signoff writes), as words."""
    drawn = sorted(set(re.findall(r"^\*\s*(\w+), extracted by", netlist_text, re.M)))
    return (", ".join(drawn) + " extracted, the other blocks schematic") if drawn else "all blocks schematic"


def say(name, value):
    print(f"{name} = {value:.6g}")


def bench():
    header_path, netlist, folder = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    vdd = os.environ.get("SIGNOFF_VDD", "?")
    temp = os.environ.get("SIGNOFF_TEMP", "?")
    searched = ngspice.searched_codes(header_path, netlist, folder)
    codes = {bw: searched[bw][0] for bw in (0, 1)}
    head = ngspice.header(header_path)
    say("trim_code", codes[0])
    say("trim_code_20m", codes[1])
    sets, gbuf, fc_tr, slope_fail, ac_resp = {}, {}, {}, [], {}
    for bw, m in MODES:
        f, h, cells, _ = ngspice.ac_run(head, netlist, folder, bw, codes[bw], f"model_ac{bw}", AC_SWEEP)
        fc_tr[bw] = measure.cutoff_hz(f, h)
        ac_resp[bw] = (f, h)
        say(f"fc{m}_transistors_mhz", fc_tr[bw] / 1e6)
        say(f"ripple{m}_transistors_db", measure.ripple_db(f, h, fc_tr[bw]))
        sets[bw], slopes, gbuf[bw], failed = fit_mode(f, h, cells, bw)
        slope_fail += failed
        for k, ((f0, q, g), slope) in enumerate(zip(sets[bw], slopes), start=1):
            say(f"bq{k}_f0_{m}_mhz", f0 / 1e6)
            say(f"bq{k}_q_{m}", q)
            say(f"bq{k}_g_{m}", g)
            say(f"bq{k}_slope_{m}_db_dec", slope)
        say(f"gbuf_{m}", gbuf[bw])
        fc_fit = cascade_fc(f, sets[bw], gbuf[bw])
        say(f"fc{m}_fits_mhz", fc_fit / 1e6)
        say(f"fc{m}_fits_err_pct", 100 * (fc_fit / fc_tr[bw] - 1))
    where = (f"corner {corner} ({vdd} V, {temp} C), trim codes {codes[0]} (10 MHz mode) and "
             f"{codes[1]} (20 MHz mode) searched at 1.2 V / 27 C and "
             f"held; transistors' .ac, {provenance(Path(netlist).read_text())}")
    Path(folder, PARAMS).write_text(params_text(sets, gbuf, codes, where))
    errs, ripple_errs = [], []
    for sim in SIMULATORS:
        cmd = build(sim, folder, Path(folder) / sim)
        for bw, m in MODES:
            tones, u, n_settle, n_window = fc_record(fc_tr[bw])
            y, seconds = run(cmd, Path(folder) / sim, u, bw, codes[bw], f"fc{m}")
            fc_m = model_fc(tones, u, y, n_settle, n_window)
            err = 100 * (fc_m / fc_tr[bw] - 1)
            errs.append(err)
            # the pass band's ripple, model against transistors (DR-27): printed whether or not
            # the cells are all-pole, since that is what the figure judges
            g = multitone.gains(u, y, tones, STEP_S, n_settle, n_window)
            r_m, r_tr, r_err = ripple_err_db(ac_resp[bw][0], ac_resp[bw][1], tones, g)
            ripple_errs.append(r_err)
            say(f"ripple{m}_{sim}_db", r_m)
            say(f"ripple{m}_{sim}_err_db", r_err)
            if slope_fail:
                print(f"note: {sim}, {m} MHz mode: the model would read fc {fc_m / 1e6:.6g} MHz, "
                      f"{err:+.3f} % (no figure: a cell is not all-pole)")
            else:
                say(f"fc{m}_{sim}_mhz", fc_m / 1e6)
                say(f"fc{m}_{sim}_err_pct", err)
                print(f"note: {sim}, {m} MHz mode: {len(u)} samples in {seconds:.2f} s")
    say("model_ripple_err_db", ngspice.worst_signed(ripple_errs))
    if slope_fail:
        raise ModelError("not all-pole to 10 f0 (review DR-1; slope from 3 f0 to 10 f0 in dB/dec, "
                         "-40 +- 2 wanted): " + ", ".join(slope_fail))
    say("fc_err_pct", ngspice.worst_signed(errs))


def main(argv):
    if argv:
        print("usage: python3 -m nf.model   (run by signoff, with its environment)", file=sys.stderr)
        return 2
    try:
        bench()
    except (ModelError, ngspice.BenchError, ngspice.NgspiceError, ngspice.HeaderError,
            ValueError) as exc:         # FitError, MeasureError, MultitoneError, SweepError, TrimError
        print(f"bench model failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
