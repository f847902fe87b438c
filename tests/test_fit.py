"""Second-order section fit and the all-pole slope check on known sections."""
import numpy as np
import pytest

from nf import fit
from nf.fit import FitError, biquad, check_all_pole, fit_biquad, fit_error, slope_db_per_dec


def sweep(f0):
    return np.logspace(np.log10(f0) - 2, np.log10(f0) + 1.5, 351)


@pytest.mark.parametrize("f0, q, k", [(3.81e6, 0.684, 1.0), (7.38e6, 1.810, -0.8),
                                      (9.72e6, 6.51, 0.5), (19.44e6, 6.51, 2.0)])
def test_fit_recovers_a_known_section(f0, q, k):
    f = sweep(f0)
    h = biquad(f, f0, q, k)
    f0_fit, q_fit, k_fit = fit_biquad(f, h)
    assert f0_fit == pytest.approx(f0, rel=0.005)
    assert q_fit == pytest.approx(q, rel=0.005)
    assert k_fit == pytest.approx(k, rel=0.005)               # sign kept
    assert fit_error(f, h, f0_fit, q_fit, k_fit) < 1e-6


def test_fit_with_a_far_parasitic_pole():
    f0, q = 9.72e6, 6.51
    f = sweep(f0)
    h = biquad(f, f0, q, 1.0) / (1 + 1j * f / (50 * f0))      # a pole at 50 f0
    f0_fit, q_fit, _ = fit_biquad(f, h)
    assert f0_fit == pytest.approx(f0, rel=0.005)
    assert q_fit == pytest.approx(q, rel=0.01)


def test_fit_rejects_a_non_section():
    f = np.logspace(5, 8, 61)
    with pytest.raises(FitError):
        fit_biquad(f, np.ones_like(f) * (1 + 1j * f / 1e6))   # a zero, no pole: 1 + a s, b <= 0
    with pytest.raises(FitError):
        fit_biquad(f[:2], np.ones(2))


def test_slope_known_answer():
    f0, q = 9.72e6, 6.51
    f = sweep(f0)
    h = biquad(f, f0, q, 1.0)

    def g(x):
        return -10 * np.log10((1 - x * x) ** 2 + (x / q) ** 2)
    want = (g(10.0) - g(3.0)) / np.log10(10 / 3)              # -41.76 dB/dec
    assert slope_db_per_dec(f, h, 3 * f0, 10 * f0) == pytest.approx(want, abs=0.05)
    assert check_all_pole(f, h, f0) == pytest.approx(want, abs=0.05)
    one_pole = 1 / (1 + 1j * f / 1e5)
    assert slope_db_per_dec(f, one_pole, 1e7, 1e8) == pytest.approx(-20.0, abs=0.01)


def test_check_all_pole_fails_on_a_zero_at_2f0():
    f0, q = 9.72e6, 6.51
    f = sweep(f0)
    h = biquad(f, f0, q, 1.0) * (1 + 1j * f / (2 * f0))
    with pytest.raises(FitError, match="zero"):
        check_all_pole(f, h, f0)


def test_check_all_pole_fails_on_a_third_pole():
    f0, q = 3.81e6, 0.684
    f = sweep(f0)
    h = biquad(f, f0, q, 1.0) / (1 + 1j * f / (2 * f0))
    with pytest.raises(FitError):
        check_all_pole(f, h, f0)


def test_check_cannot_run_outside_the_sweep():
    f0 = 9.72e6
    f = np.logspace(5, np.log10(5 * f0), 101)
    with pytest.raises(FitError, match="outside the sweep"):
        check_all_pole(f, biquad(f, f0, 1.0, 1.0), f0)
    with pytest.raises(FitError):
        slope_db_per_dec(f, biquad(f, f0, 1.0, 1.0), 2e6, 1e6)


def test_departure_known_answers_both_signs():
    f = np.geomspace(1e5, 1e8, 301)
    f0, q, k = 9.72e6, 6.51, 0.9
    h = fit.biquad(f, f0, q, k)
    assert fit.departure_db(f, h * 10 ** (-1.2 / 20), f0, q, k, 9.5e6) == pytest.approx(-1.2, abs=1e-9)
    assert fit.departure_db(f, h * 10 ** (0.7 / 20), f0, q, k, 3e6) == pytest.approx(0.7, abs=1e-9)
    # a real zero at 5 f0 lifts the response by 10 log10(1 + (f/fz)^2) (0.158 dB at 0.95 f0)
    zero = h * (1 + 1j * f / (5 * f0))
    want = 10 * np.log10(1 + (0.95 / 5) ** 2)
    assert fit.departure_db(f, zero, f0, q, k, 0.95 * f0) == pytest.approx(want, abs=1e-3)
    assert fit.departure_db(f, -h, f0, q, k, 5e6) == pytest.approx(0.0, abs=1e-9)   # sign of k: gain only


def test_departure_fails_outside_the_sweep_or_on_no_section():
    f = np.geomspace(1e6, 1e7, 101)
    h = fit.biquad(f, 5e6, 1.0, 1.0)
    with pytest.raises(fit.FitError):
        fit.departure_db(f, h, 5e6, 1.0, 1.0, 2e7)
    with pytest.raises(fit.FitError):
        fit.departure_db(f, h, 5e6, -1.0, 1.0, 5e6)
    with pytest.raises(fit.FitError):
        fit.departure_db(f[:1], h[:1], 5e6, 1.0, 1.0, 1e6)
