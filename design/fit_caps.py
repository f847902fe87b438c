"""Design script: sets the capacitors of nf_bq1 and nf_bq2 in the whole filter (not part of CI).

It is run at tt, 1.2 V, 27 C, code 6 to set `.param cd co bd bo` of nf_bq1 and nf_bq2. nf_bq3 is
drawn: its capacitors (units ud, uo and bank B's counts) are set on its extracted netlist against
its own bench (`bq3`), and the chain is set around it, so the chain here holds the extracted
nf_bq3 (build/extracted/nf_bq3.spice: `make layout` and `signoff extract signoff/nf_bq3.toml
nf_bq3` first; the script stops if it is missing or older than the schematic).

Each cell is set on its own in-situ response (its output over its input in the chain, fitted by
nf.fit), not on the chain's magnitude: a magnitude fit lets the cells trade poles, and one did
(design notes 35). The targets are the design's ratios to nf_bq3's in-situ f0 (0.381/0.972 and
0.738/0.972 of it) and the design's Q (0.684, 1.810), so the chain is the Chebyshev cascade at
whatever f0 the drawn cell has, and the trim code takes it to the cut-off. For a super source
follower H = 1/(1 + s C_D/Gms1 + s^2 C_D C_O/(Gms1 Gm2)), so f0 = sqrt(Gms1 Gm2/(C_D C_O))/2pi and
Q = sqrt(Gms1 C_O/(Gm2 C_D)): the update C_D *= (f0/f0_t)(Q/Q_t), C_O *= (f0/f0_t)(Q_t/Q) is
exact for fixed transconductances and converges in a few passes with the parasitics. The 20 MHz
mode (bank A alone) sets cd and co; the 10 MHz mode then sets bank B's scales bd and bo (the
whole bank is A + B = (1 + b) A, so 1 + b is scaled). It rewrites the `.param` lines of nf_bq1
and nf_bq2 in place; the values in those cells were written by it. Run from the repository root:

    python3 design/fit_caps.py [passes] [modes, e.g. 1,0]

nf_bq3's part (`python3 design/fit_caps.py bq3 [passes]`) sets nf_bq3's own units on the same
in-situ fit, against the design's f0 (0.972 of the mode's nominal cut-off at code 6) and Q 6.51:
the 20 MHz mode (bank A alone) scales ud and uo, the 10 MHz mode sets bank B's base counts nbd
and nbo (whole units), both in each pass (bank B's open switches load D and O in the 20 MHz mode).
Bank A's base (BQ3_BASE_A, which sets how far a code moves f0) and bank B's trim LSB (cl,
BQ3_LSB_D and BQ3_LSB_O) are set by hand, on the trim law (design notes 50, 69). Each pass
redraws the cell and extracts it first
(`make layout`, `signoff extract signoff/nf_bq3.toml nf_bq3`): the chain holds the drawn cell.

It builds its own model header for the tt corner from $PDK_ROOT (the sign-off's header is not
available outside signoff) and runs ngspice in build/fit_caps/.
"""
import os
import re
import subprocess
import sys


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from nf import benches, fit, measure  # noqa: E402

CELLS = ["nf_bq1", "nf_bq2"]                 # the cells whose capacitors are fitted here
RQ = [(0.381, 0.684), (0.738, 1.810), (0.972, 6.51)]
LEAVES = ["nf_bias", "nf_mirror", "nf_bank", "nf_bq1", "nf_bq2", "nf_bq3", "nf_buf"]
WORK = os.path.join(ROOT, "build", "fit_caps")


def header():
    m = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    return (f".lib {m}/cornerMOSlv.lib mos_tt\n.lib {m}/cornerRES.lib res_typ\n"
            f".lib {m}/cornerCAP.lib cap_typ\n.option reltol=1e-4 method=gear rshunt=1e10 gminsteps=0\n.temp 27\n.param vdd=1.2\n")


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


def cell_fits(bw20):
    """In-situ (f0, Q) of the three cells and the chain's fc, ripple and attenuation at code 6."""
    fc = benches.FC_NOMINAL[bw20]
    f, h, cells, _ = benches.ac_run(header(), leaves(), WORK, bw20, 6, f"fit{bw20}")
    fits = []
    for (r, _), hc in zip(RQ, cells):
        sel = f < 3 * r * fc
        fits.append(fit.fit_biquad(f[sel], hc[sel])[:2])
    fcm = measure.cutoff_hz(f, h)
    return fits, (fcm, measure.ripple_db(f, h, fcm), measure.atten_db(f, h, fcm))


def tune(bw20, passes, tol=0.002):
    """Scale each cell's C_D and C_O (20 MHz mode: cd, co; 10 MHz mode: 1 + bd, 1 + bo) until its
    in-situ f0 ratio to nf_bq3 and its Q are within tol of the design's."""
    for it in range(passes):
        fits, (fc, rip, att) = cell_fits(bw20)
        f3 = fits[2][0]
        errs = []
        line = []
        for c, (r, q), (f0, qq) in zip(CELLS, RQ, fits):
            f0t = f3 * r / RQ[2][0]
            kd = (f0 / f0t) * (qq / q)          # C_D's factor
            ko = (f0 / f0t) * (q / qq)          # C_O's factor
            errs += [abs(f0 / f0t - 1), abs(qq / q - 1)]
            line.append(f"{c} f0 {f0 / 1e6:.3f} (want {f0t / 1e6:.3f}) Q {qq:.3f}")
            if bw20:
                setp(c, "cd", getp(c, "cd") * kd)
                setp(c, "co", getp(c, "co") * ko)
            else:
                setp(c, "bd", (1 + getp(c, "bd")) * kd - 1)
                setp(c, "bo", (1 + getp(c, "bo")) * ko - 1)
        print(f"BW20={bw20} pass {it}: fc {fc / 1e6:.3f} MHz, ripple {rip:.2f} dB, atten {att:.1f} dB; "
              f"nf_bq3 f0 {f3 / 1e6:.3f} Q {fits[2][1]:.3f}; " + "; ".join(line), flush=True)
        if max(errs) < tol:
            return
    fits, (fc, rip, att) = cell_fits(bw20)
    print(f"BW20={bw20} final: fc {fc / 1e6:.3f} MHz, ripple {rip:.2f} dB, atten {att:.1f} dB; "
          + "; ".join(f"f0 {f0 / 1e6:.3f} Q {q:.3f}" for f0, q in fits), flush=True)


BQ3_BASE_A = 54         # bank A's always-in base in units (cells/nf_bq3.spice's 54*ud and 54*uo)
BQ3_CODE_UNITS = 12      # code 6 switches in 2 x 6 trim units of bank A (LSB 2 units)
# nf_bq3's Q follows C_O/C_D at about its 0.3 power, not 0.5: the damping sets most of 1/Q (the
# cell bench's rule-3 terms), and C_D only the rest. The ratio's step is raised to the power 2
# so that a pass takes most of the Q error away (with the plain step a pass took a fifth of it).
BQ3_Q_GAIN = 2.0
# bank B's trim LSB in units (its cl in cells/nf_bq3.spice), one fraction of its base on D and O,
# so that a code moves C_D and C_O by one fraction in the 10 MHz mode as in the 20 MHz mode
BQ3_LSB_D, BQ3_LSB_O = 4, 2


def get3(k):
    """One of nf_bq3's subcircuit parameters ud, uo (F) or nbd, nbo (counts)."""
    m = re.search(rf"^\+ [^\n]*\b{k}=([0-9.eE+-]+)(f?)", open(cell_file("nf_bq3")).read(), re.M)
    if not m:
        raise SystemExit(f"nf_bq3: no parameter {k} on the subcircuit's continuation line")
    return float(m.group(1)) * (1e-15 if m.group(2) else 1)


def set3(k, v):
    s = open(cell_file("nf_bq3")).read()
    text = f"{v * 1e15:.5g}f" if k in ("ud", "uo") else str(int(v))
    s, n = re.subn(rf"^(\+ [^\n]*\b{k}=)(\S+)", lambda m: m.group(1) + text, s, count=1, flags=re.M)
    if n != 1:
        raise SystemExit(f"nf_bq3: no parameter {k} to set")
    open(cell_file("nf_bq3"), "w").write(s)


def redraw():
    """Draw and extract nf_bq3 from its schematic (the chain holds the extracted cell)."""
    for cmd in (["make", "-s", "layout"], ["signoff", "extract", "signoff/nf_bq3.toml", "nf_bq3"]):
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        if r.returncode:
            raise SystemExit(f"{' '.join(cmd)} failed:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")


def tune_bq3(passes, tol=0.002):
    """nf_bq3's units ud, uo (set on the 20 MHz mode: bank A alone) and bank B's base counts nbd,
    nbo (the 10 MHz mode; whole units) until its in-situ f0 and Q at code 6 are within tol of the
    design's in both modes. Both modes are fitted in each pass and set together: bank B's open
    switches hang its units on D and O in the 20 MHz mode, so the modes do not part."""
    for it in range(passes):
        redraw()
        step, worst = {}, 0.0
        for bw20 in (1, 0):
            f0t, qt = RQ[2][0] * benches.FC_NOMINAL[bw20], RQ[2][1]
            fits, (fc, rip, att) = cell_fits(bw20)
            f0, q = fits[2]
            worst = max(worst, abs(f0 / f0t - 1), abs(q / qt - 1))
            step[bw20] = ((f0 / f0t) * (q / qt) ** BQ3_Q_GAIN, (f0 / f0t) * (qt / q) ** BQ3_Q_GAIN)
            print(f"nf_bq3 BW20={bw20} pass {it}: f0 {f0 / 1e6:.4f} MHz (want {f0t / 1e6:.4f}), Q {q:.4f} "
                  f"(want {qt}); ud {get3('ud') * 1e15:.4g} fF, uo {get3('uo') * 1e15:.4g} fF, nbd "
                  f"{get3('nbd'):.0f}, nbo {get3('nbo'):.0f}; chain fc {fc / 1e6:.3f} MHz, ripple {rip:.2f} dB",
                  flush=True)
        if worst < tol or it == passes - 1:
            return
        kd, ko = step[1]
        set3("ud", get3("ud") * kd)
        set3("uo", get3("uo") * ko)
        # the 10 MHz mode at code 6: C_D(10) = (BQ3_BASE_A + 12 + nbd + 6 x BQ3_LSB_D) ud and C_O(10) =
        # (BQ3_BASE_A + 12 + nbo + 6 x BQ3_LSB_O) uo, with ud and uo as just set
        kd, ko = step[0][0] / step[1][0], step[0][1] / step[1][1]
        fd = BQ3_BASE_A + BQ3_CODE_UNITS + 6 * BQ3_LSB_D
        fo = BQ3_BASE_A + BQ3_CODE_UNITS + 6 * BQ3_LSB_O
        set3("nbd", round((fd + get3("nbd")) * kd - fd))
        set3("nbo", round((fo + get3("nbo")) * ko - fo))


if __name__ == "__main__":
    os.makedirs(WORK, exist_ok=True)
    if len(sys.argv) > 1 and sys.argv[1] == "bq3":
        tune_bq3(int(sys.argv[2]) if len(sys.argv) > 2 else 4)
        sys.exit(0)
    n = int(sys.argv[1]) if len(sys.argv) > 1 else 6
    for bw in (sys.argv[2].split(",") if len(sys.argv) > 2 else ["1", "0"]):
        tune(int(bw), n)
