"""Phase and gain margins of return ratios with closed-form answers."""
import numpy as np
import pytest

from nf.loop import LoopError, margins

W0 = 2 * np.pi * 10e6


def follower_loop(f, q):
    """The super source follower's local loop: T = (w0/s)^2 (1 + s/(Q w0))."""
    s = 2j * np.pi * f
    return (W0 / s) ** 2 * (1 + s / (q * W0))


def sweep():
    return np.logspace(5, 10, 1001)


@pytest.mark.parametrize("q, rounded", [(0.684, 66.7), (1.810, 30.8), (6.51, 8.8)])
def test_follower_phase_margin(q, rounded):
    x = np.sqrt((1 / q**2 + np.sqrt(1 / q**4 + 4)) / 2)      # |T(j x w0)| = 1
    want = np.degrees(np.arctan(x / q))
    assert want == pytest.approx(rounded, abs=0.05)
    f = sweep()
    m = margins(f, follower_loop(f, q))
    assert m["pm_deg"] == pytest.approx(want, abs=0.5)
    assert m["f_unity"] == pytest.approx(x * W0 / (2 * np.pi), rel=0.005)
    assert m["gm_bound"] is True and m["f_180_hz"] is None    # phase rises toward -90: no -180
    assert m["gm_db"] == pytest.approx(-20 * np.log10(abs(follower_loop(f[-1:], q)[0])), abs=1e-9)


def test_three_pole_loop_gain_margin():
    p = 2 * np.pi * 1e6
    f = np.logspace(4, 9, 1001)
    t = 4.0 / (1 + 2j * np.pi * f / p) ** 3                  # T(0) = 4, positive
    m = margins(f, t)
    x_u = np.sqrt(4 ** (2 / 3) - 1)
    assert m["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(x_u)), abs=0.5)  # 27.1
    assert m["gm_db"] == pytest.approx(20 * np.log10(2), abs=0.05)   # |T| = 4/8 at -180 deg
    assert m["gm_bound"] is False
    assert m["f_180_hz"] == pytest.approx(np.sqrt(3) * 1e6, rel=0.005)


def test_unstable_loop_reads_negative():
    f = np.logspace(5, 10, 1001)
    s = 2j * np.pi * f
    t = (W0 / s) ** 2 / (1 + s / (3 * W0))                  # two integrators and a lag: no margin
    m = margins(f, t)
    assert -30 < m["pm_deg"] < 0                            # not +330: branch of the first point
    assert m["gm_db"] == pytest.approx(0.0, abs=1e-9)       # already past -180 at unity


def test_no_unity_crossing_raises():
    f = sweep()
    with pytest.raises(LoopError, match="never crosses"):
        margins(f, 0.5 / (1 + 1j * f / 1e6))
    with pytest.raises(LoopError, match="never crosses"):
        margins(f, 1e6 * np.ones_like(f, dtype=complex))
    with pytest.raises(LoopError):
        margins(f[:1], np.ones(1))


# --- the fold booster's loop at MF's gate (a toy cell, tests/cases/booster_toy.spice) ----------

import re                                               # noqa: E402
from pathlib import Path                                # noqa: E402

from nf import loop, ngspice, sweep as sweeps           # noqa: E402

TOY = Path(__file__).parent / "cases" / "booster_toy.spice"


def toy_return_ratio(f, r_f):
    """The toy's T at MF's gate: gmB Z_B gmF Z_F / (1 + gmF Z_F), R_F per side of the mode."""
    s = 2j * np.pi * f
    z_b = 100e3 / (1 + s * 100e3 * 0.52e-12)        # C_B and MF's gate
    z_f = r_f / (1 + s * r_f * 1e-12)
    return 1e-3 * z_b * 1e-3 * z_f / (1 + 1e-3 * z_f)


def test_booster_probe_placed_only_where_the_nets_are():
    text = TOY.read_text()
    assert loop.booster_cells(text) == ["nf_bq3"]
    out, cells = loop.place_booster_probes(text)
    assert cells == ["nf_bq3"]
    assert "XMFP DP GFPX FP VSS sg13_lv_nmos" in out and "XMFN DN GFNX FN VSS sg13_lv_nmos" in out
    body = out[out.index(".subckt nf_bq3"):out.index(".ends nf_bq3")]
    assert "xtianbP GFPX GFP nf_tian" in body and "xtianbN GFNX GFN nf_tian" in body
    assert "gbp GFP VSS FP VSS 1m" in out                       # the booster's own output kept
    # no booster nets: nothing placed (a cell without a booster has no booster loop)
    plain = text.replace("GFP", "VPF").replace("GFN", "VPF")
    assert loop.booster_cells(plain) == [] and loop.place_booster_probes(plain) == (plain, [])
    # an extracted cell writes its inner nets in lower case: found all the same
    lower = text.replace(" GFP", " gfp").replace(" FP", " fp")
    assert loop.booster_cells(lower) == ["nf_bq3"]
    assert "XMFP DP GFPX fp VSS" in loop.place_booster_probes(lower)[0]


def test_booster_nets_without_mf_fail():
    text = TOY.read_text().replace("XMFN DN GFN FN VSS", "XMFN DN VPF FN VSS")
    text = text.replace("rbn GFN VSS 100k", "rbn GFN VSS 100k\nrq GFN FN 1")     # GFN still a net
    with pytest.raises(LoopError, match="no MOS with gate GFN"):
        loop.place_booster_probes(text)
    with pytest.raises(LoopError):
        loop.probed_netlist(text)


def test_booster_runs_follow_the_probe_names():
    lines = loop.booster_runs("xdut.xbq3", "t_boost3")
    assert lines.count("ac dec 20 10k 10g") == 4
    for mode, phase in (("dm", 180), ("cm", 0)):
        for kind, src in (("v", "vz"), ("i", "iz")):
            assert f"alter @{kind}.xdut.xbq3.xtianbn.{src}[acphase] = {phase}" in lines
            assert (f"wrdata t_boost3_{mode}_{kind}.txt v(xdut.xbq3.gfpx) v(xdut.xbq3.gfp) "
                    f"i(v.xdut.xbq3.xtianbp.vz)") in lines
    assert all(len(line) <= ngspice.MAX_LINE for line in lines)


def test_booster_loop_of_the_toy_in_ngspice(tmp_path):
    """Known answer: the toy's margins from ngspice through the probe against its closed form, DM
    (R_F 5 k) and CM (10 k), which differ; the records read back in both orders of the modes."""
    probe = re.search(r"(?ms)^\.subckt nf_tian x y$.*?^\.ends nf_tian$",
                      (ngspice.DECKS / "loop.sp").read_text()).group(0)
    probed = tmp_path / "toy_probed.spice"
    probed.write_text(loop.place_booster_probes(TOY.read_text())[0])
    deck = "\n".join(["* toy booster loop", f'.include "{probed}"', probe, "vdd vdd 0 1.2",
                      "xdut vdd 0 toy_top", ".control", "set wr_singlescale", "set wr_vecnames", "op"]
                     + loop.booster_runs("xdut.xbq3", "toy") + [".endc", ".end", ""])
    ngspice.run(deck, str(tmp_path), "toy")
    got = {}
    for mode, r_f in (("dm", 5e3), ("cm", 10e3)):
        dv = sweeps.read_table(str(tmp_path / f"toy_{mode}_v.txt"))[1]
        di = sweeps.read_table(str(tmp_path / f"toy_{mode}_i.txt"))[1]
        m = loop.margins_of_records(dv, di)
        want = margins(dv[:, 0], toy_return_ratio(dv[:, 0], r_f))
        assert m["pm_deg"] == pytest.approx(want["pm_deg"], abs=0.2)
        assert m["f_unity"] == pytest.approx(want["f_unity"], rel=0.005)
        got[mode] = m
    assert got["dm"]["pm_deg"] - got["cm"]["pm_deg"] > 2        # the modes told apart (47.1, 43.8)
    with pytest.raises(LoopError):                                 # a garbled record fails
        loop.margins_of_records(dv[:, :5], di)
    with pytest.raises(LoopError):
        loop.margins_of_records(dv, di[::2])


# --- M2 drawn as fingers: the extractor lists O as some fingers' drain and others' source -------

import importlib.util                                   # noqa: E402
import shutil                                           # noqa: E402
import subprocess                                       # noqa: E402

FINGERS = Path(__file__).parent / "cases" / "m2_fingers_swapped.spice"
ROOT = Path(__file__).resolve().parents[1]


def unbroken_m2_fingers(probed_netlist):
    """The fingers of nf_bq3's M2 in the fingers case that the probe left closing the loop: every
    MOS whose gate is still dp/dn and whose drain or source is the side's output; and the count of
    fingers broken (gate on DPX/DNX)."""
    out = probed_netlist(FINGERS.read_text())
    body = out[out.index(".subckt nf_bq3"):out.index(".ends nf_bq3")]
    left, broken = [], 0
    for line in body.split("\n"):
        parts = line.split()
        if len(parts) < 6 or not parts[0].startswith("X"):
            continue
        gate = parts[2].upper()
        ends = {parts[1].upper(), parts[3].upper()}
        if gate in ("DPX", "DNX"):
            broken += 1
        elif (gate == "DP" and "OUTP" in ends) or (gate == "DN" and "OUTN" in ends):
            left.append(parts[0])
    return left, broken


def test_probe_breaks_every_m2_finger_whichever_end_is_o():
    left, broken = unbroken_m2_fingers(loop.probed_netlist)
    assert left == [] and broken == 8
    out = loop.probed_netlist(FINGERS.read_text())
    assert "X340 s2n DNX OUTN VSS" in out and "X61 OUTP DPX s2p VSS" in out
    assert "X267 dp gfp fp VDD" in out and "X698 dp vnc sxp VSS" in out    # not M2: kept


def test_probe_with_the_drain_only_rule_fails_the_fingers_case(tmp_path):
    """The planted bug tests/faults/probe_drain_only.patch (M2 matched by its drain alone) leaves
    the fingers with O as their source unbroken: the case above must catch it."""
    if shutil.which("patch") is None:
        pytest.fail("the patch command is missing: the planted case cannot run")
    (tmp_path / "nf").mkdir()
    shutil.copy(ROOT / "nf" / "loop.py", tmp_path / "nf" / "loop.py")
    patch = ROOT / "tests" / "faults" / "probe_drain_only.patch"
    run = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    spec = importlib.util.spec_from_file_location("loop_planted", tmp_path / "nf" / "loop.py")
    planted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(planted)
    left, broken = unbroken_m2_fingers(planted.probed_netlist)
    assert sorted(left) == ["X340", "X484", "X70", "X72"] and broken == 4
