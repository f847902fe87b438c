"""The MOS devices of a netlist as ngspice expands them: each one's total width and finger count.

The kit's PSP card is wrong for sg13_lv fingers wider than 10 um (review DR-15: a 44 um
single-finger PMOS reads abs(Vth) 0.65 V against 0.41 V in 8.8 um fingers), so every MOS of the IP
is drawn as fingers of at most 10 um. Widths and finger counts are often parameter expressions
(a switch sized from its capacitor), so they are read from ngspice's own expansion of the netlist
(`listing e`), where every expression has been evaluated, not from the source text.

    python3 -m nf.devices              # every MOS of the whole filter; exit 1 on any wider finger
"""
import os
import re
import subprocess
import sys
import tempfile

from nf.ngspice import KIT, spiceinit_text

FINGER_MAX = 10e-6
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["nf_bias", "nf_mirror", "nf_bank", "nf_bq1", "nf_bq2", "nf_bq3", "nf_buf", "newel_follower"]

# one expanded MOS line of `listing e`: 'NNN : n.<path>.nsg13_lv_nmos d g s b <model> w= ... nf= ...'
MOS_LINE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(?:\S+\s+){4}(\S+_(?:nmos|pmos)\S*)\s+(.*)$", re.I)
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class DeviceError(RuntimeError):
    """The netlist could not be expanded, or a MOS line could not be read."""


def expand(files, top, pdk_root=None):
    """[(device, model, total width m, fingers)] of every MOS under one instance of `top`.

    files: netlists that hold `top` and every subcircuit under it. Raises DeviceError if ngspice
    fails, the top cell is not found, a MOS line lacks w or nf, or no MOS is found at all.
    """
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    models = f"{root}/{KIT}/libs.tech/ngspice/models"
    ports = None
    for path in files:
        if not os.path.isfile(path):
            raise DeviceError(f"{path}: no such netlist")
        m = re.search(rf"(?im)^\.subckt\s+{re.escape(top)}\s+([^\n]*)$", open(path, encoding="utf-8").read())
        if m:
            ports = [p for p in m.group(1).split() if "=" not in p]
    if ports is None:
        raise DeviceError(f"no .subckt {top} in {', '.join(files)}")
    with tempfile.TemporaryDirectory() as work:
        with open(os.path.join(work, ".spiceinit"), "w", encoding="utf-8") as fh:
            fh.write(spiceinit_text(root))
        deck = "\n".join([f"* MOS fingers of {top}",
                          f".lib {models}/cornerMOSlv.lib mos_tt",
                          f".lib {models}/cornerRES.lib res_typ",
                          f".lib {models}/cornerCAP.lib cap_typ",
                          *(f'.include "{os.path.abspath(p)}"' for p in files),
                          f"xtop {' '.join(f'p{k}' for k in range(len(ports)))} {top}",
                          ".control", "listing e > expanded.txt", "quit", ".endc", ".end", ""])
        with open(os.path.join(work, "fingers.sp"), "w", encoding="utf-8") as fh:
            fh.write(deck)
        proc = subprocess.run(["ngspice", "-b", "fingers.sp"], cwd=work, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=300)
        listing = os.path.join(work, "expanded.txt")
        errors = [ln for ln in proc.stdout.splitlines() if re.match(r"\s*error\b", ln, re.I)]
        if proc.returncode != 0 or errors or not os.path.isfile(listing):
            shown = "; ".join(errors[:3]) or proc.stdout[-400:]
            raise DeviceError(f"ngspice could not expand {top}: exit {proc.returncode}: {shown}")
        text = open(listing, encoding="utf-8", errors="replace").read()
    return parse_listing(text)


def parse_listing(text):
    """[(device, model, w, nf)] from the text of `listing e`; DeviceError on an unreadable MOS line."""
    out = []
    for line in text.splitlines():
        m = MOS_LINE.match(line)
        if not m:
            continue
        name, model, rest = m.groups()
        w = re.search(rf"\bw=\s*{NUMBER}", rest)
        nf = re.search(rf"\bnf=\s*{NUMBER}", rest)
        if not (w and nf):
            raise DeviceError(f"{name}: no w or nf on its expanded line")
        out.append((name, model, float(w.group(1)), float(nf.group(1))))
    if not out:
        raise DeviceError("no MOS device in the expanded netlist")
    return out


def too_wide(devices, limit=FINGER_MAX):
    """The devices whose width a finger (w / nf) exceeds limit, widest first."""
    wide = [(name, w / nf) for name, _, w, nf in devices if nf <= 0 or w / nf > limit * (1 + 1e-9)]
    return sorted(wide, key=lambda d: -d[1])


def main():
    files = [os.path.join(ROOT, "cells", f"{c}.spice") for c in CELLS]
    devices = expand(files, "newel_follower")
    wide = too_wide(devices)
    print(f"{len(devices)} MOS devices; widest finger {max(w / nf for _, _, w, nf in devices) * 1e6:.3g} um")
    for name, wf in wide:
        print(f"wider than 10 um a finger: {name}: {wf * 1e6:.3g} um")
    return 1 if wide else 0


if __name__ == "__main__":
    sys.exit(main())
