"""The benches' own measurement helpers: log values, bias check, block shares, loop probes (the
netlist's part and the deck's), Tian's return ratio, the chain decks, and the operating-point row
reader."""
import numpy as np
import pytest

from nf import benches, loop, ngspice, sweep

NETLIST = """* two cells
.subckt nf_bq1 VDD VSS INP INN OUTP OUTN
XM2P OUTP DP S2P VSS sg13_lv_nmos w=1u l=1u
XM2N OUTN DN S2N VSS sg13_lv_nmos w=1u l=1u
XMSP DP NB VSS VSS sg13_lv_nmos w=1u l=1u
XMCP OUTP DP OUTP VSS sg13_lv_nmos w=1u l=1u
.ends nf_bq1
.subckt nf_bq2 VDD VSS INP INN OUTP OUTN
XM2P OUTP DP S2P VDD sg13_lv_pmos w=1u l=1u
XM2N OUTN DN S2N VDD sg13_lv_pmos w=1u l=1u
.ends nf_bq2
.subckt nf_bq3 VDD VSS INP INN OUTP OUTN
XM2P OUTP DP S2P VSS sg13_lv_nmos w=1u l=1u
XM2N OUTN DN S2N VSS sg13_lv_nmos w=1u l=1u
.ends nf_bq3
"""


def test_values_reads_the_last_of_each_name():
    log = "v(xdut.xbias.nr) = 6.85e-02\nnoise_x = 1\nnoise_x = 2\nsomething else\n"
    assert benches.values(log) == {"v(xdut.xbias.nr)": pytest.approx(0.0685), "noise_x": 2.0}


def test_bias_check_known_answer_and_dead_bias():
    r = benches.r_nominal()
    assert 5000 < r < 9000                                 # the line in nf_bias is read
    assert benches.check_bias({"v(xdut.xbias.nr)": 10e-6 * r}) == pytest.approx(10e-6)
    with pytest.raises(benches.BenchError):
        benches.check_bias({"v(xdut.xbias.nr)": 4.9e-6 * r})   # below half of 10 uA
    with pytest.raises(benches.BenchError):
        benches.check_bias({"v(xdut.xbias.nr)": -10e-6 * r})   # a reversed drop is no current
    with pytest.raises(benches.BenchError):
        benches.check_bias({})                                   # not read: never a pass


def test_block_shares_known_answer_in_both_orders():
    a = {"onoise_total_n.xdut.xbq1.xm1p.nsg13_lv_nmos": 3.0,
         "onoise_total_n.xdut.xbq2.xm1p.nsg13_lv_pmos": 4.0,
         "onoise_total_n.xdut.xbq2.xm1p.nsg13_lv_pmos_idid": 100.0,   # a part, not counted twice
         "onoise_total_rp": 1.0}                                        # the source, not a block
    s = benches.block_shares(a)
    assert s == {"bq1": pytest.approx(36.0), "bq2": pytest.approx(64.0)}
    b = {"onoise_total_n.xdut.xbq1.xm1p.nsg13_lv_nmos": 4.0,
         "onoise_total_n.xdut.xbq2.xm1p.nsg13_lv_pmos": 3.0}
    assert benches.block_shares(b) == {"bq1": pytest.approx(64.0), "bq2": pytest.approx(36.0)}
    with pytest.raises(benches.BenchError):
        benches.block_shares({"onoise_total": 1.0})


def test_probed_netlist_breaks_each_m2_gate_once():
    out = loop.probed_netlist(NETLIST)
    assert out.count("XM2P OUTP DPX S2P VSS") == 2           # nf_bq1 and nf_bq3 (NMOS M2)
    assert "XM2N OUTN DNX S2N VSS" in out
    assert "XM2P OUTP DPX S2P VDD" in out and "XM2N OUTN DNX S2N VDD" in out   # nf_bq2 (PMOS)
    assert "XMSP DP NB VSS VSS" in out                       # the sink on D keeps its net
    assert "XMCP OUTP DPX OUTP VSS" in out                   # drain O, gate D: part of M2 too
    # the deck's probe, x on the gate and y on the driving net, one a side in each cell
    assert out.count("xtianP DPX DP nf_tian") == 3 and out.count("xtianN DNX DN nf_tian") == 3
    for cell in ("nf_bq1", "nf_bq2", "nf_bq3"):
        body = out[out.index(f".subckt {cell}"):out.index(f".ends {cell}")]
        assert "xtianP DPX DP nf_tian" in body and "xtianN DNX DN nf_tian" in body
    assert "vzP" not in out and "izP" not in out              # the sources are the deck's, not here
    with pytest.raises(loop.LoopError):
        loop.probed_netlist(NETLIST.replace("XM2N OUTN DN S2N VDD", "XM2N OUTN DQ S2N VDD"))
    with pytest.raises(loop.LoopError):
        loop.probed_netlist(NETLIST.replace("nf_bq3", "nf_bqx"))


def test_probed_netlist_breaks_a_drawn_m2_of_several_devices():
    drawn = NETLIST.replace("XM2P OUTP DP S2P VSS sg13_lv_nmos w=1u l=1u\nXM2N OUTN DN S2N VSS sg13_lv_nmos w=1u l=1u\n.ends nf_bq3",
                            "X7 OUTP dp S2P VSS sg13_lv_nmos w=1u l=1u\nX9 OUTP dp S2P VSS sg13_lv_nmos w=1u l=1u\n"
                            "X8 OUTN dn S2N VSS sg13_lv_nmos w=1u l=1u\nX4 OUTN dp VSS VSS sg13_lv_nmos w=1u l=1u\n.ends nf_bq3")
    assert drawn != NETLIST
    out = loop.probed_netlist(drawn)
    # Magic writes inner nets in lower case: matched whatever the case
    assert "X7 OUTP DPX S2P VSS" in out and "X9 OUTP DPX S2P VSS" in out and "X8 OUTN DNX S2N VSS" in out
    assert "X4 OUTN dp VSS VSS" in out               # gate on DP but drain on the other side: kept


def test_loop_deck_defines_the_probe_that_the_netlist_places():
    text = (ngspice.DECKS / "loop.sp").read_text()
    assert f".subckt {loop.PROBE} x y" in text
    assert "vz x y dc 0 ac 0" in text and "iz 0 x dc 0 ac 0" in text     # x: + side, injected into
    for k in (1, 2, 3):
        for mode, phase in (("dm", 180), ("cm", 0)):
            for kind, src in (("v", "vz"), ("i", "iz")):
                # both sides injected, the N side's phase the mode's; the P side's record written
                assert f"alter @{kind}.xdut.xbq{k}.xtianp.{src}[acmag] = 1" in text
                assert f"alter @{kind}.xdut.xbq{k}.xtiann.{src}[acphase] = {phase}" in text
                assert (f"_bq{k}_{mode}_{kind}.txt v(xdut.xbq{k}.dpx) v(xdut.xbq{k}.dp) "
                        f"i(v.xdut.xbq{k}.xtianp.vz)\n") in text
    assert text.count("ac dec 20 10k 10g") == 12


def test_chain_decks_follow_the_chain_nodes():
    tone = (ngspice.DECKS / "tone.sp").read_text()
    assert "_chain.txt " + " ".join(benches.CHAIN_NODES) + "\n" in tone
    stages = (ngspice.DECKS / "stages.sp").read_text()
    for k, name in enumerate(benches.STAGE_TRANSFERS):
        assert f"let {name} = ({benches.CHAIN_NODES[k + 1]}) / ({benches.CHAIN_NODES[k]})" in stages
    assert "_t.txt " + " ".join(benches.STAGE_TRANSFERS) + "\n" in stages


def test_return_ratio_known_answer():
    # a driver of gain A and output impedance Zo into a load of admittance Y: T = A / (1 + Zo Y)
    a = np.array([10 + 2j, 3.0, -0.5 + 1j])
    zo = np.array([100.0, 50.0, 10.0])
    y = np.array([1e-3 + 1e-4j, 2e-2, 1e-3])
    vx = 1 / (1 + a + zo * y)                                # voltage injection
    vy = vx - 1
    v = 1 / (y + (1 + a) / zo)                               # current injection, 1 A into x
    iz = (1 + a) * v / zo
    t = loop.return_ratio(vx, vy, iz)
    assert np.allclose(t, a / (1 + zo * y), rtol=1e-12)
    # a factor of 2 in the driver's gain shows
    assert not np.allclose(loop.return_ratio(1 / (1 + 2 * a + zo * y), 1 / (1 + 2 * a + zo * y) - 1, iz),
                           a / (1 + zo * y), rtol=0.1)
    with pytest.raises(loop.LoopError):
        loop.return_ratio(vx[:2], vy, iz)
    with pytest.raises(loop.LoopError):
        loop.return_ratio(vx, vy * np.nan, iz)


def test_post_reads_an_operating_point_row(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text(" vdd  @a[vdss]  @b[vdss]\n 0.0  0.25  -0.1\n")
    names, vals = sweep.read_row(str(p))
    assert names == ["@a[vdss]", "@b[vdss]"] and np.allclose(vals, [0.25, -0.1])
    p.write_text(" vdd  @a[vdss]  @b[vdss]\n 0.0  0.2x5  -0.1\n")           # garbled number
    with pytest.raises(sweep.SweepError):
        sweep.read_row(str(p))
    p.write_text(" vdd  @a[vdss]  @b[vdss]\n 0.0  0.25\n")                  # a value missing
    with pytest.raises(sweep.SweepError):
        sweep.read_row(str(p))
    with pytest.raises(sweep.SweepError):
        sweep.read_row(str(tmp_path / "absent.txt"))


def test_benches_refuse_to_run_outside_signoff(monkeypatch):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(k, raising=False)
    assert benches.main(["trim"]) == 1
    assert benches.main(["nosuch"]) == 2


def test_mode_ratio_error_known_answers_and_order():
    assert benches.mode_ratio_err_pct(10e6, 20.2e6) == pytest.approx(1.0)
    assert benches.mode_ratio_err_pct(10e6, 19.8e6) == pytest.approx(-1.0)
    assert benches.mode_ratio_err_pct(20e6, 10e6) == pytest.approx(-75.0)      # modes swapped
    with pytest.raises(benches.BenchError):
        benches.mode_ratio_err_pct(float("nan"), 20e6)
    with pytest.raises(benches.BenchError):
        benches.mode_ratio_err_pct(10e6, 0.0)


def fake_response(fc, ripple, depart):
    return {"fc": fc, "ripple": ripple, "depart": depart, "fits": [], "atten": 50.0, "iref": 1e-5}


def test_trim_point_figures_from_given_responses_in_both_orders():
    a = {0: fake_response(10e6, 0.62, [0.1, -1.06, 0.2]), 1: fake_response(20.4e6, 0.81, [-0.3, -0.85, 0.05])}
    out = benches.trim_point("unused", "unused", "unused", {0: 6, 1: 7}, a)
    assert out["ripple_trim10_db"] == 0.62 and out["ripple_trim20_db"] == 0.81
    assert out["ripple_trim_db"] == 0.81
    assert out["fc_ratio_trim"] == pytest.approx(2.04)
    assert out["fc_ratio_err_pct"] == pytest.approx(2.0)
    assert (out["depart_bq1_db"], out["depart_bq2_db"], out["depart_bq3_db"]) == (-0.3, -1.06, 0.2)
    b = {0: a[1], 1: a[0]}                        # the other order: each worst still found
    out = benches.trim_point("unused", "unused", "unused", {0: 6, 1: 7}, b)
    assert out["ripple_trim_db"] == 0.81
    assert (out["depart_bq1_db"], out["depart_bq2_db"], out["depart_bq3_db"]) == (-0.3, -1.06, 0.2)
    assert out["fc_ratio_err_pct"] == pytest.approx(100 * (10e6 / 20.4e6 / 2 - 1))


def test_code_figures_known_answers_and_both_orders():
    # 10 MHz mode: code 6 searched; 20 MHz mode walked from 6 to 5 (ratio 1.94 at code 6, as at ff)
    tried10 = {8: 9.6e6, 4: 10.4e6, 6: 10.0e6, 7: 9.8e6, 5: 10.2e6}
    tried20 = {6: 19.4e6, 5: 19.8e6, 4: 20.2e6}
    out = benches.code_figures({0: (6, 10.0e6, tried10), 1: (5, 19.8e6, tried20)})
    assert (out["trim_code"], out["trim_code_10m"], out["trim_code_20m"]) == (6, 6, 5)
    assert out["fc_search_mhz"] == pytest.approx(10.0) and out["fc_search_20m_mhz"] == pytest.approx(19.8)
    assert out["fc_ratio_held_trim"] == pytest.approx(1.94)
    assert out["fc_ratio_held_err_pct"] == pytest.approx(-3.0)
    assert out["trim_code_margin_lsb"] == 5
    # the codes at the range's ends: the margin is the nearer end's, whichever mode has it
    out = benches.code_figures({0: (14, 10.0e6, {14: 10.0e6}), 1: (15, 19.9e6, {14: 20.6e6, 15: 19.9e6})})
    assert out["trim_code_margin_lsb"] == 0 and out["fc_ratio_held_err_pct"] == pytest.approx(3.0)
    out = benches.code_figures({0: (1, 10.0e6, {1: 10.0e6}), 1: (2, 20.1e6, {1: 20.5e6, 2: 20.1e6})})
    assert out["trim_code_margin_lsb"] == 1


def test_code_figures_fail_without_the_held_code():
    with pytest.raises(benches.BenchError):
        benches.code_figures({0: (6, 10e6, {6: 10e6}), 1: (5, 19.8e6, {5: 19.8e6})})
    with pytest.raises(benches.BenchError):
        benches.code_figures({0: (6, 10e6, {6: 10e6}), 1: (6, 19.8e6, {6: float("nan")})})


def test_rest_figures_known_answer_and_the_worse_mode_in_both_orders():
    a = benches.rest_figures({0: (2e-6, 1e-6), 1: (0.0486, 0.0239)})
    assert a["rest_dm10_mvpp"] == pytest.approx(0.002) and a["rest_cm20_mvpp"] == pytest.approx(23.9)
    assert a["rest_dm_mvpp"] == pytest.approx(48.6) and a["rest_cm_mvpp"] == pytest.approx(23.9)
    b = benches.rest_figures({0: (0.0486, 0.0239), 1: (2e-6, 1e-6)})
    assert b["rest_dm_mvpp"] == pytest.approx(48.6) and b["rest_cm_mvpp"] == pytest.approx(23.9)
    assert b["rest_dm20_mvpp"] == pytest.approx(0.002)
    with pytest.raises(benches.BenchError):
        benches.rest_figures({1: (1e-6, 1e-6)})                      # a mode missing
    with pytest.raises(benches.BenchError):
        benches.rest_figures({0: (float("nan"), 0.0), 1: (0.0, 0.0)})   # garbled


def test_burst_deck_takes_its_fields():
    text = ngspice.deck("burst", header="* h", netlist="n.spice", code=1, mode=1, amp=0.1, freq="19e6",
                        t_burst="2e-06", step="1e-09", stop="1.2e-05", tag="recover1")
    assert "bsig sig 0 v=0.1*sin(6.28318530718*19e6*time)*(time<2e-06)" in text
    assert "tran 1e-09 1.2e-05 0 1e-09" in text and "wrdata recover1_out.txt v(outp) v(outn)" in text
    assert ".param code=1 code_after={code} t_code=1 bw20=1" in text
