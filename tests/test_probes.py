"""Headroom probes of the signal devices, found in the simulated netlist (nf.probes)."""
import os

import pytest

from nf.probes import ProbeError, control_lines, devices, margins

CASES = os.path.join(os.path.dirname(__file__), "cases")
CELLS = open(os.path.join(CASES, "probes_cells.spice")).read()
TOP = open(os.path.join(CASES, "probes_top.spice")).read()


def test_known_devices_nodes_and_signs():
    found = devices(CELLS, TOP, cells=("nf_bq1", "nf_buf"))
    assert found == [
        # NMOS: drain minus source; the source is a port wired to the top's O1P
        ("xbq1.xm1p", "v(xdut.xbq1.dp)-v(xdut.o1p)", "@n.xdut.xbq1.xm1p.nsg13_lv_nmos[vdss]",
         "v(inp)-v(xdut.o1p)"),
        # PMOS: source minus drain (V_SD); VDD is the fixture's vdd
        ("xbq1.xmtp", "v(vdd)-v(xdut.xbq1.dp)", "@n.xdut.xbq1.xmtp.nsg13_lv_pmos[vdss]",
         "v(vdd)-v(xdut.ib1)"),       # IB is a port, wired to the top's IB1
        # source on VSS: ground
        ("xbq1.xmsp", "v(xdut.o1p)", "@n.xdut.xbq1.xmsp.nsg13_lv_nmos[vdss]", "v(xdut.xbq1.nb)"),
        # PMOS with its drain on VSS and its source on the top's OUTP port
        ("xbuf.xmfp", "v(outp)", "@n.xdut.xbuf.xmfp.nsg13_lv_pmos[vdss]", "v(outp)-v(xdut.o1p)"),
    ]                                       # the nf_bank instance is not a device of the cell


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
