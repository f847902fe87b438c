"""Design script: fits the biquads' capacitor parameters in the whole filter (not part of CI).

It is run at tt, 1.2 V, 27 C, code 6 to set `.param cd co bd bo` of nf_bq1 and nf_bq2. nf_bq3 is
drawn: its capacitors (units ud, uo and bank B's counts) are set on its extracted netlist against
its own bench (`bq3`), and the chain is fitted around it, so the chain here holds the extracted
nf_bq3 (build/extracted/nf_bq3.spice: `make layout` and `signoff extract signoff/nf_bq3.toml
nf_bq3` first; the script stops if it is missing or older than the schematic). Then
the 20 MHz mode (bank A alone) sets cd and co of each cell, then the 10 MHz mode sets bd and bo
(bank B's scale). Each step is a damped Gauss-Newton fit of the chain's .ac magnitude (0.1 to
1.25 fc, and 1.5 and 2 fc at a fifth of the weight) to the ideal 0.5 dB Chebyshev cascade, with
each cell's in-situ f0 and Q (its output over its input in the chain, fitted by nf.fit) held near
its design value at 0.15 of the weight (the magnitude alone lets cells trade poles). It rewrites
the `.param cd=` lines of nf_bq1 and nf_bq2 in place; the values in those cells were written by
it (5 iterations a mode). Run from the repository root:

    python3 design/fit_caps.py [iterations] [modes, e.g. 1,0]

It builds its own model header for the tt corner from $PDK_ROOT (the sign-off's header is not
available outside signoff) and runs ngspice in build/fit_caps/.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from nf import benches, fit, measure, ngspice, sweep  # noqa: E402

CELLS = ["nf_bq1", "nf_bq2"]                 # the cells whose capacitors are fitted here
RQ = [(0.381, 0.684), (0.738, 1.810), (0.972, 6.51)]
LEAVES = ["nf_bias", "nf_mirror", "nf_bank", "nf_bq1", "nf_bq2", "nf_bq3", "nf_buf"]
WORK = os.path.join(ROOT, "build", "fit_caps")


def header():
    m = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    return (f".lib {m}/cornerMOSlv.lib mos_tt\n.lib {m}/cornerRES.lib res_typ\n"
            f".lib {m}/cornerCAP.lib cap_typ\n.option reltol=1e-4 method=gear rshunt=1e10\n.temp 27\n.param vdd=1.2\n")


EXTRACTED = os.path.join(ROOT, "build", "extracted", "nf_bq3.spice")


def leaves():
    """The leaf cells as one file, with the extracted nf_bq3 first (ngspice keeps the first
    definition of a subcircuit, as signoff's own bench netlists do)."""
    if not os.path.isfile(EXTRACTED) or os.path.getmtime(EXTRACTED) < os.path.getmtime(cell_file("nf_bq3")):
        raise SystemExit(f"{EXTRACTED} is missing or older than cells/nf_bq3.spice: make layout and "
                         "signoff extract signoff/nf_bq3.toml nf_bq3 first")
    path = os.path.join(WORK, "cells.spice")
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(open(EXTRACTED, encoding="utf-8").read() + "\n")
        for c in LEAVES:
            fh.write(open(os.path.join(ROOT, "cells", f"{c}.spice"), encoding="utf-8").read() + "\n")
    return path


def cell_file(c):
    return os.path.join(ROOT, "cells", f"{c}.spice")


def getp(c, k):
    m = re.search(rf"\.param [^\n]*?\b{k}=([0-9.eE+-]+)(p?)", open(cell_file(c)).read())
    return float(m.group(1)) * (1e-12 if m.group(2) else 1)


def setp(c, k, v):
    s = open(cell_file(c)).read()
    s = re.sub(rf"(\.param [^\n]*?\b{k}=)(\S+)",
               lambda m: m.group(1) + (f"{v * 1e12:.5g}p" if k in ("cd", "co") else f"{v:.5f}"), s, count=1)
    open(cell_file(c), "w").write(s)


def ideal(f, fc):
    h = np.ones_like(f, dtype=complex)
    for r, q in RQ:
        s = 1j * f / (r * fc)
        h *= 1 / (1 + s / q + s * s)
    return h


def residual(bw20):
    fc = benches.FC_NOMINAL[bw20]
    f, h, cells, _ = benches.ac_run(header(), leaves(), WORK, bw20, 6, f"fit{bw20}")
    pts = np.concatenate([np.linspace(0.1, 1.25, 47), [1.5, 2.0]]) * fc
    g = 20 * np.log10(np.interp(pts, f, np.abs(h)) / abs(h[0]))
    w = np.ones_like(pts)
    w[-2:] = 0.2
    res = list((g - 20 * np.log10(np.abs(ideal(pts, fc)))) * w)
    for (r, q), hc in zip(RQ, cells):
        sel = f < 3 * r * fc
        f0, qq, _ = fit.fit_biquad(f[sel], hc[sel])
        res += [0.15 * 20 * np.log10(f0 / (r * fc)), 0.15 * 0.5 * 20 * np.log10(qq / q)]
    fcm = measure.cutoff_hz(f, h)
    return np.array(res), (fcm, measure.ripple_db(f, h, fcm), measure.atten_db(f, h, fcm))


def tune(bw20, iters):
    keys = [(c, k) for c in CELLS for k in (("cd", "co") if bw20 else ("bd", "bo"))]
    for it in range(iters):
        x = np.log([getp(c, k) for c, k in keys])
        e, (fc, rip, att) = residual(bw20)
        print(f"BW20={bw20} it{it}: rms {np.sqrt(np.mean(e ** 2)):.3f} dB, fc {fc / 1e6:.3f} MHz, "
              f"ripple {rip:.2f} dB, atten {att:.1f} dB", flush=True)
        jac = np.zeros((len(e), len(keys)))
        for j, (c, k) in enumerate(keys):
            setp(c, k, np.exp(x[j] + 0.03))
            jac[:, j] = (residual(bw20)[0] - e) / 0.03
            setp(c, k, np.exp(x[j]))
        lam = 1e-2 * np.trace(jac.T @ jac) / len(keys)
        dx = np.clip(np.linalg.solve(jac.T @ jac + lam * np.eye(len(keys)), -jac.T @ e), -0.3, 0.3)
        for j, (c, k) in enumerate(keys):
            setp(c, k, np.exp(x[j] + dx[j]))


if __name__ == "__main__":
    os.makedirs(WORK, exist_ok=True)
    n = int(sys.argv[1]) if len(sys.argv) > 1 else 5
    for bw in (sys.argv[2].split(",") if len(sys.argv) > 2 else ["1", "0"]):
        tune(int(bw), n)
