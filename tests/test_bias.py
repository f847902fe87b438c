"""The bias bench's runner (design/bias.py): its figures read from a log, a missing one fails."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
import bias  # noqa: E402
from nf import ngspice  # noqa: E402


def full_log():
    return "".join(f"{name} = {i + 1.5}\n" for i, name in enumerate(bias.FIGURES))


def test_figures_read_every_name_with_its_value():
    vals = bias.figures("Doing analysis\n" + full_log())
    assert vals["iref_ua"] == pytest.approx(1.5)
    assert vals["supply_ua"] == pytest.approx(len(bias.FIGURES) + 0.5)
    assert list(vals) == bias.FIGURES


def test_a_missing_or_garbled_figure_fails():
    lines = full_log().splitlines()
    with pytest.raises(ngspice.NgspiceError):
        bias.figures("\n".join(lines[1:]))                      # iref_ua missing
    with pytest.raises(ngspice.NgspiceError):
        bias.figures(full_log().replace("ib1_ua = 2.5", "ib1_ua = nan?"))   # garbled
    with pytest.raises(ngspice.NgspiceError):
        bias.figures("")


def test_the_deck_carries_the_corner_and_both_cells():
    text = bias.deck_text("ss_cold")
    assert "mos_ss" in text and "res_wcs" in text and ".temp -20" in text
    assert "nf_bias.spice" in text and "nf_mirror.spice" in text
    with pytest.raises(KeyError):
        bias.deck_text("ss_hot")
