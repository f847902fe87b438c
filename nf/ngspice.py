"""Model headers and batch ngspice runs with their logs checked for ngspice's error forms."""
import os
import re
import subprocess

KIT = "ihp-sg13g2"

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


def _replace_one(path, lines, pattern, repl, what):
    hits = [n for n, ln in enumerate(lines) if re.match(pattern, ln, re.IGNORECASE)]
    if len(hits) != 1:
        raise HeaderError(f"{path}: {len(hits)} '{what}' lines, need exactly one to replace")
    out = list(lines)
    out[hits[0]] = re.sub(pattern, repl, lines[hits[0]], count=1, flags=re.IGNORECASE)
    return out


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
