"""Second-order section fit of a complex response, and the all-pole slope check.

Section: H(s) = k / (1 + s/(Q w0) + s^2/w0^2), w0 = 2 pi f0. Written as k / (1 + a s + b s^2).
"""
import numpy as np

from nf.measure import MeasureError, checked_sweep, gain_db, interp_logf


class FitError(ValueError):
    """A fit or slope cannot be taken, or the response is not the all-pole section it should be."""


def biquad(f, f0_hz, q, k):
    """k / (1 + s/(Q w0) + s^2/w0^2) at s = j 2 pi f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    w0 = 2 * np.pi * f0_hz
    return k / (1 + s / (q * w0) + (s / w0) ** 2)


def fit_biquad(f, h):
    """Fit (f0_hz, q, k) of an all-pole second-order section to the complex response h(f).

    Minimises sum |H(f) - h|^2 / |h(f_min)|^2 (absolute error, so the pass band and the peak, where
    f0 and Q show, outweigh the stop band, where a parasitic pole would pull a relative fit): linear
    least squares on h (1 + a s + b s^2) - k = 0 reweighted by 1/|D| of the previous pass
    (Sanathanan-Koerner, 8 passes), then up to 20 Gauss-Newton steps, each kept only if it lowers
    the error. Raises FitError on a bad sweep, fewer than 3 points, or a result with a or b not
    positive (no stable pole pair).
    """
    f, h = _checked(f, h)
    if f.size < 3:
        raise FitError("need at least 3 points to fit a second-order section")
    w_ref = 2 * np.pi * np.sqrt(f[0] * f[-1])
    s = 2j * np.pi * f / w_ref                      # normalised for conditioning
    den = np.ones_like(h)
    for _ in range(8):
        wt = 1.0 / np.abs(den)
        cols = np.stack([h * s * wt, h * s * s * wt, -wt], axis=1)
        a, b, k = _lstsq(cols, -h * wt)
        den = 1 + a * s + b * s * s
    p = np.array([a, b, k])
    scale = 1.0 / abs(h[0])

    def residual(p):
        return (p[2] / (1 + p[0] * s + p[1] * s * s) - h) * scale

    for _ in range(20):
        d = 1 + p[0] * s + p[1] * s * s
        r = residual(p)
        jac = np.stack([-p[2] * s / d**2, -p[2] * s * s / d**2, 1 / d], axis=1) * scale
        trial = p + _lstsq(jac, -r)
        if np.sum(np.abs(residual(trial)) ** 2) >= np.sum(np.abs(r) ** 2):
            break
        p = trial
    a, b, k = p
    if not (np.all(np.isfinite(p)) and a > 0 and b > 0):
        raise FitError(f"fit gave 1 + {a:.3g} s + {b:.3g} s^2: not a stable pole pair")
    w0 = w_ref / np.sqrt(b)
    return float(w0 / (2 * np.pi)), float(np.sqrt(b) / a), float(k)


def _lstsq(cols, rhs):
    """Real least-squares solution of the complex equations cols @ x = rhs, x real."""
    lhs = np.concatenate([cols.real, cols.imag])
    return np.linalg.lstsq(lhs, np.concatenate([rhs.real, rhs.imag]), rcond=None)[0]


def fit_error(f, h, f0_hz, q, k):
    """RMS over the points of |H(f) - h| / |h(f_min)|, H the fitted section: how well it holds."""
    h = np.asarray(h)
    return float(np.sqrt(np.mean(np.abs(biquad(f, f0_hz, q, k) - h) ** 2)) / abs(h[0]))


def departure_db(f, h, f0_hz, q, k, f_at):
    """The response's gain over its fitted section's at f_at, in dB (review DR-24: a cell's
    departure from a second-order section, at 0.95 fc in the trim bench): 20 log10|h / H| with
    H = biquad(f0_hz, q, k), interpolated in log f. Negative: the cell falls below its section.

    Raises FitError if f_at lies outside the sweep, on a bad sweep, or on a section that is not
    one (f0 or Q not positive, k zero or not finite).
    """
    f, h = _checked(f, h)
    if not (np.all(np.isfinite([f0_hz, q, k])) and f0_hz > 0 and q > 0 and k != 0):
        raise FitError(f"f0 {f0_hz}, Q {q}, k {k} is not a section")
    ratio = gain_db(h) - gain_db(biquad(f, f0_hz, q, k))
    try:
        return interp_logf(f, ratio, f_at)
    except MeasureError as exc:
        raise FitError(str(exc)) from None


def slope_db_per_dec(f, h, f1, f2):
    """(gain at f2 - gain at f1) / log10(f2/f1) in dB/decade, gains interpolated in log f.

    Raises FitError if f2 <= f1, if either lies outside the sweep, or on a bad sweep.
    """
    f, h = _checked(f, h)
    if not f2 > f1:
        raise FitError(f"slope needs f2 > f1, got {f1:.6g} and {f2:.6g} Hz")
    g = gain_db(h)
    try:
        g1, g2 = interp_logf(f, g, f1), interp_logf(f, g, f2)
    except MeasureError as exc:
        raise FitError(str(exc)) from None
    return float((g2 - g1) / np.log10(f2 / f1))


def check_all_pole(f, h, f0):
    """Check the slope from 3 f0 to 10 f0 is -40 +- 2 dB/decade; return the slope.

    Raises FitError if it is outside that window (shallower: a zero below 10 f0; steeper: another
    pole), or if 10 f0 lies outside the sweep (the check cannot run).
    """
    slope = slope_db_per_dec(f, h, 3.0 * f0, 10.0 * f0)
    if abs(slope + 40.0) > 2.0:
        raise FitError(f"slope {slope:.2f} dB/dec from 3 f0 to 10 f0 (f0 {f0:.4g} Hz), "
                       "not -40 +- 2 (shallower: a zero below 10 f0; steeper: another pole)")
    return float(slope)


def _checked(f, h):
    return checked_sweep(f, h, error=FitError)
