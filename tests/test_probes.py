"""Headroom probes of the signal devices, found in the simulated netlist (nf.probes)."""
import os
import re

import pytest

from nf.probes import ProbeError, control_lines, devices, margins

CASES = os.path.join(os.path.dirname(__file__), "cases")
CELLS = open(os.path.join(CASES, "probes_cells.spice")).read()
TOP = open(os.path.join(CASES, "probes_top.spice")).read()


# node voltages of the test case's nets (ground is 0): xbq1.dp 0.70 V, o1p 0.40 V, inp 0.85 V,
# vdd 1.14 V, ib1 0.75 V, nb 0.55 V, outp 1.00 V
VOLTS = {"xdut.xbq1.dp": 0.70, "xdut.o1p": 0.40, "inp": 0.85, "vdd": 1.14, "xdut.ib1": 0.75,
         "xdut.xbq1.nb": 0.55, "outp": 1.00}


def value(expr):
    """An expression of nf.probes evaluated on VOLTS (v(name) and abs only); a name not in
    VOLTS raises KeyError."""
    return eval(re.sub(r"v\(([^)]+)\)", lambda m: repr(VOLTS[m.group(1)]), expr), {"abs": abs})


def test_known_devices_nodes_and_signs():
    found = devices(CELLS, TOP, cells=("nf_bq1", "nf_buf"))
    assert [d[0] for d in found] == ["xbq1.xm1p", "xbq1.xmtp", "xbq1.xmsp", "xbuf.xmfp"]
    assert [d[2] for d in found] == [
        "@n.xdut.xbq1.xm1p.nsg13_lv_nmos[vdss]", "@n.xdut.xbq1.xmtp.nsg13_lv_pmos[vdss]",
        "@n.xdut.xbq1.xmsp.nsg13_lv_nmos[vdss]", "@n.xdut.xbuf.xmfp.nsg13_lv_pmos[vdss]"]
    got = [(round(value(d[1]), 9), round(value(d[3]), 9)) for d in found]
    assert got == [
        (0.30, 0.45),   # NMOS M1: drain DP 0.70, source O1P 0.40 (a port wired to the top's O1P), gate 0.85
        (0.44, 0.39),   # PMOS MT: V_SD = VDD 1.14 - DP 0.70, V_SG = 1.14 - IB1 0.75 (IB is a port)
        (0.40, 0.55),   # NMOS MS with its source on VSS: ground, written as the number 0
        (1.00, 0.60),   # PMOS MF: drain on VSS, source on the top's OUTP (1.00), gate O1P 0.40
    ]
    assert all("v(0)" not in e for d in found for e in (d[1], d[3]))


def test_drain_and_source_written_in_either_order_read_alike():
    # an extractor may list a MOS's channel ends in either order (the drawn nf_bq3 lists its
    # cascode MTC source first): the figures must not change, for NMOS and PMOS alike
    swapped = (CELLS.replace("XM1P DP INP OUTP VSS", "XM1P OUTP INP DP VSS")
               .replace("XMTP DP IB VDD VDD", "XMTP VDD IB DP VDD"))
    assert swapped != CELLS
    straight = devices(CELLS, TOP, cells=("nf_bq1",))
    crossed = devices(swapped, TOP, cells=("nf_bq1",))
    for a, b in zip(straight, crossed):
        assert a[0] == b[0]
        assert value(a[1]) == pytest.approx(value(b[1]), abs=1e-12)
        assert value(a[3]) == pytest.approx(value(b[3]), abs=1e-12)
    # and the values are the saturated device's, not the negative V_DS of drain minus source as written
    assert value(crossed[0][1]) == pytest.approx(0.30) and value(crossed[1][1]) == pytest.approx(0.44)
    assert value(crossed[0][3]) == pytest.approx(0.45) and value(crossed[1][3]) == pytest.approx(0.39)


def test_a_dummy_with_drain_on_source_is_no_signal_device():
    drawn = CELLS.replace("XMSP OUTP NB VSS VSS sg13_lv_nmos w=4u l=2u",
                          "XMSP OUTP NB VSS VSS sg13_lv_nmos w=4u l=2u\nX9 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u")
    assert drawn != CELLS
    labels = [d[0] for d in devices(drawn, TOP, cells=("nf_bq1", "nf_buf"))]
    assert "xbq1.x9" not in labels and len(labels) == 4
    assert all("v(0)" not in e for d in devices(drawn, TOP, cells=("nf_bq1",)) for e in d[1:])


def test_a_cell_defined_twice_keeps_its_first_definition_as_ngspice_does():
    # an extracted cell included before its schematic: ngspice simulates the first, so the probes
    # must list the first's devices (here nf_buf's first definition has a device named XMFX)
    first = CELLS.replace("XMFP", "XMFX")
    assert first != CELLS
    labels = [d[0] for d in devices(first + "\n" + CELLS, TOP, cells=("nf_buf",))]
    assert labels == ["xbuf.xmfx"]
    labels = [d[0] for d in devices(CELLS + "\n" + first, TOP, cells=("nf_buf",))]
    assert labels == ["xbuf.xmfp"]


def test_a_diode_is_no_headroom_device_whichever_end_is_listed_first():
    # a diode (gate on drain) cannot leave saturation: PSP's vdss in weak inversion can exceed
    # its V_DS = V_GS, which read as a negative margin on nf_bq1's bias diodes; it is left out
    # with its drain listed first or second, and an ordinary device beside it stays
    for line in ("XD1 NB NB VSS VSS sg13_lv_nmos w=1u l=2u", "XD1 VSS NB NB VSS sg13_lv_nmos w=1u l=2u"):
        drawn = CELLS.replace("XMSP OUTP NB VSS VSS sg13_lv_nmos w=4u l=2u",
                              "XMSP OUTP NB VSS VSS sg13_lv_nmos w=4u l=2u\n" + line)
        assert drawn != CELLS
        labels = [d[0] for d in devices(drawn, TOP, cells=("nf_bq1",))]
        assert labels == ["xbq1.xm1p", "xbq1.xmtp", "xbq1.xmsp"]


def test_missing_or_garbled_netlist_fails():
    with pytest.raises(ProbeError, match="no .subckt nf_bq3"):
        devices(CELLS, TOP, cells=("nf_bq1", "nf_bq3"))
    with pytest.raises(ProbeError, match="newel_follower"):
        devices(CELLS, CELLS, cells=("nf_bq1",))
    with pytest.raises(ProbeError, match="3 nodes"):
        devices(CELLS.replace("XM1P DP INP OUTP VSS", "XM1P DP INP OUTP"), TOP, cells=("nf_bq1",))
    with pytest.raises(ProbeError, match="not placed"):
        devices(CELLS, TOP.replace("nf_buf\n", "nf_other\n"), cells=("nf_buf",))


def test_margins_pick_the_least_and_leave_out_switches():
    # margins 0.30-0.10 = 0.20, 0.25-0.20 = 0.05, and a closed switch (V_DS 5 mV at the op)
    m, k, out = margins([0.30, 0.25, 0.004], [0.35, 0.30, 0.005], [0.10, -0.20, 0.15], [0.4, 0.5, 1.0])
    assert (round(m, 9), k, out) == (0.05, 1, [2])
    # an open switch (V_GS 0 at the op) is left out too, whatever its V_DS
    m1, k1, out1 = margins([0.30, 0.25, 0.6], [0.35, 0.30, 0.6], [0.10, 0.20, 0.9], [0.4, 0.5, 0.0])
    assert (round(m1, 9), k1, out1) == (0.05, 1, [2])
    # unequal margins in both orders: the least is found either way
    m2, k2, _ = margins([0.25, 0.30], [0.30, 0.35], [0.20, 0.10], [0.4, 0.4])
    assert (round(m2, 9), k2) == (0.05, 0)
    m2, k2, _ = margins([0.30, 0.25], [0.35, 0.30], [0.10, 0.20], [0.4, 0.4])
    assert (round(m2, 9), k2) == (0.05, 1)
    # a negative margin (a device out of saturation) is not mistaken for a good one
    m3, k3, _ = margins([0.30, 0.08], [0.4, 0.3], [0.1, 0.12], [0.4, 0.4])
    assert (round(m3, 9), k3) == (-0.04, 1)
    with pytest.raises(ProbeError, match="lengths differ"):
        margins([0.3], [0.3, 0.3], [0.1], [0.4])
    with pytest.raises(ProbeError, match="switch"):
        margins([0.0], [0.001], [0.1], [0.5])


def test_control_lines_split():
    lines, files = control_lines([f"v(n{k})" for k in range(10)], "x", per_file=4)
    assert files == ["x0.txt", "x1.txt", "x2.txt"]
    assert lines[:2] == ["let x_0 = v(n0)", "let x_1 = v(n1)"] and len(lines) == 13
    assert lines[-1] == "wrdata x2.txt x_8 x_9"          # one named vector an expression
