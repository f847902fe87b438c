"""The buffer bench, outside CI: nf_buf alone at one corner (benches/buf.sp).

    python3 design/buf.py tt|ss_cold|ff_hot      (make buf CORNER=...)

The corner's process, passives, temperature and supply as the sign-off's corners set them; the
input common mode at three levels that span nf_bq3's output at that corner (its header's level
table, input CM +-50 mV) with some room: CMS below. Prints, for each common mode, the deck's figures and
HD3 of the 1 MHz tone (four whole periods from 2 us), then the worst of each over the three
(schematic). Exits non-zero when a simulation fails or a figure is missing.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "design"))
from nf import ngspice, spectrum  # noqa: E402
from bias import CORNERS  # noqa: E402
from outside_ci import header  # noqa: E402

VDD = {"tt": 1.2, "ss_cold": 1.14, "ff_hot": 1.26}
# input common modes (V) a corner: nf_bq3's O at 1.14 V spans 0.29-0.38 V at ss, -20 C, 0.35-0.43 V
# at tt and 0.41-0.49 V at ff, 85 C (its header's level table)
CMS = {"tt": (0.30, 0.40, 0.45), "ss_cold": (0.25, 0.30, 0.40), "ff_hot": (0.35, 0.45, 0.50)}
FIGURES = ["dc_gain_db", "droop20_db", "f3db_hz", "out_cm", "supply_ua", "margin_c_op_mv",
           "margin_f_op_mv", "margin_c_mv", "margin_f_mv"]
# the worst of each over the common modes: (figure, 'max' or 'min')
WORST = [("droop20_db", "max"), ("f3db_hz", "min"), ("hd3_dbc", "max"), ("margin_c_mv", "min"),
         ("margin_f_mv", "min"), ("supply_ua", "max")]


def deck_text(corner, cm):
    process, res, cap, temp = CORNERS[corner]
    vdd = VDD[corner]
    text = open(os.path.join(ROOT, "benches", "buf.sp"), encoding="utf-8").read()
    cells = "".join(f'.include "{ROOT}/cells/{c}.spice"\n' for c in ("nf_bias", "nf_mirror", "nf_buf"))
    fields = {"header": header(process, res, cap, temp, vdd).rstrip("\n"), "cells": cells.rstrip("\n"),
              "vdd": f"{vdd}", "cm": f"{cm}"}
    return ngspice.fill(text, fields)


def figures(log):
    """The deck's figures from its log; NgspiceError if any is missing."""
    vals = ngspice.values(log)
    missing = [f for f in FIGURES if f not in vals]
    if missing:
        raise ngspice.NgspiceError("buffer bench: no figure " + ", ".join(missing))
    return {f: vals[f] for f in FIGURES}


def hd3_of(path):
    d = np.loadtxt(path)
    return spectrum.hd3_dbc(d[:, 0], d[:, 1], 1e6, 2e-6, 4)


def worst(rows):
    """{figure: worst value} over the rows (dicts), max or min as WORST says."""
    pick = {"max": max, "min": min}
    return {f: pick[way](r[f] for r in rows) for f, way in WORST}


def main(argv):
    if len(argv) != 1 or argv[0] not in VDD:
        print("usage: design/buf.py tt|ss_cold|ff_hot", file=sys.stderr)
        return 2
    rows = []
    try:
        for cm in CMS[argv[0]]:
            folder = os.path.join(ROOT, "build", "buf", argv[0], f"cm{int(round(cm * 1000))}")
            vals = figures(ngspice.run(deck_text(argv[0], cm), folder, "buf", timeout_s=900))
            vals["hd3_dbc"] = hd3_of(os.path.join(folder, "buf_out.txt"))
            rows.append(vals)
            print(f"cm {cm:.2f} V: " + ", ".join(f"{k} = {v:.4g}" for k, v in vals.items()))
    except (ngspice.NgspiceError, spectrum.SpectrumError, OSError, ValueError) as exc:
        print(f"buf {argv[0]}: {exc}", file=sys.stderr)
        return 1
    for name, value in worst(rows).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
