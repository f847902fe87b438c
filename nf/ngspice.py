"""Model headers, the bench decks of benches/ filled, and batch ngspice runs with their logs checked
for ngspice's error forms; then the whole filter's runs that the command benches share (nf.benches
and nf.model both import them from here, and neither imports the other).

A bench deck is a plain ngspice file in benches/ with named fields, each written {{name}} (the
corner's header, the netlist, the code, the mode, the sweep, ...): deck(name, **values) fills
every field, and fails on a field without a value, a value without a field, a stray '{{' or '}}',
or a line over MAX_LINE characters. A relative .include or .lib path in the file is taken from the
project's root (as signoff runs the plain decks) and written absolute, since the filled deck runs
in the bench's work folder.
"""
import os
import re
import subprocess
from pathlib import Path

from nf import measure, sweep, trim

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches"
FIELD = re.compile(r"\{\{(\w+)\}\}")
MAX_LINE = 200

# Log lines that mean a run failed even when ngspice exits 0.
ERROR_FORMS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),              # 'Error: ..', 'error: ..', 'ERROR: ..'
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"vector \S+ is not available", re.IGNORECASE),   # print of a missing vector
    re.compile(r"unable to open", re.IGNORECASE),
    re.compile(r"undefined parameter", re.IGNORECASE),
    re.compile(r"^\s*\.?meas(ure)?\b.*\bfailed!", re.IGNORECASE),   # a measure that found nothing
    # an operating point reached only by ngspice's transient fallback: a node may float or be
    # unsettled there, so no figure is taken from it (review DR-17)
    re.compile(r"transient op (started|finished)", re.IGNORECASE),
]
SHOWN_LINES = 5


class NgspiceError(RuntimeError):
    """An ngspice run failed: non-zero exit, time-out, or an error line in its log."""


class HeaderError(ValueError):
    """A model header names another kit, or lacks a line that is to be replaced."""


class DeckError(ValueError):
    """A bench deck is missing, or cannot be filled: a field without a value, a value without a
    field, a malformed field, or a line over MAX_LINE characters."""


def header(path, vdd=None, temp=None):
    """The model header at path, with its `.temp` and `.param vdd=` values replaced when given.

    The header holds model lines (`.lib`, `.include`, `.option`, `.temp X`, `.param vdd=Y`,
    comments). Raises HeaderError if the file is missing, has no `.lib` line, a `.lib` or
    `.include` names a file outside the ihp-sg13g2 kit, or a line to replace is absent or repeated.
    """
    if not os.path.isfile(path):
        raise HeaderError(f"{path}: no such header file")
    with open(path, encoding="utf-8") as fh:
        lines = fh.read().splitlines()
    libs = [ln for ln in lines if re.match(r"\s*\.(lib|include)\s", ln, re.IGNORECASE)]
    if not any(re.match(r"\s*\.lib\s", ln, re.IGNORECASE) for ln in libs):
        raise HeaderError(f"{path}: no .lib line")
    for ln in libs:
        if f"/{KIT}/" not in ln:
            raise HeaderError(f"{path}: {ln.strip()!r} is not in the {KIT} kit")
    if temp is not None:
        lines = _replace_one(path, lines, r"(\s*\.temp\s+)\S+", rf"\g<1>{temp:g}", ".temp")
    if vdd is not None:
        lines = _replace_one(path, lines, r"(\s*\.param\s+vdd\s*=\s*)\S+", rf"\g<1>{vdd:g}",
                             ".param vdd=")
    return "\n".join(lines) + "\n"


# The sign-off's three corners (the locked limits' [[corner]] tables): process, rppd, cap_cmim,
# temperature (C) and supply (V) of each.
CORNERS = {"tt": ("tt", "typ", "typ", 27.0, 1.2), "ss_cold": ("ss", "wcs", "wcs", -20.0, 1.14),
           "ff_hot": ("ff", "bcs", "bcs", 85.0, 1.26)}


def corner_header(process, res, cap, temp, vdd, seed=None, pdk_root=None):
    """The model header as signoff writes it for a corner's process and passives at temp (C) and
    vdd (V), with the kit's mismatch sections when a seed is given (outside CI: the cell bench,
    the crossings and the mismatch runs). Raises HeaderError if PDK_ROOT is not set."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise HeaderError("PDK_ROOT is not set: no model header can be written")
    m = f"{root}/{KIT}/libs.tech/ngspice/models"
    end = "_mismatch" if seed is not None else ""
    lines = [f".lib {m}/cornerMOSlv.lib mos_{process}{end}", f".lib {m}/cornerMOShv.lib mos_{process}{end}",
             f".lib {m}/cornerRES.lib res_{res}{end}", f".lib {m}/cornerCAP.lib cap_{cap}{end}",
             f".lib {m}/cornerHBT.lib hbt_typ{end}",
             f".lib {m}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
             f".include {m}/sg13g2_bondpad.lib",
             f".option seed={seed or 1} reltol=1e-4 method=gear rshunt=1e10 gminsteps=0", f".temp {temp:g}",
             f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


def _replace_one(path, lines, pattern, repl, what):
    hits = [n for n, ln in enumerate(lines) if re.match(pattern, ln, re.IGNORECASE)]
    if len(hits) != 1:
        raise HeaderError(f"{path}: {len(hits)} '{what}' lines, need exactly one to replace")
    out = list(lines)
    out[hits[0]] = re.sub(pattern, repl, lines[hits[0]], count=1, flags=re.IGNORECASE)
    return out


# --- bench decks ---------------------------------------------------------------------------------

def fill(text, values, where="deck"):
    """The deck text with each field {{name}} replaced by str(values[name]).

    Relative .include and .lib paths (not fields) are made absolute from the project's root.
    Raises DeckError if a '{{' or '}}' is there that is not a field, a field has no value, a value
    has no field, or a line of the filled deck is over MAX_LINE characters (where: the deck's name
    in the message).
    """
    bare = FIELD.sub("", text)
    if "{{" in bare or "}}" in bare:
        raise DeckError(f"{where}: a '{{{{' or '}}}}' that is not a field {{{{name}}}}")
    named = set(FIELD.findall(text))
    missing, unknown = sorted(named - set(values)), sorted(set(values) - named)
    if missing:
        raise DeckError(f"{where}: no value for the field(s) {', '.join(missing)}")
    if unknown:
        raise DeckError(f"{where}: no field named {', '.join(unknown)}")
    text = "\n".join(_rooted(line) for line in text.split("\n"))
    out = FIELD.sub(lambda m: str(values[m.group(1)]), text)
    for n, line in enumerate(out.split("\n"), start=1):
        if len(line) > MAX_LINE:
            raise DeckError(f"{where}: line {n} of the filled deck is {len(line)} characters, "
                            f"over {MAX_LINE}: {line[:60]}...")
    return out


def _rooted(line):
    """A `.include PATH` or `.lib PATH [SECTION]` line with a relative PATH made absolute from ROOT."""
    m = re.match(r"(\s*\.(?:include|lib)\s+)\"?([^\"\s]+)\"?(.*)$", line, re.IGNORECASE)
    if not m or FIELD.search(m.group(2)) or os.path.isabs(m.group(2)):
        return line
    return f'{m.group(1)}"{ROOT / m.group(2)}"{m.group(3)}'


def deck(name, **values):
    """benches/NAME.sp filled with values (fill). Raises DeckError if the file is missing."""
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise DeckError(f"{path}: no such bench deck")
    return fill(path.read_text(encoding="utf-8"), values, where=str(path.relative_to(ROOT)))


def spiceinit_text(pdk_root=None):
    """The .spiceinit for a run on the kit: one thread, no model check, the kit's OSDI models.

    Raises NgspiceError if PDK_ROOT is not set or an OSDI file is missing.
    """
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set: the kit's OSDI models cannot be loaded")
    folder = f"{root}/{KIT}/libs.tech/ngspice/osdi"
    osdi = [f"{folder}/{name}" for name in ("psp103.osdi", "r3_cmc.osdi")]
    for p in osdi:
        if not os.path.isfile(p):
            raise NgspiceError(f"OSDI model {p} not found")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {p}\n" for p in osdi)


def run(deck_text, folder, name, timeout_s=1800):
    """Write folder/name.sp, run `ngspice -b name.sp` in folder, and return its log (stdout+stderr).

    Writes folder/.spiceinit (spiceinit_text) first unless one is there. The environment is the
    caller's. Raises NgspiceError on a non-zero exit, a time-out, or log lines of ERROR_FORMS,
    quoting the first few offending lines; writes the log to folder/name.log in every case.
    """
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(folder, ".spiceinit")
    if not os.path.exists(init):
        with open(init, "w", encoding="utf-8") as fh:
            fh.write(spiceinit_text())
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w", encoding="utf-8") as fh:
        fh.write(deck_text)
    log_path = os.path.join(folder, f"{name}.log")
    try:
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, timeout=timeout_s,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace")
    except subprocess.TimeoutExpired as exc:
        log = exc.stdout.decode(errors="replace") if isinstance(exc.stdout, bytes) else exc.stdout
        _write(log_path, log or "")
        raise NgspiceError(f"{deck}: timed out after {timeout_s} s") from None
    log = proc.stdout
    _write(log_path, log)
    bad = [ln.strip() for ln in log.splitlines() if any(p.search(ln) for p in ERROR_FORMS)]
    if proc.returncode != 0 or bad:
        shown = "\n  ".join(bad[:SHOWN_LINES]) or "(no error line in the log)"
        raise NgspiceError(f"{deck}: exit {proc.returncode}; log {log_path}:\n  {shown}")
    return log


def _write(path, text):
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(text)


# --- the whole filter in the bench fixture: what nf.benches and nf.model share -------------------

BIAS = ROOT / "cells" / "nf_bias.spice"
FC_NOMINAL = {0: 10e6, 1: 20e6}          # BW20 = 0: 10 MHz mode
CELL_F0 = (0.381, 0.738, 0.972)          # each biquad's f0, relative to fc
CELL_Q = (0.684, 1.810, 6.51)
IREF_NOMINAL = 10e-6
SEARCH_VDD, SEARCH_TEMP = 1.2, 27.0


class BenchError(RuntimeError):
    """A bench cannot give its figures: dead bias, failed run, or unmeasurable response."""


def environment():
    """(header path, netlist path, work folder) from signoff's environment."""
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(k)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]


def values(log):
    """{name: value} of the `name = number` lines of an ngspice log (last one wins)."""
    out = {}
    for line in log.splitlines():
        m = re.match(r"\s*([\w().,@\[\]#-]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def r_nominal():
    """The beta multiplier's rppd value, from the line `* R_NOMINAL_OHM = N` of nf_bias."""
    m = re.search(r"^\*\s*R_NOMINAL_OHM\s*=\s*([0-9.eE+-]+)", BIAS.read_text(), re.M)
    if not m:
        raise BenchError(f"{BIAS}: no '* R_NOMINAL_OHM = ' line")
    return float(m.group(1))


def check_bias(vals, key="v(xdut.xbias.nr)"):
    """IREF from the drop across the beta multiplier's rppd; BenchError below half its nominal."""
    if key not in vals:
        raise BenchError(f"no {key} in the log: the bias could not be read")
    iref = vals[key] / r_nominal()
    if not iref >= IREF_NOMINAL / 2:
        raise BenchError(f"bias dead: IREF {iref * 1e6:.3g} uA, below half of 10 uA; run voided")
    return iref


def ac_run(header_text, netlist, folder, bw20, code, tag, sweep_card="dec 100 100k 200meg"):
    """One .ac run of the whole filter (benches/ac.sp): overall and per-cell responses, and IREF.

    An operating point is run first and IREF is checked (check_bias). Returns (f, h, [h1, h2, h3],
    IREF): h the filter's response, hk each biquad's output over its input in the chain.
    """
    text = deck("ac", header=header_text, netlist=netlist, code=code, mode=bw20, sweep=sweep_card, tag=tag)
    iref = check_bias(values(run(text, folder, tag)))
    f, h = sweep.read_ac(os.path.join(folder, f"{tag}_h.txt"))
    cells = [sweep.read_ac(os.path.join(folder, f"{tag}_h{k}.txt"))[1] for k in (1, 2, 3)]
    return f, h, cells, iref


def searched_code(header_path, netlist, folder, bw20=0, start=None):
    """The trim code for the corner's process in one mode: the cut-off nearest that mode's fc
    (10 or 20 MHz) at 1.2 V / 27 C, as a receiver's calibration chooses it for each mode (review
    DR-29; the specification, use case 1).

    Each code tried is one run of benches/search.sp (no operating point: a dead bias shows there as
    no cut-off). Without start the search is nf.trim.search_code's (up to 6 runs); with start (the
    other mode's code) it is nf.trim.walk_code's from there (|step| + 2 runs). Returns (code, its
    cut-off in Hz, {code tried: cut-off in Hz}).
    """
    head = header(header_path, vdd=SEARCH_VDD, temp=SEARCH_TEMP)

    def fc_of(code):
        tag = f"search{code}_bw{bw20}"
        run(deck("search", header=head, netlist=netlist, code=code, mode=bw20,
                 stop=f"{4 * FC_NOMINAL[bw20]:.6g}", tag=tag), folder, tag)
        f, h = sweep.read_ac(os.path.join(folder, f"{tag}_h.txt"))
        return measure.cutoff_hz(f, h)

    if start is None:
        return trim.search_code(fc_of, FC_NOMINAL[bw20])
    return trim.walk_code(fc_of, FC_NOMINAL[bw20], start)


def searched_codes(header_path, netlist, folder):
    """Both modes' codes: the 10 MHz mode's searched, the 20 MHz mode's walked from it.
    Returns {bw20: (code, cut-off in Hz, {code tried: cut-off in Hz})} for bw20 0 and 1."""
    out = {0: searched_code(header_path, netlist, folder, 0)}
    out[1] = searched_code(header_path, netlist, folder, 1, start=out[0][0])
    return out


def worst_signed(vals):
    """The value of largest magnitude, sign kept (the first of equal magnitudes)."""
    vals = list(vals)
    if not vals:
        raise BenchError("no value to pick a worst from")
    return max(vals, key=abs)


def say(name, value):
    """Print a figure as signoff reads it: `name = number`."""
    print(f"{name} = {value:.6g}")
