"""Generates docs/datasheet.md (and its plots) from a sign-off run: never edit the datasheet by hand.

    python3 docs/make_datasheet.py [--run build/signoff/newel_follower] [--bq3 build/signoff/nf_bq3]
                                   [--without-bq3] [--hd3-run FOLDER] [--out docs/datasheet.md]
                                   [--plots docs/plots]

Reads the filter's run folder (after `signoff run signoff/newel_follower.toml`): its report.json
(verdict, each check and item), spec/values.csv (every row's figure at every point), the netlists
it simulated (which view each block was), and the bench folders spec/BENCH/POINT/command.log for
the per-point figures the report does not hold (the trim bench's fits, the noise bench's shares,
the hd3 bench's per-stage figures); and the drawn core's run folder (after `signoff run
signoff/nf_bq3.toml`): its report.json and spec/values.csv (--without-bq3: none, and the page says
so). The row limits are read from the
configuration the run judged (signoff/newel_follower.toml and the file it includes). The cut-off
budget is nf.budget on the trim bench's fits. Plots: docs/make_plots.py on the same run folder.

Exits non-zero, writing neither the page nor a plot, on a missing or unreadable report, a row without figures, a
missing bench folder or figure that a table needs, or a plot that cannot be drawn; the hd3 bench's
per-stage figures alone may be absent (a run made before the bench printed them), and the
datasheet then says so.
"""
import argparse
import csv
import datetime
import hashlib
import json
import os
import re
import shutil
import sys
import tempfile
import tomllib

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "docs"))
from nf import budget  # noqa: E402

SCRIPT = "docs/make_datasheet.py"
CONFIG = "signoff/newel_follower.toml"
BQ3_CONFIG = "signoff/nf_bq3.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
FC_NOMINAL = {"10": 10e6, "20": 20e6}
STAGES = (("bq1", "nf_bq1"), ("bq2", "nf_bq2"), ("bq3", "nf_bq3"), ("buf", "nf_buf"))
NOISE_BLOCKS = ("bq1", "bq2", "bq3", "buf", "bias", "mirror")


class DatasheetError(RuntimeError):
    """The datasheet cannot be made: a report, record or figure it needs is missing or garbled."""


# --- reading the run ------------------------------------------------------------------------

def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no report (the run did not finish, or another folder)")
    raw = open(path, "rb").read()
    try:
        rep = json.loads(raw)
    except ValueError as exc:
        raise DatasheetError(f"{path}: not JSON ({exc})") from None
    for key in ("verdict", "checks", "name"):
        if key not in rep:
            raise DatasheetError(f"{path}: no '{key}' in the report")
    written = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    # named from build/ on (the run's folder in the checkout that ran it)
    parts = os.path.abspath(path).split(os.sep)
    shown = os.sep.join(parts[parts.index("build"):]) if "build" in parts else path
    rep["_path"], rep["_sha"] = shown, hashlib.sha256(raw).hexdigest()[:12]
    rep["_written"] = written.strftime("%Y-%m-%d %H:%M UTC")
    return rep


def spec_items(rep):
    """{item name: (status, text, pending reason or None)} of the report's spec check."""
    spec = rep["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{rep['_path']}: no spec check with items")
    out = {}
    for it in spec["items"]:
        if not isinstance(it, dict) or "name" not in it or "status" not in it:
            raise DatasheetError(f"{rep['_path']}: a spec item without name or status: {it!r}")
        out[it["name"]] = (it["status"], it.get("text", ""), it.get("pending"))
    return out


def read_values(folder):
    """{row: [(where, value, unit, netlist)]} from spec/values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no values table")
    rows = {}
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        need = {"row", "where", "value", "unit", "netlist"}
        if not reader.fieldnames or not need <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, want {sorted(need)}")
        for n, r in enumerate(reader, start=2):
            try:
                v = float(r["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{n}: value {r['value']!r} is not a number") from None
            rows.setdefault(r["row"], []).append((r["where"], v, r["unit"], r["netlist"]))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_limits(root=ROOT, config=CONFIG):
    """[{name, min, max, unit, about, stretch, figure}] of the configuration and its includes."""
    specs, seen = [], set()

    def load(rel):
        path = os.path.join(root, rel)
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.load(open(path, "rb"))
        except (OSError, tomllib.TOMLDecodeError) as exc:
            raise DatasheetError(f"{path}: {exc}") from None
        inc = data.get("include", [])
        for r in [inc] if isinstance(inc, str) else inc:
            load(r)
        specs.extend(data.get("spec", []))

    load(config)
    if not specs:
        raise DatasheetError(f"{config}: no [[spec]] rows")
    return specs


def views(folder):
    """{block: 'extracted layout' or 'schematic'} from the netlists the run simulated."""
    nl = os.path.join(folder, "netlists")
    if not os.path.isdir(nl):
        raise DatasheetError(f"{nl}: the run's netlists are not there")
    out = {}
    for name in sorted(os.listdir(nl)):
        if not name.endswith(".spice"):
            continue
        block = name.split(".")[0]
        with open(os.path.join(nl, name)) as fh:
            first = fh.readline().lower()
        out[block] = "extracted layout" if "extracted" in first else "schematic"
    if not out:
        raise DatasheetError(f"{nl}: no netlists")
    return out


def view_text(v, short=False):
    """'nf_bq3 extracted; nf_bank, ... schematic' (short: 'nf_bq3 extracted, rest schematic')."""
    ext = [b for b, k in v.items() if k == "extracted layout"]
    sch = [b for b, k in v.items() if k == "schematic"]
    if short and ext and sch:
        return f"{', '.join(ext)} extracted, rest schematic"
    parts = []
    if ext:
        parts.append(f"{', '.join(ext)} extracted")
    if sch:
        parts.append(f"{', '.join(sch)} schematic")
    return "; ".join(parts)


def same_netlists(run, other):
    """Words on whether another run simulated the same leaf netlists as the run (file by file)."""
    a, b = os.path.join(run, "netlists"), os.path.join(other, "netlists")
    if not os.path.isdir(b):
        raise DatasheetError(f"{b}: that run's netlists are not there")
    names = sorted(set(os.listdir(a)) | set(os.listdir(b)))
    differ = [n for n in names if not (os.path.isfile(os.path.join(a, n)) and os.path.isfile(os.path.join(b, n))
                                       and open(os.path.join(a, n), "rb").read() == open(os.path.join(b, n), "rb").read())]
    if differ:
        return f"its simulated netlists differ from the sign-off run's in {', '.join(differ)}"
    return "its simulated netlists are the sign-off run's, file for file"


def log_figures(log):
    """{name: value} of the `name = number` lines of one log (the last of each name). Raises
    DatasheetError if the log is missing."""
    if not os.path.isfile(log):
        raise DatasheetError(f"{log}: missing")
    vals = {}
    for line in open(log, errors="replace"):
        m = re.match(r"\s*([\w.]+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals


def bench_points(folder, bench):
    """{point folder name: {figure: value}} of one bench's command.log files."""
    base = os.path.join(folder, "spec", bench)
    if not os.path.isdir(base):
        raise DatasheetError(f"{base}: the {bench} bench's folders are not in the run")
    out = {}
    for p in sorted(os.listdir(base)):
        if not os.path.isdir(os.path.join(base, p)):
            continue
        out[p] = log_figures(os.path.join(base, p, "command.log"))
    if not out:
        raise DatasheetError(f"{base}: no point folders")
    return out


def offset_levels(folder):
    """{corner: {"out_cm_v": (least, greatest), "o3_cm_v": (least, greatest)}} over the offset
    bench's mismatch samples (spec/offset/CORNER_sample_N/run.log, the operating point of the whole
    filter at the input's 0.80 V common mode). Raises DatasheetError if the bench's folders, a
    sample's log or either level is missing, or a corner of CORNERS has no sample."""
    base = os.path.join(folder, "spec", "offset")
    if not os.path.isdir(base):
        raise DatasheetError(f"{base}: the offset bench's folders are not in the run")
    out = {}
    for p in sorted(os.listdir(base)):
        m = re.fullmatch(r"(\w+?)_sample_\d+", p)
        if not m or not os.path.isdir(os.path.join(base, p)):
            continue
        log = os.path.join(base, p, "run.log")
        vals = log_figures(log)
        for name in ("out_cm_v", "o3_cm_v"):
            if name not in vals or vals[name] != vals[name] or abs(vals[name]) == float("inf"):
                raise DatasheetError(f"{log}: no {name}, or not a finite level")
            lo, hi = out.setdefault(m.group(1), {}).get(name, (vals[name], vals[name]))
            out[m.group(1)][name] = (min(lo, vals[name]), max(hi, vals[name]))
    for corner in CORNERS:
        if corner not in out:
            raise DatasheetError(f"{base}: no sample of corner {corner}")
    return out


RECOVER_ROWS = ("recover_dm", "recover_cm", "recover70_dm", "recover70_cm")


def recover_text(values, lim):
    """The operating range's words on a band-edge burst, from the recover rows' figures: where the
    filter is left oscillating (a figure above the row's max), or that it comes back to rest at
    every point run. Raises DatasheetError if a recover row has no figure or no max."""
    left = []
    for row in RECOVER_ROWS:
        if row not in values or not values[row]:
            raise DatasheetError(f"the recover row {row} has no figure in the run")
        if lim.get(row, {}).get("max") is None:
            raise DatasheetError(f"the recover row {row} has no max in the configuration")
        level = "70" if row.startswith("recover70") else "200"
        for where, v, unit, _ in values[row]:
            if v > lim[row]["max"]:
                left.append(f"{csv_where_text(where)} after a {level} mVppd burst ({row}: {v:.3g} {unit})")
    if not left:
        runs = sorted({csv_where_text(w) for row in RECOVER_ROWS for w, _, _, _ in values[row]})
        return ("after a burst at 0.95 fc (200 mVppd at every corner, 70 mVppd at ss_cold) the filter "
                f"comes back to rest in both modes at every point run ({', '.join(runs)}; the recover rows)")
    return ("after a burst at 0.95 fc the filter is left oscillating, with no input, at "
            + "; ".join(left) + " (the recover rows, pending); taking BW20 to the other mode and "
            "back clears it")


# the passband ripple rows of each mode: the locked rows and the project's ss, -20 C row
RIPPLE_ROWS = {"10 MHz": ("ripple_10m", "ripple_10m_cold"), "20 MHz": ("ripple_20m",)}
SUPPLIES = ("1.14", "1.2", "1.26")
# the trim bench prints each mode's ripple at the trim point itself (1.2 V, 27 C, the corner's
# process, each mode at the code searched there) at every point it runs; no ripple row reads it
TRIM_POINT_RIPPLE = {"10 MHz": "ripple_trim10_db", "20 MHz": "ripple_trim20_db"}
TRIM_POINT = ("27", "1.2")
# Points that no bench of the run reads (the rows run 1.14 and 1.26 V at -20 and 85 C, the trim
# bench 1.2 V at 27 C) and that miss the ripple limit, written in words with no figure: the whole
# filter with ss_cold's process at 27 C, 1.14 V and 1.26 V, the 10 MHz mode at the code searched at
# 1.2 V / 27 C. An .ac of the whole filter there, with the trim bench's source, load and code,
# reads both over the limit; the run's trend agrees (at ss_cold the ripple falls as the supply
# rises at each temperature run, and the trim point itself misses). They are written
# only beside a run point of the same corner and temperature that misses; where one of that
# group's run points meets, ripple_text fails, for these words would then be stale.
MISSED_UNREAD = {"10 MHz": {("ss_cold", "27"): ("1.14", "1.26")}}


def trim_point_ripple(trim):
    """{mode: {corner: dB}}: each mode's ripple at the corner's trim point (TRIM_POINT_RIPPLE),
    from the trim bench's points {folder: {figure: value}}. Raises DatasheetError if a point lacks
    a figure or a corner's points disagree (the trim point is the same for all of them)."""
    out = {mode: {} for mode in TRIM_POINT_RIPPLE}
    for p, vals in trim.items():
        corner = re.match(r"(.+?)(?:_temp_|_vdd_|$)", p).group(1)
        for mode, name in TRIM_POINT_RIPPLE.items():
            v, = need(vals, p, name)
            if corner in out[mode] and abs(out[mode][corner] - v) > 1e-9 * max(1.0, abs(v)):
                raise DatasheetError(f"trim bench, corner {corner}: {name} {out[mode][corner]} and {v} "
                                     "at two points")
            out[mode][corner] = v
    return out


def _where_key(where):
    """'ss_cold temp=-20 vdd=1.14' -> ('ss_cold', '-20', '1.14'); a bare corner -> (corner, None, None)."""
    toks = dict(t.partition("=")[::2] for t in where.split()[1:])
    return where.split()[0], toks.get("temp"), toks.get("vdd")


def _and(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def ripple_text(values, lim, trimpt, unread=MISSED_UNREAD):
    """The datasheet's ripple statement, from the ripple rows' figures (RIPPLE_ROWS) and each
    corner's trim point (trimpt: trim_point_ripple's {mode: {corner: dB}}, at TRIM_POINT): each
    mode meets the limit at every point run, or misses it where named, corner by corner, then
    temperature by temperature. A temperature whose every supply of SUPPLIES misses (run, or typed
    in unread) is named once, 'at every supply', with each run supply's figure; otherwise each
    supply that misses is named with its figure, and the run supplies that hold after it. A point
    run by two rows counts once (the same bench at the same point). Raises DatasheetError if a
    ripple row has no figure or no max, if the rows of a mode have different maxima, if a point
    reads two different figures, if a mode has no trim-point figure, or if a typed point of
    unread stands beside no run point or beside one that meets."""
    parts = []
    for mode, rows in RIPPLE_ROWS.items():
        maxima = set()
        points = {}

        def add(key, v, unit):
            if key in points and abs(points[key][0] - v) > 1e-9 * max(1.0, abs(v)):
                raise DatasheetError(f"{key}: ripple {points[key][0]} and {v} in two figures")
            points[key] = (v, unit)

        for row in rows:
            if row not in values or not values[row]:
                raise DatasheetError(f"the ripple row {row} has no figure in the run")
            if lim.get(row, {}).get("max") is None:
                raise DatasheetError(f"the ripple row {row} has no max in the configuration")
            maxima.add(lim[row]["max"])
            for where, v, unit, _ in values[row]:
                add(_where_key(where), v, unit)
        if len(maxima) != 1:
            raise DatasheetError(f"the {mode} mode's ripple rows have maxima {sorted(maxima)}")
        limit = maxima.pop()
        unit = next(iter(points.values()))[1]
        if not trimpt.get(mode):
            raise DatasheetError(f"the {mode} mode has no ripple at the trim point")
        for corner, v in trimpt[mode].items():
            add((corner, *TRIM_POINT), v, unit)
        groups = {}
        for (corner, temp, vdd), (v, _) in points.items():
            groups.setdefault(corner, {}).setdefault(temp, {})[vdd] = v
        typed = unread.get(mode, {})
        for (corner, temp), vdds in typed.items():
            run = groups.get(corner, {}).get(temp)
            if not run:
                raise DatasheetError(f"{corner}, {temp} C: typed as missed beside no run point")
            if any(v <= limit for v in run.values()):
                raise DatasheetError(f"{corner}, {temp} C: typed as missed beside a run point that "
                                     f"meets {limit:g} {unit}")
        missed = []
        for corner in sorted(groups):
            clauses = []
            for temp in sorted(groups[corner], key=lambda t: float(t) if t is not None else -1e9):
                run = groups[corner][temp]
                if temp is None:
                    clauses += [f"at its own point ({v:.2f} {unit})" for v in run.values() if v > limit]
                    continue
                extra = [vdd for vdd in typed.get((corner, temp), ()) if vdd not in run]
                bad = sorted((vdd for vdd in run if run[vdd] > limit), key=float)
                if not bad:             # a typed point's group misses wherever run (checked above)
                    continue

                def fig(vdd):
                    own = ", the trim point," if (temp, vdd) == TRIM_POINT else ""
                    return f"{vdd} V{own} {run[vdd]:.2f} {unit}"

                def fig_paren(vdd):
                    own = ", the trim point" if (temp, vdd) == TRIM_POINT else ""
                    return f"{vdd} V{own} ({run[vdd]:.2f} {unit})"

                also = (f"; {_and([f'{x} V' for x in sorted(extra, key=float)])} also over "
                        f"{limit:g} {unit}" if extra else "")
                if set(SUPPLIES) <= set(bad) | set(extra):
                    clauses.append(f"at {temp} C at every supply ({', '.join(fig(x) for x in bad)}{also})")
                else:
                    held = sorted((vdd for vdd in run if run[vdd] <= limit), key=float)
                    hold = f", holding at {_and([fig_paren(x) for x in held])}" if held else ""
                    extra_text = f" ({also[2:]})" if extra else ""
                    clauses.append(f"at {temp} C, {_and([fig_paren(x) for x in bad])}{extra_text}{hold}")
            if clauses:
                missed.append(f"with {corner}'s process: " + "; ".join(clauses))
        names = ", ".join(rows) + " and the trim bench's trim point"
        if missed:
            parts.append(f"The {mode} mode ({names}, pending) misses {limit:g} {unit} " + "; ".join(missed) + ".")
        else:
            parts.append(f"The {mode} mode ({names}) meets {limit:g} {unit} at every point run.")
    return "Passband ripple to 0.95 fc. " + " ".join(parts)


def levels_text(levels, name):
    """'0.83 V at tt, ...' for one level of offset_levels, each corner's range over its samples."""
    parts = []
    for corner in CORNERS:
        lo, hi = levels[corner][name]
        parts.append(f"{lo:.3f} V at {corner}" if abs(hi - lo) < 0.0005 else f"{lo:.3f} to {hi:.3f} V at {corner}")
    return ", ".join(parts)


def need(vals, point, *names):
    missing = [n for n in names if n not in vals]
    if missing:
        raise DatasheetError(f"point {point}: no {', '.join(missing)} in its command.log")
    return [vals[n] for n in names]


def where_text(point):
    """'tt_temp_-20_vdd_1.26' -> 'tt, -20 C, 1.26 V' (the bench folders' names)."""
    m = re.fullmatch(r"(.+?)(?:_temp_(-?[\d.]+))?(?:_vdd_([\d.]+))?(?:_sample_(\d+))?", point)
    corner, temp, vdd, sample = m.groups()
    parts = [corner]
    if temp is not None:
        parts.append(f"{temp} C")
    if vdd is not None:
        parts.append(f"{vdd} V")
    if sample is not None:
        parts.append(f"sample {sample}")
    return ", ".join(parts)


def csv_where_text(where):
    """'tt temp=-20 vdd=1.26' -> 'tt, -20 C, 1.26 V' (values.csv's points); others as they are."""
    if "=" not in where:
        return where
    out = []
    for tok in where.split():
        k, _, v = tok.partition("=")
        out.append({"temp": f"{v} C", "vdd": f"{v} V", "sample": f"sample {v}"}.get(k, tok) if v else tok)
    return ", ".join(out)


# --- figures --------------------------------------------------------------------------------

def fmt(x, digits=4):
    if x is None:
        return "-"
    return f"{x:.{digits}g}"


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    unit = spec.get("unit", "")
    if lo is not None and hi is not None:
        s = f"{fmt(lo)} to {fmt(hi)}"
    elif lo is not None:
        s = f"at least {fmt(lo)}"
    elif hi is not None:
        s = f"at most {fmt(hi)}"
    else:
        s = "no bound"
    return f"{s} {unit}".strip()


def worst_of(spec, points):
    """(where, value) of the point nearest to or furthest past its limit (least margin)."""
    lo, hi = spec.get("min"), spec.get("max")

    def margin(v):
        m = []
        if lo is not None:
            m.append(v - lo)
        if hi is not None:
            m.append(hi - v)
        return min(m) if m else 0.0

    w = min(points, key=lambda p: margin(p[1]))
    return w[0], w[1]


def item_where(text):
    """The point a report item names for its worst figure: '... (limit) at WHERE; N values ...'."""
    m = re.search(r"\) at (.+?)(?:;|$)", text)
    return csv_where_text(m.group(1)) if m else None


def row_status(items, notes, name, stretch):
    """The report's word for a row: met, missed, missed (pending), not measured (error), ..."""
    if stretch:
        for n in notes:
            m = re.match(rf"stretch row {re.escape(name)}, (met|missed)\b", n)
            if m:
                return f"stretch, {m.group(1)}"
        return None
    it = items.get(name)
    if it is None:
        return None
    status, _, pending = it
    word = {"pass": "met", "fail": "missed", "error": "not measured (error)"}.get(status, status)
    return f"{word} (pending)" if pending else word


# --- the document ---------------------------------------------------------------------------

def results_table(rep, values, specs, view):
    """Every row: limit, the report's worst figure and where, the worst at each corner (values.csv),
    the report's status. Raises DatasheetError on a row that the report neither judged nor noted."""
    items = spec_items(rep)
    notes = rep["checks"]["spec"].get("notes", [])
    figures = rep.get("figures", {})
    lines = ["| row | limit | worst | where | tt | ss_cold | ff_hot | status | view |",
             "|---|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        name, unit = spec["name"], spec.get("unit", "")
        stretch = bool(spec.get("stretch"))
        status = row_status(items, notes, name, stretch)
        if status is None:
            raise DatasheetError(f"row {name}: the report has no item or note for it")
        label = spec.get("about", name)
        text = items[name][1] if name in items else ""
        fig = figures.get(f"spec.{name}")
        pts = values.get(name, [])
        if fig is None:
            lines.append(f"| {name}: {label} | {limit_text(spec)} | no figure | {text[:160]} | - | - | - | "
                         f"{status} | {view} |")
            continue
        if stretch:
            base = next((n for n in notes if n.startswith(f"stretch row {name},")), "")
            where = item_where(base)
        else:
            where = item_where(text)
        cells = []
        for c in CORNERS:
            per = [p for p in pts if re.split(r"[ ,]", p[0])[0] == c]
            cells.append(fmt(worst_of(spec, per)[1]) if per else "-")
        lines.append(f"| {name}: {label} | {limit_text(spec)} | {fmt(fig)} {unit} | {where or '-'} | "
                     f"{' | '.join(cells)} | {status} | {view} |")
    return lines


def noise_section(noise, limit, stretch):
    lines = ["| point | input noise (uVrms) | " + " | ".join(f"{b} % / uVrms" for b in NOISE_BLOCKS) + " |",
             "|---|---|" + "---|" * len(NOISE_BLOCKS)]
    totals = []
    for p, vals in noise.items():
        total, = need(vals, p, "noise_uvrms")
        shares = need(vals, p, *[f"share_{b}_pct" for b in NOISE_BLOCKS])
        if abs(sum(shares) - 100) > 0.5:
            raise DatasheetError(f"noise point {p}: the block shares add to {sum(shares):.2f} %, not 100")
        totals.append((total, p))
        cells = [f"{s:.1f} / {total * (s / 100) ** 0.5:.1f}" for s in shares]
        lines.append(f"| {where_text(p)} | {total:.1f} | " + " | ".join(cells) + " |")
    worst, wp = max(totals)
    lines += ["", f"Total against the limits: worst {worst:.1f} uVrms at {where_text(wp)} "
              f"(limit {fmt(limit)} uVrms: {'met' if worst <= limit else 'missed'}; "
              f"stretch {fmt(stretch)} uVrms: {'met' if worst <= stretch else 'missed'})."]
    return lines


def _stage_table(hd3):
    lines = ["| point | HD3 at the output (dBc) | " + " | ".join(f"{c}: own / at output" for _, c in STAGES) + " |",
             "|---|---|" + "---|" * len(STAGES)]
    for p, vals in hd3.items():
        total, = need(vals, p, "hd3_dbc")
        own = need(vals, p, *[f"hd3_{s}_dbc" for s, _ in STAGES])
        out = need(vals, p, *[f"hd3_{s}_at_out_dbc" for s, _ in STAGES])
        lines.append(f"| {where_text(p)} | {total:.1f} | " +
                     " | ".join(f"{a:.1f} / {b:.1f}" for a, b in zip(own, out)) + " |")
    return lines


def _has_stages(hd3):
    return all(f"hd3_{s}_dbc" in v for v in hd3.values() for s, _ in STAGES)


def hd3_section(hd3, limit, extra=None, extra_name=None):
    """The per-stage table of the run's hd3 bench, or the output's HD3 alone and, with extra (the
    hd3 bench's points of another run, named extra_name), that run's per-stage table."""
    lines = []
    if _has_stages(hd3):
        lines += _stage_table(hd3)
    else:
        lines += ["**Not in this run:** the hd3 bench of this run did not print the per-stage figures "
                  "(hd3_bq1_dbc, hd3_bq2_dbc, hd3_bq3_dbc, hd3_buf_dbc); the bench prints them from the "
                  "next sign-off run on. This run gives the output's HD3 alone:", "",
                  "| point | HD3 at the output (dBc) |", "|---|---|"]
        for p, vals in hd3.items():
            total, = need(vals, p, "hd3_dbc")
            lines.append(f"| {where_text(p)} | {total:.1f} |")
        if extra is not None:
            if not _has_stages(extra):
                raise DatasheetError(f"{extra_name}: its hd3 bench printed no per-stage figures")
            lines += ["", f"The per-stage split from another run (not the sign-off run): {extra_name}. "
                      "Its output HD3 stands beside the split, to compare with the sign-off run's at the "
                      "same point:", ""]
            lines += _stage_table(extra)
    worst = max((need(v, p, "hd3_dbc")[0], p) for p, v in hd3.items())
    lines += ["", f"Total against the limit (the sign-off run): worst {worst[0]:.1f} dBc at "
              f"{where_text(worst[1])} (limit {fmt(limit)} dBc: {'met' if worst[0] <= limit else 'missed'}; "
              f"stretch -50 dBc: {'met' if worst[0] <= -50 else 'missed'})."]
    return lines


# the trim bench's cut-off at the trim point with each mode's searched code (the quantisation)
FC_SEARCH = {"10": "fc_search_mhz", "20": "fc_search_20m_mhz"}


def cutoff_budgets(trim):
    """{mode: [(point, budget, measured ripple)]} from the trim bench's figures at every point: its
    fits, each cell's departure at fc, the rest of the chain's droop, fc, and fc at the trim point."""
    out = {}
    for m in ("10", "20"):
        rows = []
        for p, vals in trim.items():
            names = [x for k in (1, 2, 3) for x in (f"bq{k}_f0_{m}_mhz", f"bq{k}_q_{m}")]
            deps = [f"bq{k}_depart_fc_{m}_db" for k in (1, 2, 3)]
            v = need(vals, p, *names, f"fc{m}_mhz", f"ripple{m}_db", *deps, f"rest_droop_{m}_db", FC_SEARCH[m])
            fits = [(v[2 * k] * 1e6, v[2 * k + 1]) for k in range(3)]
            try:
                b = budget.cutoff_budget(fits, FC_NOMINAL[m], v[6] * 1e6, v[8:11], v[11], v[12] * 1e6)
            except budget.BudgetError as exc:
                raise DatasheetError(f"trim point {p}, {m} MHz mode: {exc}") from None
            rows.append((p, b, v[7]))
        out[m] = rows
    return out


def cutoff_section(budgets, fc_limit_pct, ripple_limit):
    lines = []
    for m, rows in budgets.items():
        bs = [b for _, b, _ in rows]
        i = budget.worst_index([b["measured_pct"] for b in bs])
        p, b, rip = rows[i]
        lines += [f"**{m} MHz mode.** At the point of the largest cut-off error ({where_text(p)}): the "
                  f"measured fc is {b['measured_pct']:+.2f} % from {m} MHz; the budget explains "
                  f"{b['explained_pct']:+.2f} % (residual {b['residual_pct']:+.2f} %; the fits alone "
                  f"{b['predicted_pct']:+.2f} %).", "",
                  "| term | f0 error (%) | Q error (%) | share of fc error (%) | of which f0 / Q | ripple (dB) |",
                  "|---|---|---|---|---|---|",
                  f"| quantisation (the whole filter's fc at the trim point, 1.2 V, 27 C) | | | "
                  f"{b['quant_pct']:+.2f} | | |",
                  f"| common scale less the quantisation (drift from the trim point; what the trim made "
                  f"up there) | | | {b['scale_rest_pct']:+.2f} | | |"]
        for k, cell in enumerate(("nf_bq1", "nf_bq2", "nf_bq3")):
            lines.append(f"| {cell} | {b['f0_err_pct'][k]:+.2f} | {b['q_err_pct'][k]:+.2f} | "
                         f"{b['share_pct'][k]:+.2f} | {b['share_f0_pct'][k]:+.2f} / {b['share_q_pct'][k]:+.2f} | "
                         f"{b['ripple_db'][k]:.2f} |")
        lines += [f"| interaction of the cells (together less the sum) | | | {b['interaction_pct']:+.2f} | | |",
                  f"| the three cells together, as fitted | | | {b['cells_pct']:+.2f} | | {b['joint_ripple_db']:.2f} |",
                  f"| predicted by the fits (the scale and the cells together) | | | {b['predicted_pct']:+.2f} | | |"]
        for k, cell in enumerate(("nf_bq1", "nf_bq2", "nf_bq3")):
            lines.append(f"| {cell}'s departure from its fitted section at fc | | | {b['depart_pct'][k]:+.2f} | | |")
        lines += [f"| the buffer and the source into the pins (droop at fc) | | | {b['buffer_pct']:+.2f} | | |",
                  f"| explained (the fits' prediction, the departures and the droop) | | | "
                  f"{b['explained_pct']:+.2f} | | |",
                  f"| measured (trim bench) | | | {b['measured_pct']:+.2f} | | {rip:.2f} (the filter's) |",
                  f"| residual (measured over explained) | | | {b['residual_pct']:+.2f} | | |",
                  f"| limit | | | +-{fc_limit_pct:g} | | {ripple_limit:g} |", ""]
        worst = budget.worst_by_cell(bs)
        worst_r = [max(range(len(bs)), key=lambda j: bs[j]["ripple_db"][k]) for k in range(3)]
        lines += [f"Each cell's worst over the {len(rows)} points of the {m} MHz mode:", "",
                  "| cell | largest share of fc error (%) | where | largest ripple alone (dB) | where |",
                  "|---|---|---|---|---|"]
        for k, cell in enumerate(("nf_bq1", "nf_bq2", "nf_bq3")):
            j, val = worst[k]
            lines.append(f"| {cell} | {val:+.2f} | {where_text(rows[j][0])} | "
                         f"{bs[worst_r[k]]['ripple_db'][k]:.2f} | {where_text(rows[worst_r[k]][0])} |")
        meas = [b["measured_pct"] for b in bs]
        pred = [b["predicted_pct"] for b in bs]
        res = [b["residual_pct"] for b in bs]
        fres = [b["fits_residual_pct"] for b in bs]
        rips = [r for _, _, r in rows]
        lines += ["", f"Totals over every point, {m} MHz mode: measured fc error {min(meas):+.2f} to "
                  f"{max(meas):+.2f} % (limit +-{fc_limit_pct:g} %: "
                  f"{'met' if max(abs(x) for x in meas) <= fc_limit_pct else 'missed'}); predicted by "
                  f"the fits {min(pred):+.2f} to {max(pred):+.2f} % (measured over it {min(fres):+.2f} to "
                  f"{max(fres):+.2f} %); residual (measured over explained) {min(res):+.2f} to "
                  f"{max(res):+.2f} %. The filter's ripple {min(rips):.2f} to "
                  f"{max(rips):.2f} dB (limit {ripple_limit:g} dB: "
                  f"{'met' if max(rips) <= ripple_limit else 'missed'}); the ideal chain's "
                  f"{b['ideal_ripple_db']:.2f} dB on the same measure.", ""]
    return lines


TRIM_FIGS = ("trim_code_10m", "trim_code_20m", "trim_code_margin_lsb", "fc_ratio_trim",
             "fc_ratio_err_pct", "fc_ratio_held_err_pct")


def trim_codes_section(trim):
    """Each corner's searched codes (review DR-29): the trim bench prints the same at each of a
    corner's points (the search is at 1.2 V / 27 C); a corner whose points disagree fails."""
    by_corner = {}
    for p, vals in trim.items():
        corner = re.match(r"(.+?)(?:_temp_|_vdd_|$)", p).group(1)
        v = tuple(need(vals, p, *TRIM_FIGS))
        if corner in by_corner and by_corner[corner][1] != v:
            raise DatasheetError(f"trim bench, corner {corner}: points {by_corner[corner][0]} and {p} "
                                 "give different codes or trim-point figures")
        by_corner.setdefault(corner, (p, v))
    lines = ["| corner | code, 10 MHz mode | code, 20 MHz mode | least distance from 0 or 15 (LSB) | "
             "fc20/fc10 at the trim point | its error against 2 (%) | with the 10 MHz code held (%) |",
             "|---|---|---|---|---|---|---|"]
    for corner in sorted(by_corner, key=lambda c: CORNERS.index(c) if c in CORNERS else len(CORNERS)):
        c10, c20, margin, ratio, err, held = by_corner[corner][1]
        lines.append(f"| {corner} | {c10:.0f} | {c20:.0f} | {margin:.0f} | {ratio:.4f} | {err:+.2f} | {held:+.2f} |")
    return lines


def bq3_section(rep, values):
    lines = [f"Run: `signoff run {BQ3_CONFIG}`, report {rep['_path']} (sha256 {rep['_sha']}, written "
             f"{rep['_written']}), verdict {rep['verdict']}.", "",
             "| check | status |", "|---|---|"]
    for name, chk in rep["checks"].items():
        st = chk.get("status", "?") if isinstance(chk, dict) else "?"
        lines.append(f"| {name} | {st} |")
    if values:
        lines += ["", "| row | point | figure |", "|---|---|---|"]
        for row, pts in values.items():
            for where, v, unit, netlist in pts:
                lines.append(f"| {row} | {csv_where_text(where)} | {fmt(v)} {unit} ({netlist}) |")
    return lines


def plot_block(drawn, run_name):
    captions = {
        "response": ("response_corners.png", "The filter's response at every trim point (code searched at "
                     "1.2 V / 27 C and held), both modes (trim bench)."),
        "cells": ("cells_tt.png", "Each biquad in the chain, its output over its input, at the first tt "
                  "point (trim bench)."),
        "noise_density": ("noise_density.png", "Input-referred noise density, 10 MHz mode, every noise "
                          "point (noise bench's noise_in.txt)."),
        "hd3_runs": ("hd3_runs.png", "The HD3 run at each corner: 200 mVppd at 1 MHz, the output over "
                     "the 5-period window and its harmonics (hd3 bench's transient)."),
        "edge_runs": ("edge_runs.png", "The band-edge run at each corner: 200 mVppd at 0.95 fc in each "
                      "mode (edge bench's transient)."),
    }
    lines = []
    for key, (png, text) in captions.items():
        if not drawn.get(key):
            raise DatasheetError(f"plot {png} was not drawn: its bench is not in the run")
        lines += [f"![{key}](plots/{png})", "", f"{text} ngspice; {run_name}; nf_bq3 extracted, the "
                  "other blocks schematic.", ""]
    return lines


def mim_section(areas, drawn_um2=None, kit_um2=174800.0):
    """The channel's MIM: areas {cell: um^2} of nf_bq1, nf_bq2, nf_bq3 from their schematics
    (design/mim_area.py), nf_bq3's merged MIM layer as drawn (um^2, or None: not measured), against
    the kit's recommended MIM on a chip (MIM.gR). Raises DatasheetError on a missing cell or an area
    that is not a positive number."""
    cells = ("nf_bq1", "nf_bq2", "nf_bq3")
    for c in cells:
        a = areas.get(c)
        if not (isinstance(a, (int, float)) and a == a and 0 < a < float("inf")):
            raise DatasheetError(f"MIM area of {c}: {a!r} is not a positive number")
    total = sum(areas[c] for c in cells)
    lines = ["| cell | MIM (um^2), schematic | share of the channel |", "|---|---|---|"]
    for c in cells:
        lines.append(f"| {c} | {areas[c]:,.0f} | {100 * areas[c] / total:.1f} % |")
    lines.append(f"| channel (I or Q) | {total:,.0f} | 100 % |")
    lines += ["", f"The channel's MIM is {total / kit_um2:.2f} times the kit's recommended "
              f"{kit_um2:,.0f} um^2 of MIM on a whole chip (MIM.gR); a receiver's two channels "
              f"{2 * total / kit_um2:.2f} times. Not met: listed in signoff/pending (mim_area)."]
    if drawn_um2 is None:
        lines.append("nf_bq3 as drawn: not measured (no layout given to the generator).")
    else:
        if not (drawn_um2 == drawn_um2 and drawn_um2 > 0):
            raise DatasheetError(f"nf_bq3's drawn MIM {drawn_um2!r} is not a positive number")
        lines.append(f"nf_bq3 as drawn (its MIM layer merged, the arrays' dummy units included): "
                     f"{drawn_um2:,.0f} um^2, within the kit's {kit_um2:,.0f} for the cell (review "
                     f"DR-30)" if drawn_um2 <= kit_um2 else
                     f"nf_bq3 as drawn: {drawn_um2:,.0f} um^2, over the kit's {kit_um2:,.0f} (review DR-30)")
    return lines


def generate(run, bq3_run, plots_dir, root=ROOT, hd3_run=None, gds=None):
    rep = read_report(run)
    values = read_values(run)
    specs = read_limits(root)
    blocks = views(run)
    view, short_view = view_text(blocks), view_text(blocks, short=True)
    if bq3_run is None:
        bq3, bq3_values = None, {}
    else:
        bq3 = read_report(bq3_run)
        bq3_values = read_values(bq3_run)
    trim = bench_points(run, "trim")
    levels = offset_levels(run)
    noise = bench_points(run, "noise")
    hd3 = bench_points(run, "hd3")
    hd3_extra = bench_points(hd3_run, "hd3") if hd3_run else None
    hd3_name = None
    if hd3_run:
        m = re.fullmatch(r"(.+)\.sim\.(\w+)", os.path.basename(os.path.normpath(hd3_run)))
        corners = ", ".join(hd3_extra)
        hd3_name = (f"`signoff sim signoff/{m.group(1)}.toml {m.group(2)}` (points: {corners})" if m
                    else f"run folder {os.path.basename(os.path.normpath(hd3_run))}")
        hd3_name += "; " + same_netlists(run, hd3_run)
    lim = {s["name"]: s for s in specs}
    for name in ("fc_10m", "ripple_10m", "noise", "noise_stretch", "hd3"):
        if name not in lim:
            raise DatasheetError(f"the configuration has no row {name}")
    fc_pct = 100 * (lim["fc_10m"]["max"] / 10.0 - 1)
    run_name = f"signoff run {CONFIG} (report sha256 {rep['_sha']})"
    layout_png = os.path.join(plots_dir, "layout_nf_bq3.png")
    if not os.path.isfile(layout_png):
        raise DatasheetError(f"{layout_png}: missing (layout/plot_nf_bq3.py draws it)")

    L = [f"# newel-follower datasheet",
         "",
         f"**Generated file: do not edit.** Written by `{SCRIPT}` from the sign-off run "
         f"`signoff run {CONFIG}` (report {rep['_path']}, sha256 {rep['_sha']}, written "
         f"{rep['_written']}, signoff {rep.get('version', '?')}, verdict **{rep['verdict']}**) and its "
         f"bench folders, and from " + (f"`signoff run {BQ3_CONFIG}` (report sha256 {bq3['_sha']})"
                                        if bq3 else f"no run of `{BQ3_CONFIG}`") + ". Every "
         f"figure below is from ngspice on the kit's models with {view}, as the run simulated them; "
         "none is from the model. The results and budget tables are generated from the run's files, "
         "not typed; the pins, levels and operating range are typed in the script (the cells' headers "
         "and the specification).",
         "",
         "## What it is",
         "",
         "A sixth-order 0.5 dB Chebyshev-I baseband low-pass filter: one channel (I or Q) of an "
         "802.11ax receiver, on IHP SG13G2 at 1.2 V. Three fully differential super source-follower "
         "biquads (nf_bq1, nf_bq2, nf_bq3: f0 0.381 / 0.738 / 0.972 fc, Q 0.684 / 1.810 / 6.51), a "
         "beta-multiplier bias (nf_bias), a mirror tree (nf_mirror) and a source-follower output buffer "
         "(nf_buf). Cut-off 10 or 20 MHz (BW20), trimmed by a 4-bit capacitor code (TRIM<3:0>).",
         "",
         "## Pins",
         "",
         "| pin | function |",
         "|---|---|",
         "| VDD, VSS | supply, 1.14 to 1.26 V |",
         "| INP, INN | differential input, common mode 0.80 V, from a 200 ohm differential source |",
         "| OUTP, OUTN | differential output, 2 pF a side |",
         "| BW20 | 0: 10 MHz mode, 1: 20 MHz mode (static CMOS level) |",
         "| TRIM3..TRIM0 | capacitor trim code, binary; code 0 is the least capacitance (highest cut-off) |",
         "",
         "## Levels",
         "",
         "From the cells' headers, whose tables come from the cell bench (`make cell C=nf_bqN "
         "CORNER=ss_cold` and `CORNER=ff_hot`, schematic; 1.14 V, each cell at its input's CM and "
         "+-50 mV about it), and nf_buf's header; not from this run:",
         "",
         "| node | level at 1.14 V: ss, -20 C / ff, 85 C |",
         "|---|---|",
         "| INP/INN (nf_bq1's input, N) | 0.80 V common mode (0.75 to 0.85 V in the cell bench) |",
         "| nf_bq1 out (O1) | 0.347 to 0.434 V / 0.457 to 0.542 V |",
         "| nf_bq2 out (O2, P cell) | 0.806 to 0.905 V / 0.770 to 0.869 V |",
         "| nf_bq3 out (O3, N cell) | 0.330 to 0.416 V / 0.479 to 0.563 V (alone, from an ideal source at 0.82 V +-50 mV) |",
         "| IREF | 10 uA from the beta multiplier, one 10 uA copy into each block's diode |",
         "",
         "In the whole filter at the sign-off corners, from this run's operating points (the offset "
         "bench: input common mode 0.80 V, 10 MHz mode, code 6, over its mismatch samples; "
         f"{short_view}):",
         "",
         "| node | level at the sign-off corners |",
         "|---|---|",
         f"| nf_bq3 out (O3, nf_buf's input) | {levels_text(levels, 'o3_cm_v')} |",
         f"| OUTP/OUTN common mode (nf_buf, P follower) | {levels_text(levels, 'out_cm_v')} |",
         "",
         "## Operating range",
         "",
         "The specification's: supply 1.14 to 1.26 V, -20 to 85 C; source 200 ohm differential, load "
         "2 pF a side; signal up to 200 mVppd differential at 1 MHz (the HD3 row); nearer the band "
         "edge a 200 mVppd tone is compressed (the edge rows, pending); "
         f"{recover_text(values, lim)}; "
         "trim code chosen at 1.2 V and 27 C for the "
         "process corner in each mode (as a receiver's calibration does: the 10 MHz mode's code and the "
         "20 MHz mode's, each loaded with BW20) and held across supply and temperature (the codes: "
         "Trim, below). Corners run: tt (1.2 V, 27 C), "
         "ss_cold (ss, 1.14 V, -20 C, rppd and MIM wcs), ff_hot (ff, 1.26 V, 85 C, bcs); the frequency "
         "rows also at 1.14 and 1.26 V, -20 and 85 C of each corner, the noise row at -20 and 85 C, "
         "the 10 MHz mode's ripple at ss_cold, -20 C also at 1.2 V, and both modes' ripple at each "
         "corner's trim point (1.2 V, 27 C, the trim bench's search).",
         "",
         ripple_text(values, lim, trim_point_ripple(trim)),
         "",
         "## Trim",
         "",
         "The codes the trim bench searched at 1.2 V and 27 C for each corner's process, one for each "
         "mode (the 20 MHz mode's walked from the 10 MHz mode's), and the mode ratio at the trim point "
         "with each mode's code and, for comparison, with the 10 MHz mode's code held in both (review "
         "DR-29). Same run.",
         "",
         *trim_codes_section(trim),
         "",
         "## Results at every corner",
         "",
         f"Each row of the configuration (`{CONFIG}` and the locked rows it includes): its limit, the "
         "worst figure over every point and where (the report's), the worst at each corner (from the "
         "run's values table, over that corner's points; a mismatch row: the worse of mean - 3 sigma "
         "and mean + 3 sigma), the report's status of the row (met; missed; not measured; "
         "(pending): the row stands in signoff/pending; stretch rows gate nothing) and the view "
         "simulated. Run: "
         f"`signoff run {CONFIG}`, report sha256 {rep['_sha']}.",
         ""]
    L += results_table(rep, values, specs, short_view)
    L += ["", "The run's other checks (the report's status, and each item that is not a pass or "
          "that names a fault):", "", "| check | status | items |", "|---|---|---|"]
    for cname, chk in rep["checks"].items():
        if cname == "spec" or not isinstance(chk, dict):
            continue
        its = [f"{i.get('name')}: {i.get('status')}" for i in chk.get("items", [])
               if i.get("status") != "pass" or cname == "faults"]
        L.append(f"| {cname} | {chk.get('status', '?')} | {'; '.join(its) or '-'} |")
    L += ["", "### nf_bq3 alone, drawn (extracted layout)", ""]
    if bq3 is None:
        L += [f"**Not in this datasheet:** the drawn core's own sign-off (`signoff run {BQ3_CONFIG}`: "
              "DRC, LVS, extraction, the cell's own Q row and the layout fault) was not given to the "
              "generator (`--without-bq3`); no figure of it stands here."]
    else:
        L += bq3_section(bq3, bq3_values)
    sys.path.insert(0, os.path.join(root, "design"))
    import mim_area
    areas = {c: mim_area.schematic_um2(c) for c in ("nf_bq1", "nf_bq2", "nf_bq3")}
    drawn_mim = mim_area.drawn_um2(gds) if gds and os.path.isfile(gds) else None
    L += ["", "## Area: MIM", "",
          "Every cap_cmim of the three biquads' schematics (cells/*.spice with nf_bank's units; "
          "design/mim_area.py, `make mim`), and nf_bq3's MIM layer as drawn (" +
          (f"{os.path.relpath(gds, root) if gds.startswith(root) else gds}, written by `make layout`)"
           if drawn_mim is not None else "no layout given)") + ". Not from the run.", ""]
    L += mim_section(areas, drawn_mim)
    L += ["", "## Error budget by cell", "",
          "### Noise", "",
          "Each block's share of the output noise power, 10 kHz to 10 MHz, 10 MHz mode (the noise "
          "bench's share_*_pct, from .noise's per-device totals), and the input-referred rms it "
          "stands for (total times the square root of its share). Same run.", ""]
    L += noise_section(noise, lim["noise"]["max"], lim["noise_stretch"]["max"])
    L += ["", "### HD3", "",
          "Each stage's own HD3 in the chain at the 1 MHz, 200 mVppd level (nf.budget.hd3_by_cell: its "
          "output's third harmonic less what its small-signal transfer at 3 MHz passes on from its input, "
          "over its output's fundamental), and that part carried to the filter's output over the "
          "output's fundamental. The approximation: each stage passes its input's third harmonic on as "
          "a linear circuit at 3 MHz (the mixing of the small harmonic with the fundamental is left "
          "out). The parts add as phasors, not as dB.", ""]
    L += hd3_section(hd3, lim["hd3"]["max"], hd3_extra, hd3_name)
    L += ["", "### Cut-off error", "",
          "From the trim bench's in-situ fits of each cell (its output over its input in the chain, "
          "nf.fit) at every point, propagated by nf.budget.cutoff_budget: the chain's own f0 scale is "
          "the geometric mean of each cell's f0 over its design ratio (what a common capacitor ratio, "
          "the trim, moves); each cell's f0 error is against that scale, its Q error against the design; "
          "its share is the cut-off shift of the ideal 0.5 dB chain with that cell alone moved to its "
          "fitted f0 ratio and Q, the others ideal (split into its f0 part and its Q part), and its "
          "ripple is that chain's ripple to 0.95 of its own fc. The quantisation is the whole filter's "
          "cut-off error at the trim point with the searched code; the rest of the common scale is its "
          "drift from there and what the trim made up there for the cells. What the second-order fits "
          "miss is each cell's departure from its fitted section at fc (the trim bench's "
          "bqK_depart_fc_M_db), and the rest of the chain is the output over the three cells' product "
          "(the buffer, and the 200 ohm source into the input pins: rest_droop_M_db); each moves the "
          "fitted chain's -3 dB point as a gain step at the edge (nf.budget.offset_fc). The residual "
          "is what the budget leaves unexplained.", ""]
    L += cutoff_section(cutoff_budgets(trim), fc_pct, lim["ripple_10m"]["max"])
    # the plots last, once every table has been made from the run: drawn into a scratch folder,
    # moved into plots_dir only when all of them are there
    import make_plots
    scratch = tempfile.mkdtemp(prefix="plots.", dir=os.path.dirname(os.path.abspath(plots_dir)))
    try:
        drawn = make_plots.main(run, scratch, run_name)
        L += ["## Plots", ""]
        L += plot_block(drawn, f"`signoff run {CONFIG}` (report sha256 {rep['_sha']})")
        for path in drawn.values():
            shutil.move(path, os.path.join(plots_dir, os.path.basename(path)))
    except make_plots.PlotError as exc:
        raise DatasheetError(f"plots: {exc}") from None
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    L += ["![layout](plots/layout_nf_bq3.png)", "",
          "The drawn nf_bq3 (layout/nf_bq3.py; plot by layout/plot_nf_bq3.py).", ""]
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default=os.path.join(ROOT, "build/signoff/newel_follower"))
    ap.add_argument("--bq3", default=os.path.join(ROOT, "build/signoff/nf_bq3"))
    ap.add_argument("--without-bq3", action="store_true",
                    help="no run of signoff/nf_bq3.toml: the page says so in its place")
    ap.add_argument("--hd3-run", default=None,
                    help="a run folder (signoff sim ... hd3) whose hd3 bench printed the per-stage "
                         "figures, shown beside a sign-off run whose hd3 bench did not")
    ap.add_argument("--gds", default=os.path.join(ROOT, "build/gds/nf_bq3.gds"),
                    help="the drawn nf_bq3 (make layout), for its MIM as drawn")
    ap.add_argument("--out", default=os.path.join(ROOT, "docs/datasheet.md"))
    ap.add_argument("--plots", default=os.path.join(ROOT, "docs/plots"))
    a = ap.parse_args(argv)
    try:
        text = generate(a.run, None if a.without_bq3 else a.bq3, a.plots, hd3_run=a.hd3_run, gds=a.gds)
    except DatasheetError as exc:
        print(f"make_datasheet: {exc}", file=sys.stderr)
        return 1
    with open(a.out, "w") as fh:
        fh.write(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
