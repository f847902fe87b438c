"""MOS finger widths as ngspice expands them (review DR-15: at most 10 um a finger)."""
import os

import pytest

from nf import devices
from nf.devices import DeviceError, expand, parse_listing, too_wide

HERE = os.path.dirname(__file__)
CASE = os.path.join(HERE, "cases", "fingers.spice")
UM = 1e-6


def test_known_widths_and_fingers():
    found = {name: (w, nf) for name, _, w, nf in expand([CASE], "fingers_top")}
    assert found["n.xtop.x1.xa.nsg13_lv_nmos"] == pytest.approx((10 * UM, 1))
    assert found["n.xtop.x1.xb.nsg13_lv_pmos"] == pytest.approx((12 * UM, 1))    # 2 x wu = 2 x 6u
    assert found["n.xtop.xc.nsg13_lv_nmos"] == pytest.approx((39 * UM, 3))
    assert found["n.xtop.xd.nsg13_lv_nmos"] == pytest.approx((25 * UM, 3))       # ng = ceil(2.5)
    assert len(found) == 4


def test_too_wide_picks_and_orders():
    wide = too_wide(expand([CASE], "fingers_top"))
    assert [n for n, _ in wide] == ["n.xtop.xc.nsg13_lv_nmos", "n.xtop.x1.xb.nsg13_lv_pmos"]
    assert wide[0][1] == pytest.approx(13 * UM) and wide[1][1] == pytest.approx(12 * UM)
    # unequal widths, given in both orders: the widest comes first either way
    a, b = ("a", "m", 30 * UM, 2), ("b", "m", 11 * UM, 1)
    assert [n for n, _ in too_wide([a, b])] == ["a", "b"] == [n for n, _ in too_wide([b, a])]
    assert too_wide([("c", "m", 10 * UM, 1)]) == []                              # at the limit


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(DeviceError, match="no .subckt"):
        expand([CASE], "absent_top")
    with pytest.raises(DeviceError, match="no such netlist"):
        expand([str(tmp_path / "none.spice")], "fingers_top")
    with pytest.raises(DeviceError, match="no w or nf"):
        parse_listing("  12 : n.x1.xm.nsg13_lv_nmos a b c d x1.xm:sg13g2_lv_nmos_psp l= 1e-6")
    with pytest.raises(DeviceError, match="no MOS"):
        parse_listing("  3 : v1 a 0 1\n")
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt fingers_top A B VSS\nXA A B VSS VSS sg13_lv_nmos w={undefined_p} l=1u\n.ends\n")
    with pytest.raises(DeviceError):
        expand([str(bad)], "fingers_top")


def test_every_mos_of_the_filter_within_10um_a_finger():
    files = [os.path.join(devices.ROOT, "cells", f"{c}.spice") for c in devices.CELLS]
    found = expand(files, "newel_follower")
    assert len(found) > 100
    assert too_wide(found) == []
