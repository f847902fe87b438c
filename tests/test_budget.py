"""The error budget by cell (nf.budget): cut-off shares and HD3 by stage, on known answers."""
import numpy as np
import pytest

from nf import budget
from nf.budget import BudgetError, CELL_Q, CELL_R

FC = 10e6


def design_fits(scale=1.0, f0=(1.0, 1.0, 1.0), q=(1.0, 1.0, 1.0)):
    """Fits of the design chain at fc = FC * scale, each cell's f0 and Q times the given factors."""
    return [(FC * scale * r * a, qd * b) for r, qd, a, b in zip(CELL_R, CELL_Q, f0, q)]


def test_chain_fc_known_answers():
    # a single critically damped pair (Q = 0.5, two real poles at f0): fc = f0 sqrt(sqrt(2) - 1)
    assert budget.chain_fc([1.0], [0.5]) == pytest.approx(np.sqrt(np.sqrt(2) - 1), rel=1e-9)
    # Q = 1/sqrt(2) (Butterworth pair): fc = f0
    assert budget.chain_fc([3.0], [1 / np.sqrt(2)]) == pytest.approx(3.0, rel=1e-9)
    # the design chain: fc within 1 % of 1 (rounded design values) and 0.5 dB ripple
    assert budget.ideal_fc() == pytest.approx(1.0, abs=0.01)
    assert budget.chain_ripple_db(CELL_R, CELL_Q) == pytest.approx(0.51, abs=0.01)


def test_ideal_fits_give_zero_shares():
    b = budget.cutoff_budget(design_fits(), FC, FC * budget.ideal_fc())
    # the rounded design values put the ideal chain's fc 0.6 % above the cells' reference
    assert b["scale_pct"] == pytest.approx(100 * (budget.ideal_fc() - 1), abs=1e-9)
    assert b["scale_hz"] == pytest.approx(FC, rel=1e-12)
    for key in ("f0_err_pct", "q_err_pct", "share_pct", "share_f0_pct", "share_q_pct"):
        assert b[key] == pytest.approx([0, 0, 0], abs=1e-8)
    assert b["ripple_db"] == pytest.approx([b["ideal_ripple_db"]] * 3, abs=1e-9)
    assert b["joint_ripple_db"] == pytest.approx(b["ideal_ripple_db"], abs=1e-9)
    assert b["fits_residual_pct"] == pytest.approx(0.0, abs=1e-8)


def test_common_scale_is_the_scale_share_alone():
    # every cell 5 % high: the chain's scale moves 5 %, no cell has a share
    b = budget.cutoff_budget(design_fits(scale=1.05), FC)
    assert b["scale_pct"] == pytest.approx(100 * (1.05 * budget.ideal_fc() - 1), rel=1e-9)
    assert b["f0_err_pct"] == pytest.approx([0, 0, 0], abs=1e-9)
    assert b["share_pct"] == pytest.approx([0, 0, 0], abs=1e-8)
    assert b["predicted_hz"] == pytest.approx(1.05 * FC * budget.ideal_fc(), rel=1e-9)


def test_f0_error_relative_to_the_chain_scale():
    # nf_bq3 alone 3 % high: the scale is 1.03^(1/3), nf_bq3 sits 1.03^(2/3) - 1 above it
    b = budget.cutoff_budget(design_fits(f0=(1, 1, 1.03)), FC)
    s = 1.03 ** (1 / 3)
    assert b["scale_hz"] == pytest.approx(FC * s, rel=1e-9)
    assert b["f0_err_pct"][2] == pytest.approx(100 * (1.03 / s - 1), rel=1e-6)
    assert b["f0_err_pct"][0] == pytest.approx(100 * (1 / s - 1), rel=1e-6)
    assert b["f0_err_pct"][0] < 0 < b["f0_err_pct"][2]


def test_share_sign_and_size_of_the_q3_error():
    # nf_bq3's Q 10 % high raises its peak beyond fc: fc rises; 10 % low lowers it. Not a factor 2:
    # the share is fc of the chain with Q3 moved, computed independently here
    for factor in (1.10, 0.90):
        b = budget.cutoff_budget(design_fits(q=(1, 1, factor)), FC)
        want = 100 * (budget.chain_fc(CELL_R, [CELL_Q[0], CELL_Q[1], CELL_Q[2] * factor])
                      / budget.ideal_fc() - 1)
        assert b["share_pct"][2] == pytest.approx(want, rel=1e-6)
        assert b["share_q_pct"][2] == pytest.approx(want, rel=1e-6)
        assert b["share_f0_pct"][2] == pytest.approx(0.0, abs=1e-8)
        assert b["q_err_pct"][2] == pytest.approx(100 * (factor - 1), rel=1e-9)
        assert (b["share_pct"][2] > 0) == (factor > 1)
        assert b["ripple_db"][2] > b["ideal_ripple_db"] if factor > 1 else True
    up = budget.cutoff_budget(design_fits(q=(1, 1, 1.10)), FC)["share_pct"][2]
    assert 0.3 < up < 3.0                         # about 1 %: a factor of 2 either way fails


def test_measured_and_residual():
    b = budget.cutoff_budget(design_fits(), FC, 0.95 * FC * budget.ideal_fc())
    assert b["measured_pct"] == pytest.approx(100 * (0.95 * budget.ideal_fc() - 1), rel=1e-9)
    assert b["fits_residual_pct"] == pytest.approx(-5.0, rel=1e-6)


def test_interaction_is_joint_less_sum():
    b = budget.cutoff_budget(design_fits(f0=(0.98, 1.02, 1.0), q=(1.03, 0.97, 1.05)), FC)
    assert b["interaction_pct"] == pytest.approx(b["cells_pct"] - sum(b["share_pct"]), abs=1e-12)
    assert abs(b["interaction_pct"]) < 0.2 * max(abs(x) for x in b["share_pct"])


@pytest.mark.parametrize("bad", [
    [(3.81e6, 0.684), (7.38e6, 1.81)],                               # a cell missing
    [(3.81e6, 0.684), (7.38e6, 1.81), (float("nan"), 6.51)],
    [(3.81e6, 0.684), (7.38e6, -1.81), (9.72e6, 6.51)],
    [(3.81e6, 0.684), ("garbled", 1.81), (9.72e6, 6.51)],
    None,
])
def test_bad_fits_fail(bad):
    with pytest.raises(BudgetError):
        budget.cutoff_budget(bad, FC)


def test_bad_nominal_or_measured_fails():
    with pytest.raises(BudgetError):
        budget.cutoff_budget(design_fits(), 0.0)
    with pytest.raises(BudgetError):
        budget.cutoff_budget(design_fits(), FC, float("nan"))


def test_worst_by_cell_both_orders():
    small = budget.cutoff_budget(design_fits(q=(1.01, 0.99, 1.02)), FC)
    large = budget.cutoff_budget(design_fits(q=(0.95, 1.06, 0.90)), FC)
    for order, i_large in (([small, large], 1), ([large, small], 0)):
        worst = budget.worst_by_cell(order)
        for k in range(3):
            assert worst[k][0] == i_large
            assert worst[k][1] == large["share_pct"][k]
    with pytest.raises(BudgetError):
        budget.worst_by_cell([])
    with pytest.raises(BudgetError):
        budget.worst_by_cell([{"share_pct": [1.0]}])


def test_worst_index_both_orders():
    assert budget.worst_index([1.0, -3.0, 2.0]) == 1
    assert budget.worst_index([2.0, -3.0, 1.0][::-1]) == 1
    assert budget.worst_index([-3.0, 1.0]) == 0 and budget.worst_index([1.0, -3.0]) == 1
    with pytest.raises(BudgetError):
        budget.worst_index([])
    with pytest.raises(BudgetError):
        budget.worst_index([1.0, float("nan")])


# --- HD3 by stage ---------------------------------------------------------------------------

def chain_phasors(own3, h1, h3, vin=0.1, vin3=0.0):
    """Node phasors of a chain whose stage k adds own3[k] (relative to its output fundamental)."""
    v1, v3 = [complex(vin)], [complex(vin3)]
    for a, g1, g3 in zip(own3, h1, h3):
        v1.append(g1 * v1[-1])
        v3.append(g3 * v3[-1] + a * abs(v1[-1]))
    return v1, v3


H1 = [0.98 * np.exp(-0.3j), 1.02 * np.exp(-0.7j), 0.99 * np.exp(-1.1j), 0.95 * np.exp(-0.05j)]
H3 = [0.90 * np.exp(-0.9j), 1.10 * np.exp(-2.0j), 1.30 * np.exp(-2.9j), 0.94 * np.exp(-0.15j)]


def test_hd3_own_known_answer():
    own = [10 ** (-60 / 20) * np.exp(0.4j), 10 ** (-50 / 20) * np.exp(-2.0j),
           10 ** (-46 / 20) * np.exp(1.0j), 10 ** (-70 / 20)]
    v1, v3 = chain_phasors(own, H1, H3)
    r = budget.hd3_by_cell(v1, v3, H1, H3)
    assert r["own_dbc"] == pytest.approx([-60, -50, -46, -70], abs=1e-9)
    assert r["gain_err_db"] == pytest.approx([0, 0, 0, 0], abs=1e-9)
    # at the output: carried by the later stages at 3 f, over the output fundamental
    for k, want in enumerate([-60, -50, -46, -70]):
        carry = np.prod(np.abs(H3[k + 1:])) / np.prod(np.abs(H1[k + 1:]))
        assert r["at_out_dbc"][k] == pytest.approx(want + 20 * np.log10(carry), abs=1e-9)
    assert r["input_at_out_dbc"] is None


def test_hd3_sign_of_the_carried_harmonic_matters():
    # stage 2 adds nothing of its own: its output harmonic is exactly what it passes on. A sign
    # slip (adding instead of subtracting the carried part) would read it 6 dB above stage 1.
    own = [1e-3, 1e-9, 1e-3, 1e-4]             # stage 2: a trace, so the log is defined
    v1, v3 = chain_phasors(own, H1, H3)
    r = budget.hd3_by_cell(v1, v3, H1, H3)
    assert r["own_dbc"][1] == pytest.approx(-180.0, abs=1e-6)
    assert r["own_dbc"][0] == pytest.approx(-60.0, abs=1e-9)


def test_hd3_large_signal_gain_error():
    v1, v3 = chain_phasors([1e-3] * 4, H1, H3)
    v1[2] *= 0.5                                # stage 2's fundamental compressed 6 dB
    r = budget.hd3_by_cell(v1, v3, H1, H3)
    assert r["gain_err_db"][1] == pytest.approx(20 * np.log10(0.5), abs=1e-9)
    assert r["gain_err_db"][2] == pytest.approx(-20 * np.log10(0.5), abs=1e-9)


def test_hd3_input_harmonic_is_carried():
    v1, v3 = chain_phasors([1e-3] * 4, H1, H3, vin3=1e-6)
    r = budget.hd3_by_cell(v1, v3, H1, H3)
    assert r["own_dbc"] == pytest.approx([-60] * 4, abs=1e-6)
    want = 20 * np.log10(1e-6 * np.prod(np.abs(H3)) / (0.1 * np.prod(np.abs(H1))))
    assert r["input_at_out_dbc"] == pytest.approx(want, abs=1e-9)


@pytest.mark.parametrize("case", ["short", "nan", "zero_fund", "zero_own", "garbled"])
def test_hd3_bad_input_fails(case):
    v1, v3 = chain_phasors([1e-3] * 4, H1, H3)
    h1, h3 = list(H1), list(H3)
    if case == "short":
        v3 = v3[:-1]
    elif case == "nan":
        v1[2] = complex("nan")
    elif case == "zero_fund":
        v1[1] = 0
    elif case == "zero_own":
        v3[2] = h3[1] * v3[1]
    elif case == "garbled":
        h1 = ["a", "b", "c", "d"]
    with pytest.raises(BudgetError):
        budget.hd3_by_cell(v1, v3, h1, h3)


# --- the datasheet generator's readers and worst pick (docs/make_datasheet.py; no plotting) ----

def _datasheet():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "docs" / "make_datasheet.py"
    spec = importlib.util.spec_from_file_location("make_datasheet", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_datasheet_worst_both_orders():
    ds = _datasheet()
    two_sided = {"min": 9.2, "max": 10.8}
    pts = [("a", 9.9), ("b", 10.7), ("c", 9.5)]          # b is 0.1 from its limit, c 0.3
    assert ds.worst_of(two_sided, pts) == ("b", 10.7)
    assert ds.worst_of(two_sided, pts[::-1]) == ("b", 10.7)
    assert ds.worst_of({"max": 1.5}, [("a", 2.0), ("b", 3.0)]) == ("b", 3.0)
    assert ds.worst_of({"max": 1.5}, [("b", 3.0), ("a", 2.0)]) == ("b", 3.0)
    assert ds.worst_of({"min": 45}, [("a", 52.0), ("b", 47.0)]) == ("b", 47.0)
    assert ds.worst_of({"min": 45}, [("b", 47.0), ("a", 52.0)]) == ("b", 47.0)


def test_datasheet_report_words():
    ds = _datasheet()
    text = "9.6768 MHz (at least 9.2, at most 10.8) at ff_hot temp=85 vdd=1.14; 12 values from 9.6768 to 10.096"
    assert ds.item_where(text) == "ff_hot, 85 C, 1.14 V"
    assert ds.item_where("1.89 mW (at most 2.4) at tt") == "tt"
    assert ds.item_where("no point named") is None
    items = {"a": ("pass", "", None), "b": ("fail", "", "a reason"), "c": ("error", "", None)}
    notes = ["stretch row s, missed on the schematic: 134 uVrms (at most 100) at ff_hot temp=85"]
    assert ds.row_status(items, notes, "a", False) == "met"
    assert ds.row_status(items, notes, "b", False) == "missed (pending)"
    assert ds.row_status(items, notes, "c", False) == "not measured (error)"
    assert ds.row_status(items, notes, "s", True) == "stretch, missed"
    assert ds.row_status(items, notes, "x", False) is None


def test_datasheet_missing_or_garbled_run_fails(tmp_path):
    ds = _datasheet()
    with pytest.raises(ds.DatasheetError):
        ds.read_report(str(tmp_path))                      # no report.json
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(ds.DatasheetError):
        ds.read_report(str(tmp_path))
    (tmp_path / "report.json").write_text('{"verdict": "OPEN"}')
    with pytest.raises(ds.DatasheetError):
        ds.read_report(str(tmp_path))                      # no checks
    (tmp_path / "spec").mkdir()
    with pytest.raises(ds.DatasheetError):
        ds.read_values(str(tmp_path))                      # no values.csv
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nfc_10m,tt,garbled,MHz,schematic\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_values(str(tmp_path))
    with pytest.raises(ds.DatasheetError):
        ds.bench_points(str(tmp_path), "trim")             # no bench folder


def test_datasheet_point_names():
    ds = _datasheet()
    assert ds.where_text("ss_cold_temp_-20_vdd_1.26") == "ss_cold, -20 C, 1.26 V"
    assert ds.where_text("ff_hot_temp_85") == "ff_hot, 85 C"
    assert ds.csv_where_text("tt temp=85 vdd=1.14") == "tt, 85 C, 1.14 V"


# --- what the fits miss, the rest of the chain and the quantisation -----------------------------

def test_offset_fc_known_answer():
    # a Butterworth pair: |H|^2 = 1 / (1 + x^4); with the gain raised by o dB the -3 dB point is
    # where 1 / (1 + x^4) = 10^(-o/10) / 2, so x = (2 10^(o/10) - 1)^(1/4)
    for o in (-1.0, -0.3, 0.0, 0.5):
        want = (2 * 10 ** (o / 10) - 1) ** 0.25
        assert budget.offset_fc([1.0], [1 / np.sqrt(2)], o) == pytest.approx(want, rel=1e-9)
    assert budget.offset_fc(CELL_R, CELL_Q, 0.0) == pytest.approx(budget.ideal_fc(), rel=1e-12)
    with pytest.raises(BudgetError):
        budget.offset_fc(CELL_R, CELL_Q, float("nan"))


def measured_with(fits, departs, droop):
    """The cut-off the budget should explain exactly: the fitted chain with its gain near the edge
    moved by the departures and the droop (Hz)."""
    f0s = [f for f, _ in fits]
    return budget.offset_fc(f0s, [q for _, q in fits], sum(departs) + droop)


def test_departures_and_droop_explain_a_chain_exactly():
    fits = design_fits(scale=1.004, f0=(0.998, 1.003, 0.999), q=(0.99, 1.01, 0.98))
    departs, droop = [0.05, -0.9, 0.02], -0.03
    fc = measured_with(fits, departs, droop)
    b = budget.cutoff_budget(fits, FC, fc, departs, droop, fc_trim=1.003 * FC)
    assert b["residual_pct"] == pytest.approx(0.0, abs=1e-6)
    assert b["fits_residual_pct"] < -0.5                      # the fits alone leave about -1 %
    # each share alone: nf_bq2's -0.9 dB is most of it, lowers fc; the others small, signs kept
    assert b["depart_pct"][1] < -0.5 and b["depart_pct"][0] > 0 and b["depart_pct"][2] > 0
    assert abs(b["depart_pct"][1]) > 10 * abs(b["depart_pct"][0])
    assert b["buffer_pct"] < 0 and abs(b["buffer_pct"]) < 0.1
    # a 6th-order edge: near 0.9 dB per % of frequency, so 0.9 dB moves fc about 1 % (not 2, not 0.5)
    assert -1.5 < b["depart_pct"][1] < -0.7
    # the shares near additive, the total the product form
    assert b["misses_pct"] == pytest.approx(sum(b["depart_pct"]) + b["buffer_pct"], abs=0.02)
    assert b["explained_pct"] == pytest.approx(b["measured_pct"], abs=1e-6)
    assert b["quant_pct"] == pytest.approx(0.3, rel=1e-9)
    assert b["scale_rest_pct"] == pytest.approx(b["scale_pct"] - 0.3, rel=1e-9)


def test_departures_in_both_orders():
    fits = design_fits()
    a = budget.cutoff_budget(fits, FC, None, [-0.9, 0.1, 0.0], 0.0)
    b = budget.cutoff_budget(fits, FC, None, [0.0, 0.1, -0.9], 0.0)
    assert a["depart_pct"][0] == pytest.approx(b["depart_pct"][2], rel=1e-12)
    assert a["misses_pct"] == pytest.approx(b["misses_pct"], rel=1e-12)
    assert "residual_pct" not in a and "quant_pct" not in a


@pytest.mark.parametrize("departs, droop", [([0.1, 0.2, 0.3], None), (None, 0.1), ([0.1, 0.2], 0.0),
                                            ([0.1, float("nan"), 0.0], 0.0), (["x", 0, 0], 0.0)])
def test_departures_garbled_fail(departs, droop):
    with pytest.raises(BudgetError):
        budget.cutoff_budget(design_fits(), FC, FC, departs, droop)


def test_trim_point_fc_garbled_fails():
    with pytest.raises(BudgetError):
        budget.cutoff_budget(design_fits(), FC, FC, fc_trim=0.0)
