"""The buffer bench's runner (design/buf.py): figures, HD3 of its output file, the worst pick."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
import buf  # noqa: E402
from nf import ngspice, spectrum  # noqa: E402


def row(**over):
    base = {"droop20_db": 0.03, "f3db_hz": 2e8, "hd3_dbc": -90.0, "margin_c_mv": 200.0,
            "margin_f_mv": 500.0, "supply_ua": 300.0}
    base.update(over)
    return base


def test_worst_takes_max_or_min_in_both_orders():
    a = row(droop20_db=0.02, f3db_hz=2.5e8, hd3_dbc=-95, margin_c_mv=100, supply_ua=310)
    b = row(droop20_db=0.04, f3db_hz=1.9e8, hd3_dbc=-80, margin_c_mv=250, supply_ua=290)
    for rows in ([a, b], [b, a]):
        w = buf.worst(rows)
        assert w["droop20_db"] == 0.04 and w["f3db_hz"] == 1.9e8 and w["hd3_dbc"] == -80
        assert w["margin_c_mv"] == 100 and w["supply_ua"] == 310


def test_figures_missing_or_garbled_fail():
    log = "".join(f"{f} = {k + 1}\n" for k, f in enumerate(buf.FIGURES))
    assert buf.figures(log)["dc_gain_db"] == 1
    with pytest.raises(ngspice.NgspiceError):
        buf.figures(log.replace("f3db_hz = 3", "f3db_hz = ?"))
    with pytest.raises(ngspice.NgspiceError):
        buf.figures("")


def test_hd3_of_a_known_tone_file(tmp_path):
    t = np.linspace(0, 6e-6, 6001)
    v = 0.1 * np.sin(2 * np.pi * 1e6 * t) + 0.001 * np.sin(2 * np.pi * 3e6 * t)   # -40 dBc
    path = tmp_path / "out.txt"
    np.savetxt(path, np.column_stack([t, v]))
    assert buf.hd3_of(path) == pytest.approx(-40.0, abs=0.05)
    np.savetxt(path, np.column_stack([t, 0 * v]))
    with pytest.raises(spectrum.SpectrumError):
        buf.hd3_of(path)                                   # no tone: no HD3


def test_the_deck_is_filled_for_each_corner():
    for corner in buf.VDD:
        text = buf.deck_text(corner, buf.CMS[corner][0])
        assert "{{" not in text and f"vdd vdd 0 {buf.VDD[corner]}" in text
        assert f"vcm cm 0 {buf.CMS[corner][0]}" in text and "nf_buf.spice" in text
