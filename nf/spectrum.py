"""Tone amplitudes of a transient over a window of whole periods, HD3, and the peak-to-peak of a
quiet window (what is left after a burst).

The transient's time points need not be uniform: the window is resampled by linear interpolation
onto a uniform grid (at least 256 points a period of the fundamental, and at least twice the data's
own density), and each tone is the projection on cos and sin over the window.
"""
import numpy as np

from nf.sweep import checked_pair

MIN_GRID_PER_PERIOD = 256


class SpectrumError(ValueError):
    """A transient or window cannot give a tone amplitude."""


def tone_phasor(t, v, freq, t_start, periods, harmonic=1):
    """Complex amplitude c of the tone at harmonic * freq, so that v ~ Re(c exp(j w (t - t_start))).

    The window is exactly `periods` whole periods of freq from t_start. Raises SpectrumError as
    window() does.
    """
    tg, vg = window(t, v, freq, t_start, periods)
    return _project(tg, vg, harmonic * freq)


def window(t, v, freq, t_start, periods):
    """The window of `periods` whole periods of freq from t_start, resampled: (tg - t_start, vg).

    Raises SpectrumError if t and v are not equal finite 1-D arrays with t strictly rising, if freq
    is not positive or periods not a positive whole number, or if the window leaves the data.
    """
    t, v = checked_pair(t, v, SpectrumError, "transient")
    if not (freq > 0 and periods >= 1 and int(periods) == periods):
        raise SpectrumError(f"need freq > 0 and a whole number of periods, got {freq}, {periods}")
    periods = int(periods)
    length = periods / freq
    slack = 1e-9 / freq                                  # rounding of the simulator's end time
    if t_start < t[0] - slack or t_start + length > t[-1] + slack:
        raise SpectrumError(f"window {t_start:.6g}..{t_start + length:.6g} s leaves the data "
                            f"{t[0]:.6g}..{t[-1]:.6g} s")
    inside = np.count_nonzero((t >= t_start) & (t <= t_start + length))
    per_period = max(MIN_GRID_PER_PERIOD, int(np.ceil(2 * inside / periods)))
    n = per_period * periods
    tg = np.arange(n) * (length / n)                     # half-open: exactly whole periods
    return tg, np.interp(np.clip(t_start + tg, t[0], t[-1]), t, v)


def _project(tg, vg, freq):
    return complex(2.0 / tg.size * np.sum(vg * np.exp(-2j * np.pi * freq * tg)))


def tone_amplitude(t, v, freq, t_start, periods):
    """Peak amplitude of the sinusoid at freq over `periods` whole periods from t_start.

    Raises SpectrumError as window() does.
    """
    return abs(tone_phasor(t, v, freq, t_start, periods))


def tone_db(t, v, freq, t_start, periods):
    """Peak amplitude of the tone at freq in dBV (20 log10 of volts). Raises SpectrumError as
    window() does, or if the amplitude is zero.
    """
    a = tone_amplitude(t, v, freq, t_start, periods)
    if a <= 0:
        raise SpectrumError(f"no tone at {freq:.6g} Hz: amplitude zero")
    return float(20 * np.log10(a))


def hd3_dbc(t, v, freq, t_start, periods):
    """20 log10(A(3 freq) / A(freq)) over `periods` whole periods of freq from t_start.

    Raises SpectrumError as window() does, if the fundamental holds less than half the window's
    AC power (a dead or broken output: the ratio would be one of noise), or if the third harmonic
    is exactly zero.
    """
    tg, vg = window(t, v, freq, t_start, periods)
    a1 = abs(_project(tg, vg, freq))
    a3 = abs(_project(tg, vg, 3 * freq))
    if not a1 * a1 / 2 >= 0.5 * np.var(vg) or a1 <= 1e-9 * np.max(np.abs(vg)):
        raise SpectrumError(f"the tone at {freq:.6g} Hz (amplitude {a1:.3g} V) is not the main "
                            "part of the signal: no fundamental to refer HD3 to (zero or noise)")
    if a3 <= 0:
        raise SpectrumError(f"third harmonic of {freq:.6g} Hz is exactly zero: not a measurement")
    return float(20 * np.log10(a3 / a1))


# A quiet window: at least this many time points in it, and points at most this far apart (as a
# share of the window), so that a line at a few times the filter's band cannot fall between them.
MIN_POINTS_QUIET = 200
MAX_GAP_QUIET = 0.01


def window_ptp(t, v, t_start, length):
    """Peak-to-peak of v over the window t_start .. t_start + length (max minus min of the points
    in it, both ends included).

    Raises SpectrumError if t and v are not equal finite 1-D arrays with t strictly rising, if
    length is not positive, if the window leaves the data, if it holds fewer than
    MIN_POINTS_QUIET points, or if two of its points lie more than MAX_GAP_QUIET of the window
    apart (a coarse record could miss a line's peaks and read a ringing filter as quiet).
    """
    t, v = checked_pair(t, v, SpectrumError, "transient")
    if not (np.isfinite(length) and length > 0 and np.isfinite(t_start)):
        raise SpectrumError(f"window {t_start} s, {length} s: need a finite start and a positive length")
    slack = 1e-9 * length
    if t_start < t[0] - slack or t_start + length > t[-1] + slack:
        raise SpectrumError(f"window {t_start:.6g}..{t_start + length:.6g} s leaves the data "
                            f"{t[0]:.6g}..{t[-1]:.6g} s")
    inside = (t >= t_start - slack) & (t <= t_start + length + slack)
    if np.count_nonzero(inside) < MIN_POINTS_QUIET:
        raise SpectrumError(f"window {t_start:.6g} s: {np.count_nonzero(inside)} points, "
                            f"want {MIN_POINTS_QUIET} or more")
    if np.max(np.diff(t[inside])) > MAX_GAP_QUIET * length:
        raise SpectrumError(f"window {t_start:.6g} s: points {np.max(np.diff(t[inside])):.3g} s apart, "
                            f"more than {MAX_GAP_QUIET:g} of the window")
    return float(np.ptp(v[inside]))
