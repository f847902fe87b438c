"""Multitone records on a uniform step, and each tone's complex gain through a system.

A record is n_settle samples to let the system settle, then a window of n_window samples. Every
tone is a whole number of cycles in the window (f = m / (n_window step), m a positive integer below
n_window / 2), so over the window the tones are orthogonal and each one's complex amplitude is one
bin of the window's DFT, with no leakage from the others. The gain of a tone is the output's bin
over the input's.
"""
import numpy as np


class MultitoneError(ValueError):
    """A record, tone list or window cannot give tone gains."""


def grid_hz(step_s, n_window):
    """The tones' frequency grid: 1 / (n_window step)."""
    return 1.0 / (n_window * step_s)


def on_grid(freqs_hz, step_s, n_window):
    """The bins m of the frequencies (each a whole multiple of the grid, 0 < m < n_window / 2).

    Raises MultitoneError if the step or window is not positive, if a frequency is off the grid
    by more than 1e-6 of a bin, not above zero or not below half the sample rate, or if two
    frequencies share a bin.
    """
    if not (step_s > 0 and n_window >= 4 and int(n_window) == n_window):
        raise MultitoneError(f"need a positive step and a whole window of 4 or more samples, got "
                             f"{step_s}, {n_window}")
    f = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    if f.ndim != 1 or f.size == 0 or not np.all(np.isfinite(f)):
        raise MultitoneError("need a non-empty list of finite frequencies")
    m = f / grid_hz(step_s, n_window)
    bins = np.rint(m).astype(np.int64)
    off = np.abs(m - bins)
    if np.any(off > 1e-6):
        k = int(np.argmax(off))
        raise MultitoneError(f"{f[k]:.9g} Hz is not on the grid of {grid_hz(step_s, n_window):.9g} Hz")
    if np.any(bins <= 0) or np.any(2 * bins >= n_window):
        raise MultitoneError("every tone must lie above 0 Hz and below half the sample rate")
    if np.unique(bins).size != bins.size:
        raise MultitoneError("two tones share a bin")
    return bins


def snap(freqs_hz, step_s, n_window):
    """Frequencies moved to the nearest grid point, repeats dropped, sorted."""
    g = grid_hz(step_s, n_window)
    m = np.unique(np.maximum(1, np.rint(np.asarray(freqs_hz, dtype=float) / g).astype(np.int64)))
    return m * g


def record(freqs_hz, amps, step_s, n_settle, n_window):
    """The multitone input: sum of amps[k] cos(2 pi f_k t + phi_k) at t = n step, n_settle + n_window
    samples, Schroeder phases phi_k = -pi k^2 / K (a low crest factor, and fixed: no seed).

    Raises MultitoneError as on_grid() does, or if amps do not match the tones or are not positive.
    """
    bins = on_grid(freqs_hz, step_s, n_window)
    a = np.broadcast_to(np.asarray(amps, dtype=float), bins.shape)
    if not (np.all(np.isfinite(a)) and np.all(a > 0)):
        raise MultitoneError("tone amplitudes must be finite and positive")
    if not (n_settle >= 0 and int(n_settle) == n_settle):
        raise MultitoneError(f"n_settle must be a whole number of samples, got {n_settle}")
    n = np.arange(int(n_settle) + int(n_window))
    k = np.arange(bins.size)
    phase = -np.pi * k * k / bins.size
    x = np.zeros(n.size)
    for b, amp, ph in zip(bins, a, phase):
        # the angle kept in whole cycles of the window, so long records keep their precision
        x += amp * np.cos(2 * np.pi * ((b * n) % int(n_window)) / int(n_window) + ph)
    return x


def gains(u, y, freqs_hz, step_s, n_settle, n_window):
    """Complex gain y/u of each tone, from the window's DFT bins (samples n_settle.. of both).

    Raises MultitoneError if u and y are not equal-length finite 1-D records, if the window runs
    past their end, if a frequency is not a grid tone (on_grid), or if the input holds less than
    1e-6 of its largest tone at a tone asked for (no tone there to refer the output to).
    """
    u = np.asarray(u, dtype=float)
    y = np.asarray(y, dtype=float)
    if u.ndim != 1 or u.shape != y.shape:
        raise MultitoneError(f"records of shapes {u.shape} and {y.shape}: need equal 1-D arrays")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(y))):
        raise MultitoneError("record holds NaN or infinity")
    bins = on_grid(freqs_hz, step_s, n_window)
    n_settle, n_window = int(n_settle), int(n_window)
    if n_settle < 0 or n_settle + n_window > u.size:
        raise MultitoneError(f"window {n_settle}..{n_settle + n_window} leaves the record of "
                             f"{u.size} samples")
    uf = np.fft.rfft(u[n_settle:n_settle + n_window])
    yf = np.fft.rfft(y[n_settle:n_settle + n_window])
    ub = uf[bins]
    if np.any(np.abs(ub) < 1e-6 * np.max(np.abs(ub))) or np.max(np.abs(ub)) == 0:
        raise MultitoneError("the input has no tone at a frequency asked for")
    return yf[bins] / ub
