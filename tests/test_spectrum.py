"""Tone amplitude, phase and HD3 of synthetic transients on non-uniform time points."""
import numpy as np
import pytest

from nf.spectrum import SpectrumError, hd3_dbc, tone_amplitude, tone_db, tone_phasor

F = 1e6
A1 = 0.1                                        # 200 mVppd fundamental
A3 = A1 * 10 ** (-45 / 20)                      # third harmonic at -45 dBc


def time_points(periods=20, per_period=400, seed=7):
    """Seeded non-uniform steps, 0.3 to 1.7 of the mean, like a simulator's."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, periods * per_period) / (per_period * F)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= periods / F] if t[-1] > periods / F else t


def signal(t, phase3=0.0, dc=0.6):
    w = 2 * np.pi * F
    return dc + A1 * np.sin(w * t) + A3 * np.sin(3 * w * t + phase3)


@pytest.mark.parametrize("phase3", [0.0, np.pi, np.pi / 2, -np.pi / 3])
def test_hd3_known_answer_any_phase(phase3):
    t = time_points()
    v = signal(t, phase3)
    assert hd3_dbc(t, v, F, 5 / F, 10) == pytest.approx(-45.0, abs=0.05)


def test_amplitude_and_dbv():
    t = time_points()
    v = signal(t)
    assert tone_amplitude(t, v, F, 3.3 / F, 8) == pytest.approx(A1, rel=1e-3)
    assert tone_db(t, v, F, 3.3 / F, 8) == pytest.approx(-20.0, abs=0.01)     # 0.1 V is -20 dBV
    assert tone_amplitude(t, 2 * v, F, 3.3 / F, 8) == pytest.approx(2 * A1, rel=1e-3)


def test_phase_sign():
    t = time_points()
    w = 2 * np.pi * F
    c = tone_phasor(t, A1 * np.sin(w * t), F, 2 / F, 10)        # sin = cos(wt - 90 deg)
    assert np.degrees(np.angle(c)) == pytest.approx(-90.0, abs=0.2)
    c = tone_phasor(t, -A1 * np.sin(w * t), F, 2 / F, 10)
    assert np.degrees(np.angle(c)) == pytest.approx(90.0, abs=0.2)
    c3 = tone_phasor(t, signal(t, np.pi), F, 2 / F, 10, harmonic=3)
    assert np.degrees(np.angle(c3)) == pytest.approx(90.0, abs=0.5)   # -sin(3wt)
    assert abs(c3) == pytest.approx(A3, rel=0.01)


def test_window_leaving_the_data_raises():
    t = time_points(periods=20)
    v = signal(t)
    with pytest.raises(SpectrumError, match="leaves the data"):
        tone_amplitude(t, v, F, 12 / F, 10)
    with pytest.raises(SpectrumError, match="leaves the data"):
        hd3_dbc(t, v, F, -1 / F, 5)
    with pytest.raises(SpectrumError, match="whole number"):
        tone_amplitude(t, v, F, 2 / F, 2.5)


def test_bad_data_raises():
    t = time_points()
    v = signal(t)
    with pytest.raises(SpectrumError, match="NaN"):
        tone_amplitude(t, np.where(t > 5 / F, np.nan, v), F, 2 / F, 5)
    with pytest.raises(SpectrumError, match="rising"):
        tone_amplitude(t[::-1], v, F, 2 / F, 5)
    with pytest.raises(SpectrumError, match="no fundamental"):
        hd3_dbc(t, np.full_like(t, 0.6), F, 2 / F, 5)        # a dead output: no fundamental
    noise = np.random.default_rng(3).normal(0.0, 1e-3, t.size)
    with pytest.raises(SpectrumError, match="no fundamental"):
        hd3_dbc(t, 0.6 + noise + 1e-4 * np.sin(2 * np.pi * F * t), F, 2 / F, 5)


# --- the quiet window's peak-to-peak (the recover benches) -------------------------------------

from nf.spectrum import window_ptp                      # noqa: E402


def quiet_record(a=0.02, f=15.5e6, t_end=12e-6, step=1e-9, offset=0.3):
    t = np.arange(0, t_end + step / 2, step)
    return t, offset + a * np.sin(2 * np.pi * f * t)


def test_window_ptp_known_answer():
    t, v = quiet_record()
    assert window_ptp(t, v, 10e-6, 2e-6) == pytest.approx(0.04, rel=2e-3)      # 2 a, not a
    # a burst that has died out: only the window counts, not the burst before it
    v2 = np.where(t < 2e-6, 0.3 + 0.1 * np.sin(2 * np.pi * 19e6 * t), 0.3 + 1e-6 * np.sin(2 * np.pi * 5e6 * t))
    assert window_ptp(t, v2, 10e-6, 2e-6) == pytest.approx(2e-6, rel=1e-2)
    assert window_ptp(t, v2, 0.5e-6, 1e-6) == pytest.approx(0.2, rel=1e-2)
    # a sign flip of the signal reads the same peak-to-peak
    assert window_ptp(t, -v, 10e-6, 2e-6) == pytest.approx(window_ptp(t, v, 10e-6, 2e-6))


def test_window_ptp_refuses_what_it_cannot_measure():
    t, v = quiet_record()
    with pytest.raises(SpectrumError):
        window_ptp(t, v, 11e-6, 2e-6)                    # leaves the data
    with pytest.raises(SpectrumError):
        window_ptp(t, v, 10e-6, 0)                       # no window
    with pytest.raises(SpectrumError):
        window_ptp(t[::40], v[::40], 10e-6, 2e-6)        # 40 ns apart: too coarse for a line
    with pytest.raises(SpectrumError):
        window_ptp(t, np.where(t > 11e-6, np.nan, v), 10e-6, 2e-6)    # garbled
    with pytest.raises(SpectrumError):
        window_ptp([], [], 0, 1e-6)                      # missing
