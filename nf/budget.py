"""The error budget by cell: each cell's share of the cut-off error, and each stage's own HD3.

Cut-off error (from the trim bench's in-situ fits of one point and one mode). The ideal chain is the
0.5 dB Chebyshev-I sixth order of the design: cells at f0 = r_k fc with r = 0.381, 0.738, 0.972
and Q = 0.684, 1.810, 6.51, unity DC gain each. Definitions, for fitted (f0_k, Q_k):

    scale     f_s = (prod_k f0_k / r_k) ** (1/3), the chain's own f0 scale (the geometric mean of
              each cell's f0 over its design ratio). A common capacitor ratio (the trim code, a
              common drift of rppd or cap_cmim) moves f_s alone; the trim sets it.
    f0 error  e_k = (f0_k / r_k) / f_s - 1: cell k's f0 against the chain's own scale (the three
              multiply to 1, so what is left after trim is the ratios).
    Q error   Q_k / Q_design_k - 1.
    share     cell k's share of the cut-off error: fc of the ideal chain with cell k alone at
              (r_k (1 + e_k), Q_k) and the others ideal, over the ideal chain's fc, minus 1 (%);
              split as its f0 part (Q kept ideal) and its Q part (f0 kept ideal). Its ripple is
              that chain's peak-to-peak gain to 0.95 of its own fc.
    scale share  f_s fc_ideal / fc_nominal - 1 (%), fc_ideal the normalised ideal chain's cut-off.
    predicted fc  f_s times the cut-off of the normalised chain with all three cells as fitted.

The shares do not add exactly (the cut-off is not linear in the errors); `interaction_pct` is the
cells' joint shift less the sum of their shares. The predicted fc leaves out the buffer and any
pole the three second-order fits miss; its difference from the measured fc (`fits_residual_pct`)
says how far the fits hold for the budget.

What the fits miss, and the rest of the chain (with the trim bench's figures of the same point):

    departure  d_k: cell k's gain over its fitted section at the measured fc (dB, the trim bench's
               bqK_depart_fc_M_db); its share depart_pct_k is the shift of the fitted chain's
               cut-off when its gain near fc is moved by d_k: the -3 dB point of |H_fit| + d_k.
    droop      r: the rest of the chain (the output over the three cells' product: the buffer and
               the 200 ohm source into the input pins) at fc against DC (dB, rest_droop_M_db); its
               share buffer_pct likewise.
    misses_pct the three departures and the droop together (|H_fit| + sum d_k + r).
    explained  the predicted fc times (1 + misses_pct); residual_pct is the measured fc over it:
               what the budget leaves unexplained.
    quantisation  quant_pct: the whole filter's cut-off error at the trim point (1.2 V, 27 C) with
               the searched code (the trim bench's fc_search_mhz, fc_search_20m_mhz): the code's
               step. scale_rest_pct = scale_pct - quant_pct: the common scale's drift from the trim
               point and what the trim made up there for the cells' own shift and departures.

A departure taken as constant across the edge is the approximation (each is measured at fc); the
residual shows what it leaves.

HD3 by stage (from the hd3 bench's transient and one .ac at the held code). With the phasors V1 (at
f) and V3 (at 3 f) of the differential voltage at the chain's nodes n_0 (the input pins), n_1 (o1),
n_2 (o2), n_3 (o3), n_4 (the output), and each stage's small-signal transfer H_k (n_k over n_k-1 in
the chain) at f and 3 f, stage k's own third harmonic is

    V3own_k = V3(n_k) - H_k(3 f) V3(n_k-1)

and its own HD3 is 20 log10 |V3own_k| / |V1(n_k)| (dBc at its own output's fundamental, at the
level it has in the chain for the 1 MHz input). Its part at the filter's output is V3own_k carried
by the later stages' H(3 f), over V1 at the output. The approximation: each stage passes on the
third harmonic at its input as a linear circuit at 3 f does (the harmonic is small beside the
fundamental, so its mixing with the fundamental in the stage is left out), and the stage's transfer
is the one of its operating point; `gain_err_db` (the large-signal fundamental gain of each stage
against H_k(f)) shows how far that holds.
"""
import numpy as np

from nf import measure

CELL_R = (0.381, 0.738, 0.972)          # f0 over fc, the design
CELL_Q = (0.684, 1.810, 6.51)
CELLS = ("nf_bq1", "nf_bq2", "nf_bq3")
STAGES = ("bq1", "bq2", "bq3", "buf")   # the hd3 bench's figure names, input to output

# the normalised sweep on which fc and ripple of a modelled chain are read
_GRID = np.logspace(-2, np.log10(5.0), 4001)


class BudgetError(ValueError):
    """The budget cannot be taken: missing, garbled or unphysical input."""


def chain_h(f, f0s, qs):
    """Product of unity-gain sections 1 / (1 + s/(Q w0) + (s/w0)^2) at s = j 2 pi f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    h = np.ones_like(s)
    for f0, q in zip(f0s, qs):
        w0 = 2 * np.pi * f0
        h = h / (1 + s / (q * w0) + (s / w0) ** 2)
    return h


def chain_fc(f0s, qs):
    """The chain's -3 dB cut-off (the highest frequency 3 dB below DC), in the unit of f0s.

    The last downward crossing on a dense grid, then bisection on |H|^2 = 1/2 to 1e-12.
    Raises BudgetError on bad input or no crossing on the grid (0.01 to 5 times the largest f0).
    """
    f0s, qs = _checked_cells(f0s, qs)
    f = _GRID * max(f0s)
    g = np.abs(chain_h(f, f0s, qs)) ** 2 - 0.5
    down = np.nonzero((g[:-1] >= 0) & (g[1:] < 0))[0]
    if down.size == 0 or g[-1] >= 0:
        raise BudgetError("the modelled chain has no -3 dB cut-off on its grid")
    lo, hi = f[down[-1]], f[down[-1] + 1]
    for _ in range(80):
        mid = np.sqrt(lo * hi)
        if abs(chain_h([mid], f0s, qs)[0]) ** 2 >= 0.5:
            lo = mid
        else:
            hi = mid
        if hi / lo - 1 < 1e-12:
            break
    return float(np.sqrt(lo * hi))


def chain_ripple_db(f0s, qs):
    """Peak-to-peak gain (dB) to 0.95 of the chain's own cut-off (nf.measure.ripple_db)."""
    fc = chain_fc(f0s, qs)
    f = _GRID * max(f0s)
    return measure.ripple_db(f, chain_h(f, f0s, qs), fc)


def offset_fc(f0s, qs, offset_db):
    """The -3 dB point of the chain with its gain near the cut-off moved by offset_db: the highest
    f where 20 log10|H(f)| + offset_db = -3.0103 dB, in the unit of f0s (as chain_fc)."""
    f0s, qs = _checked_cells(f0s, qs)
    if not np.isfinite(offset_db):
        raise BudgetError(f"offset {offset_db!r} dB is not a number")
    level = 10 ** (-offset_db / 10) / 2.0          # |H|^2 at the crossing
    f = _GRID * max(f0s)
    g = np.abs(chain_h(f, f0s, qs)) ** 2 - level
    down = np.nonzero((g[:-1] >= 0) & (g[1:] < 0))[0]
    if down.size == 0 or g[-1] >= 0:
        raise BudgetError(f"the modelled chain with {offset_db:+.3f} dB has no cut-off on its grid")
    lo, hi = f[down[-1]], f[down[-1] + 1]
    for _ in range(80):
        mid = np.sqrt(lo * hi)
        if abs(chain_h([mid], f0s, qs)[0]) ** 2 >= level:
            lo = mid
        else:
            hi = mid
        if hi / lo - 1 < 1e-12:
            break
    return float(np.sqrt(lo * hi))


def ideal_fc():
    """Cut-off of the design chain with fc = 1 (the rounded design values give about 1)."""
    return chain_fc(CELL_R, CELL_Q)


def cutoff_budget(fits, fc_nominal, fc_measured=None, departs_db=None, droop_db=None, fc_trim=None):
    """Each cell's share of the cut-off error at one point and mode, as the module states.

    fits: [(f0_hz, Q)] of nf_bq1, nf_bq2, nf_bq3 in situ; fc_nominal: 10e6 or 20e6 (Hz);
    fc_measured: the bench's fc there (Hz), optional; departs_db: each cell's departure from its
    fitted section at fc and droop_db: the rest of the chain's droop at fc (dB), both or neither;
    fc_trim: the whole filter's fc at the trim point (Hz), optional. Returns a dict:
        scale_hz, scale_pct          the chain's own scale f_s and its share against nominal
        f0_err_pct, q_err_pct        per cell (lists of 3)
        share_pct, share_f0_pct, share_q_pct, ripple_db   per cell (lists of 3)
        cells_pct                    the joint shift of the three cells (all fitted, scale 1)
        joint_ripple_db              the ripple of that chain (all three cells as fitted)
        interaction_pct              cells_pct less the sum of share_pct
        predicted_hz, predicted_pct  f_s times the fitted chain's cut-off; against nominal
        ideal_ripple_db              the design chain's ripple on the same grid
        measured_pct, fits_residual_pct   (with fc_measured) against nominal; over predicted
        depart_pct (3), buffer_pct, misses_pct, explained_hz, explained_pct   (with departs_db
                                     and droop_db) each one's share, all together, the total
        residual_pct                 (with fc_measured, departs_db and droop_db) measured over
                                     explained
        quant_pct, scale_rest_pct    (with fc_trim) the quantisation and the rest of the scale
    Raises BudgetError on missing, non-finite or non-positive fits or frequencies, departures
    without the droop (or the droop without them), or a departure that is not a number.
    """
    f0s, qs = _checked_cells([f for f, _ in _pairs(fits)], [q for _, q in _pairs(fits)])
    if not (np.isfinite(fc_nominal) and fc_nominal > 0):
        raise BudgetError(f"nominal cut-off {fc_nominal!r} is not a positive number")
    norm = [f / r for f, r in zip(f0s, CELL_R)]
    scale = float(np.prod(norm) ** (1.0 / 3.0))
    e = [n / scale - 1 for n in norm]
    fc0 = ideal_fc()
    out = {"scale_hz": scale, "scale_pct": 100 * (scale * fc0 / fc_nominal - 1),
           "f0_err_pct": [100 * x for x in e],
           "q_err_pct": [100 * (q / qd - 1) for q, qd in zip(qs, CELL_Q)],
           "share_pct": [], "share_f0_pct": [], "share_q_pct": [], "ripple_db": []}
    for k in range(3):
        for key, f0k, qk in (("share_pct", CELL_R[k] * (1 + e[k]), qs[k]),
                             ("share_f0_pct", CELL_R[k] * (1 + e[k]), CELL_Q[k]),
                             ("share_q_pct", CELL_R[k], qs[k])):
            r, q = list(CELL_R), list(CELL_Q)
            r[k], q[k] = f0k, qk
            out[key].append(100 * (chain_fc(r, q) / fc0 - 1))
            if key == "share_pct":
                out["ripple_db"].append(chain_ripple_db(r, q))
    joint_r = [r * (1 + x) for r, x in zip(CELL_R, e)]
    joint = chain_fc(joint_r, qs)
    out["cells_pct"] = 100 * (joint / fc0 - 1)
    out["joint_ripple_db"] = chain_ripple_db(joint_r, qs)
    out["interaction_pct"] = out["cells_pct"] - sum(out["share_pct"])
    out["predicted_hz"] = scale * joint
    out["predicted_pct"] = 100 * (out["predicted_hz"] / fc_nominal - 1)
    out["ideal_ripple_db"] = chain_ripple_db(CELL_R, CELL_Q)
    if (departs_db is None) != (droop_db is None):
        raise BudgetError("the departures and the droop go together: give both or neither")
    if departs_db is not None:
        try:
            deps = [float(d) for d in departs_db]
            droop = float(droop_db)
        except (TypeError, ValueError):
            raise BudgetError(f"departures {departs_db!r} and droop {droop_db!r}: not numbers") from None
        if len(deps) != 3 or not np.all(np.isfinite(deps + [droop])):
            raise BudgetError(f"need three finite departures and a droop, got {departs_db!r}, {droop_db!r}")
        out["depart_pct"] = [100 * (offset_fc(joint_r, qs, d) / joint - 1) for d in deps]
        out["buffer_pct"] = 100 * (offset_fc(joint_r, qs, droop) / joint - 1)
        out["misses_pct"] = 100 * (offset_fc(joint_r, qs, sum(deps) + droop) / joint - 1)
        out["explained_hz"] = out["predicted_hz"] * (1 + out["misses_pct"] / 100)
        out["explained_pct"] = 100 * (out["explained_hz"] / fc_nominal - 1)
    if fc_measured is not None:
        if not (np.isfinite(fc_measured) and fc_measured > 0):
            raise BudgetError(f"measured cut-off {fc_measured!r} is not a positive number")
        out["measured_pct"] = 100 * (fc_measured / fc_nominal - 1)
        out["fits_residual_pct"] = 100 * (fc_measured / out["predicted_hz"] - 1)
        if "explained_hz" in out:
            out["residual_pct"] = 100 * (fc_measured / out["explained_hz"] - 1)
    if fc_trim is not None:
        if not (np.isfinite(fc_trim) and fc_trim > 0):
            raise BudgetError(f"trim point's cut-off {fc_trim!r} is not a positive number")
        out["quant_pct"] = 100 * (fc_trim / fc_nominal - 1)
        out["scale_rest_pct"] = out["scale_pct"] - out["quant_pct"]
    return out


def worst_by_cell(budgets, key="share_pct"):
    """For each cell, (index of the budget, value) of the largest |budget[key][k]|, sign kept.

    budgets: a list of cutoff_budget dicts (one a point). The first of equal magnitudes wins.
    Raises BudgetError on an empty list or a budget without the key.
    """
    if not budgets:
        raise BudgetError("no budget to pick a worst from")
    out = []
    for k in range(3):
        try:
            vals = [b[key][k] for b in budgets]
        except (KeyError, IndexError, TypeError):
            raise BudgetError(f"a budget has no {key} for cell {k + 1}") from None
        i = max(range(len(vals)), key=lambda j: abs(vals[j]))
        out.append((i, vals[i]))
    return out


def worst_index(values):
    """Index of the value of largest magnitude (the first of equal). BudgetError if empty or NaN."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise BudgetError(f"cannot pick a worst of {values!r}")
    return max(range(len(values)), key=lambda j: abs(values[j]))


def hd3_by_cell(v1, v3, h1, h3):
    """Each stage's own HD3 in the chain, as the module states.

    v1, v3: complex phasors at f and 3 f of the chain's nodes, input pins to output (n + 1 of them);
    h1, h3: each stage's transfer at f and 3 f (n of them). Returns a dict of lists (one a stage):
    own_dbc, at_out_dbc, gain_err_db, and input_at_out_dbc (the input pins' own third harmonic
    carried to the output; None if it is exactly zero). Raises BudgetError on unequal lengths,
    non-finite values, a zero fundamental or transfer, or a stage whose own third harmonic is
    exactly zero (not a measurement).
    """
    v1, v3 = _complex(v1, "v1"), _complex(v3, "v3")
    h1, h3 = _complex(h1, "h1"), _complex(h3, "h3")
    n = h1.size
    if n < 1 or v1.size != n + 1 or v3.size != n + 1 or h3.size != n:
        raise BudgetError(f"need n + 1 node phasors and n transfers, got {v1.size}, {v3.size}, "
                          f"{h1.size}, {h3.size}")
    if np.any(v1 == 0) or np.any(h1 == 0) or np.any(h3 == 0):
        raise BudgetError("a fundamental or a transfer is zero")
    own = v3[1:] - h3 * v3[:-1]
    if np.any(own == 0):
        raise BudgetError("a stage's own third harmonic is exactly zero: not a measurement")
    after = [np.prod(h3[k + 1:]) for k in range(n)]          # later stages at 3 f
    out = {"own_dbc": [float(20 * np.log10(abs(own[k]) / abs(v1[k + 1]))) for k in range(n)],
           "at_out_dbc": [float(20 * np.log10(abs(own[k] * after[k]) / abs(v1[-1]))) for k in range(n)],
           "gain_err_db": [float(20 * np.log10(abs(v1[k + 1] / (h1[k] * v1[k])))) for k in range(n)]}
    carried = v3[0] * np.prod(h3)
    out["input_at_out_dbc"] = None if carried == 0 else float(20 * np.log10(abs(carried) / abs(v1[-1])))
    return out


def _pairs(fits):
    try:
        pairs = [(float(f), float(q)) for f, q in fits]
    except (TypeError, ValueError):
        raise BudgetError(f"fits {fits!r}: need three (f0, Q) pairs of numbers") from None
    if len(pairs) != 3:
        raise BudgetError(f"need the fits of three cells, got {len(pairs)}")
    return pairs


def _checked_cells(f0s, qs):
    f0s, qs = [float(x) for x in f0s], [float(x) for x in qs]
    if len(f0s) != len(qs) or not f0s:
        raise BudgetError("need one Q per f0")
    if not all(np.isfinite(f0s + qs)) or min(f0s + qs) <= 0:
        raise BudgetError(f"f0 {f0s} and Q {qs} must be finite and positive")
    return f0s, qs


def _complex(x, name):
    try:
        a = np.asarray(x, dtype=complex).ravel()
    except (TypeError, ValueError):
        raise BudgetError(f"{name}: not an array of numbers") from None
    if not np.all(np.isfinite(a)):
        raise BudgetError(f"{name}: NaN or infinity")
    return a
