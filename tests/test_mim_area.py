"""The MIM area count (design/mim_area.py): known areas, only MIM counted, a missing cell fails."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
import mim_area  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "mim_cell.spice")


def test_known_areas_and_only_mim_counted():
    devs = [{"kind": "cmim", "w": 10e-6, "l": 20e-6}, {"kind": "cmim", "w": 5e-6, "l": 5e-6},
            {"kind": "nmos", "w": 100e-6, "l": 1e-6}]
    assert mim_area.mim_um2(devs) == pytest.approx(225.0)
    assert mim_area.mim_um2([]) == 0


def test_a_cell_read_through_its_subcircuits():
    subs = mim_area.netlist.read([CASE])
    _, devices = mim_area.netlist.flatten(subs, "mimcase")
    # 10 x 10 um direct, two 4 x 5 um units through a subcircuit, a sqrt() side of 30 um^2
    assert mim_area.mim_um2(devices) == pytest.approx(100 + 2 * 20 + 30)


def test_a_missing_cell_fails():
    with pytest.raises((OSError, KeyError)):
        mim_area.schematic_um2("nf_bq9")
