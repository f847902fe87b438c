"""The datasheet generator's trim and cut-off budget tables, on one point's figures
(tests/cases/trim_tt_point.txt) and on made-up ones."""
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("make_datasheet", ROOT / "docs" / "make_datasheet.py")
ds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ds)

CASE = Path(__file__).parent / "cases" / "trim_tt_point.txt"


def figures(path):
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"\s*([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def test_cutoff_budget_adds_up_on_one_point():
    """The trim bench's figures at tt, 1.14 V, 27 C: the measured fc error (-0.49 % and -1.05 %)
    is explained within 0.5 % by the quantisation, the scale, the cells' fits, their departures
    at fc and the rest of the chain; the fits alone leave about 1 %."""
    trim = {"tt_temp_27.0_vdd_1.14": figures(CASE)}
    budgets = ds.cutoff_budgets(trim)
    for m in ("10", "20"):
        (_, b, rip), = budgets[m]
        assert abs(b["residual_pct"]) <= 0.5, (m, b["residual_pct"])
        assert abs(b["fits_residual_pct"]) > 0.9                  # what this step separates
        assert b["depart_pct"][1] < -0.7                          # nf_bq2's departure, the most
        assert abs(b["buffer_pct"]) < 0.1
        assert b["measured_pct"] == pytest.approx(100 * (trim["tt_temp_27.0_vdd_1.14"][f"fc{m}_mhz"]
                                                         / {"10": 10, "20": 20}[m] - 1), rel=1e-9)
    lines = ds.cutoff_section(budgets, 8, 1.5)
    assert any(line.startswith("| residual (measured over explained)") for line in lines)
    assert any("quantisation" in line for line in lines)


def test_cutoff_budget_fails_without_the_departures():
    vals = figures(CASE)
    del vals["bq2_depart_fc_20_db"]
    with pytest.raises(ds.DatasheetError, match="bq2_depart_fc_20_db"):
        ds.cutoff_budgets({"tt_temp_27.0_vdd_1.14": vals})


def point(c10, c20, margin, ratio, err, held):
    return dict(zip(ds.TRIM_FIGS, (c10, c20, margin, ratio, err, held)))


def test_trim_codes_table_in_both_orders():
    a = {"tt_temp_-20_vdd_1.14": point(6, 6, 6, 1.9821, -0.9, -0.85),
         "tt_temp_85_vdd_1.26": point(6, 6, 6, 1.9821, -0.9, -0.85),
         "ss_cold_temp_-20_vdd_1.14": point(9, 10, 5, 2.004, 0.2, 3.1),
         "ff_hot": point(3, 2, 2, 1.99, -0.5, -3.0)}
    for trim in (a, dict(reversed(list(a.items())))):
        lines = ds.trim_codes_section(trim)
        rows = [line for line in lines[2:]]
        assert [r.split("|")[1].strip() for r in rows] == ["tt", "ss_cold", "ff_hot"]
        assert "| ss_cold | 9 | 10 | 5 | 2.0040 | +0.20 | +3.10 |" in rows


def test_trim_codes_disagreeing_or_missing_fail():
    trim = {"tt_temp_-20_vdd_1.14": point(6, 6, 6, 1.98, -0.9, -0.85),
            "tt_temp_85_vdd_1.26": point(6, 7, 6, 1.98, -0.9, -0.85)}
    with pytest.raises(ds.DatasheetError, match="different codes"):
        ds.trim_codes_section(trim)
    bad = point(6, 6, 6, 1.98, -0.9, -0.85)
    del bad["trim_code_20m"]
    with pytest.raises(ds.DatasheetError, match="trim_code_20m"):
        ds.trim_codes_section({"tt": bad})


def test_mim_section_known_areas():
    areas = {"nf_bq1": 100000.0, "nf_bq2": 100000.0, "nf_bq3": 74800.0}
    text = "\n".join(ds.mim_section(areas, drawn_um2=70000.0))
    assert "| channel (I or Q) | 274,800 | 100 % |" in text
    assert "1.57 times the kit's recommended 174,800" in text      # 274800 / 174800
    assert "two channels 3.14 times" in text
    assert "| nf_bq3 | 74,800 | 27.2 % |" in text
    assert "70,000 um^2, within the kit's" in text
    over = "\n".join(ds.mim_section(areas, drawn_um2=180000.0))
    assert "180,000 um^2, over the kit's" in over
    assert "not measured" in "\n".join(ds.mim_section(areas))


@pytest.mark.parametrize("bad", [{"nf_bq1": 1.0, "nf_bq2": 1.0},
                                 {"nf_bq1": 1.0, "nf_bq2": -5.0, "nf_bq3": 1.0},
                                 {"nf_bq1": float("nan"), "nf_bq2": 1.0, "nf_bq3": 1.0},
                                 {"nf_bq1": "big", "nf_bq2": 1.0, "nf_bq3": 1.0}])
def test_mim_section_missing_or_garbled_fails(bad):
    with pytest.raises(ds.DatasheetError):
        ds.mim_section(bad)
    with pytest.raises(ds.DatasheetError):
        ds.mim_section({"nf_bq1": 1.0, "nf_bq2": 1.0, "nf_bq3": 1.0}, drawn_um2=float("nan"))


# --- the level table from the offset bench's operating points -------------------------------------

def offset_run(tmp_path, samples):
    """A run folder holding spec/offset/CORNER_sample_N/run.log with the given levels."""
    for (corner, n), (out_cm, o3_cm) in samples.items():
        d = tmp_path / "spec" / "offset" / f"{corner}_sample_{n}"
        d.mkdir(parents=True)
        lines = ["iref_ua = 1.0e+01", "offset_mv = 1.2e+00"]
        if out_cm is not None:
            lines.append(f"out_cm_v = {out_cm:.10e}")
        if o3_cm is not None:
            lines.append(f"o3_cm_v = {o3_cm:.10e}")
        (d / "run.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_offset_levels_range_per_corner_in_both_orders(tmp_path):
    run = offset_run(tmp_path, {("tt", 1): (0.831, 0.432), ("tt", 2): (0.834, 0.436),
                                ("ss_cold", 1): (0.85, 0.40), ("ss_cold", 2): (0.84, 0.38),
                                ("ff_hot", 1): (0.81, 0.49)})
    lv = ds.offset_levels(str(run))
    assert lv["tt"]["out_cm_v"] == (pytest.approx(0.831), pytest.approx(0.834))
    assert lv["ss_cold"]["out_cm_v"] == (pytest.approx(0.84), pytest.approx(0.85))     # lower sample second
    assert lv["ss_cold"]["o3_cm_v"] == (pytest.approx(0.38), pytest.approx(0.40))
    text = ds.levels_text(lv, "o3_cm_v")
    assert text == "0.432 to 0.436 V at tt, 0.380 to 0.400 V at ss_cold, 0.490 V at ff_hot"


def test_offset_levels_missing_fail(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.offset_levels(str(tmp_path))                                        # no bench folders
    run = offset_run(tmp_path, {("tt", 1): (0.83, 0.43), ("ss_cold", 1): (0.85, None),
                                ("ff_hot", 1): (0.81, 0.49)})
    with pytest.raises(ds.DatasheetError, match="o3_cm_v"):
        ds.offset_levels(str(run))                                             # a level missing


def test_offset_levels_corner_missing_fails(tmp_path):
    run = offset_run(tmp_path, {("tt", 1): (0.83, 0.43), ("ff_hot", 1): (0.81, 0.49)})
    with pytest.raises(ds.DatasheetError, match="ss_cold"):
        ds.offset_levels(str(run))


def _ripple_values(cold12=1.70, cold114=1.90, cold126=1.58, hot114=1.68, r20=1.29):
    row10 = [("ss_cold temp=-20 vdd=1.14", cold114, "dB", "x"), ("ss_cold temp=-20 vdd=1.26", cold126, "dB", "x"),
             ("ss_cold temp=85 vdd=1.14", hot114, "dB", "x"), ("ss_cold temp=85 vdd=1.26", 1.31, "dB", "x"),
             ("tt temp=-20 vdd=1.14", 0.70, "dB", "x")]
    cold = [("ss_cold temp=-20 vdd=1.2", cold12, "dB", "x"), ("ss_cold temp=-20 vdd=1.26", cold126, "dB", "x")]
    row20 = [("ss_cold temp=-20 vdd=1.14", 0.81, "dB", "x"), ("ff_hot temp=-20 vdd=1.14", r20, "dB", "x")]
    return {"ripple_10m": row10, "ripple_10m_cold": cold, "ripple_20m": row20}


def _trimpt(ss10=1.74, tt10=0.72, ss20=0.95):
    return {"10 MHz": {"tt": tt10, "ss_cold": ss10, "ff_hot": 0.80},
            "20 MHz": {"tt": 0.70, "ss_cold": ss20, "ff_hot": 0.85}}


RIPPLE_LIM = {r: {"max": 1.5} for r in ("ripple_10m", "ripple_10m_cold", "ripple_20m")}


def test_ripple_text_names_every_temperature_missed_with_the_slow_process():
    # the run's case: ss_cold's process misses at -20 C and at 27 C (the trim point, and 1.14 / 1.26 V
    # typed in MISSED_UNREAD) at every supply, and at 85 C, 1.14 V; 85 C, 1.26 V holds
    text = ds.ripple_text(_ripple_values(), RIPPLE_LIM, _trimpt())
    assert ("The 10 MHz mode (ripple_10m, ripple_10m_cold and the trim bench's trim point, pending) misses "
            "1.5 dB with ss_cold's process: at -20 C at every supply (1.14 V 1.90 dB, 1.2 V 1.70 dB, 1.26 V "
            "1.58 dB); at 27 C at every supply (1.2 V, the trim point, 1.74 dB; 1.14 V and 1.26 V also over "
            "1.5 dB); at 85 C, 1.14 V (1.68 dB), holding at 1.26 V (1.31 dB).") in text
    assert "The 20 MHz mode (ripple_20m and the trim bench's trim point) meets 1.5 dB at every point run." in text
    assert "tt" not in text and "ff_hot" not in text          # points under the limit are not named


def test_ripple_text_one_supply_met_lists_the_points():
    # 1.2 V meets at -20 C: that temperature is no longer 'at every supply'; the misses are named one
    # by one and the supply that holds after them
    text = ds.ripple_text(_ripple_values(cold12=1.45), RIPPLE_LIM, _trimpt())
    assert "at -20 C at every supply" not in text
    assert "at -20 C, 1.14 V (1.90 dB) and 1.26 V (1.58 dB), holding at 1.2 V (1.45 dB);" in text
    assert "at 27 C at every supply" in text


def test_ripple_text_all_met_and_the_20_mhz_mode_missed():
    text = ds.ripple_text(_ripple_values(1.2, 1.3, 1.4, 1.45, r20=1.62), RIPPLE_LIM,
                          _trimpt(ss10=1.2), unread={})
    assert ("The 10 MHz mode (ripple_10m, ripple_10m_cold and the trim bench's trim point) meets 1.5 dB at "
            "every point run.") in text
    assert ("The 20 MHz mode (ripple_20m and the trim bench's trim point, pending) misses 1.5 dB with "
            "ff_hot's process: at -20 C, 1.14 V (1.62 dB).") in text


def test_ripple_text_the_trim_point_alone_missed():
    # the rows all met and the trim point over the limit, in the other mode: named with its figure
    text = ds.ripple_text(_ripple_values(1.2, 1.3, 1.4, 1.45), RIPPLE_LIM, _trimpt(ss10=1.2, ss20=1.55),
                          unread={})
    assert "The 10 MHz mode (ripple_10m, ripple_10m_cold and the trim bench's trim point) meets" in text
    assert "misses 1.5 dB with ss_cold's process: at 27 C, 1.2 V, the trim point (1.55 dB)." in text


def test_ripple_text_typed_misses_go_stale_with_the_trim_point():
    # the trim point meets: the typed 27 C misses of MISSED_UNREAD can no longer stand
    with pytest.raises(ds.DatasheetError, match="meets"):
        ds.ripple_text(_ripple_values(), RIPPLE_LIM, _trimpt(ss10=1.40))
    # no trim-point figure at ss_cold: the typed points stand beside no run point
    tp = _trimpt()
    del tp["10 MHz"]["ss_cold"]
    with pytest.raises(ds.DatasheetError, match="no run point"):
        ds.ripple_text(_ripple_values(), RIPPLE_LIM, tp)


def test_ripple_text_fails_on_missing_or_garbled_rows():
    vals = _ripple_values()
    tp = _trimpt()
    with pytest.raises(ds.DatasheetError):
        ds.ripple_text({k: v for k, v in vals.items() if k != "ripple_10m_cold"}, RIPPLE_LIM, tp)
    with pytest.raises(ds.DatasheetError):                      # a row without a max
        ds.ripple_text(vals, {k: v for k, v in RIPPLE_LIM.items() if k != "ripple_20m"}, tp)
    with pytest.raises(ds.DatasheetError):                      # the same point, two figures
        ds.ripple_text(dict(vals, ripple_10m_cold=[("ss_cold temp=-20 vdd=1.26", 1.2, "dB", "x")]), RIPPLE_LIM, tp)
    with pytest.raises(ds.DatasheetError):                      # one mode's rows at two limits
        ds.ripple_text(vals, dict(RIPPLE_LIM, ripple_10m_cold={"max": 1.4}), tp)
    with pytest.raises(ds.DatasheetError, match="trim point"):  # a mode without its trim points
        ds.ripple_text(vals, RIPPLE_LIM, {"10 MHz": tp["10 MHz"]})
    with pytest.raises(ds.DatasheetError):                      # a row's point at 27 C, 1.2 V, another figure
        ds.ripple_text(dict(vals, ripple_20m=vals["ripple_20m"] + [("tt temp=27 vdd=1.2", 0.9, "dB", "x")]),
                       RIPPLE_LIM, tp)


def test_trim_point_ripple_per_corner_in_both_orders():
    a = {"ss_cold_temp_-20_vdd_1.14": {"ripple_trim10_db": 1.743, "ripple_trim20_db": 0.95},
         "ss_cold_temp_85_vdd_1.26": {"ripple_trim10_db": 1.743, "ripple_trim20_db": 0.95},
         "tt_temp_-20_vdd_1.14": {"ripple_trim10_db": 0.72, "ripple_trim20_db": 0.70}}
    for trim in (a, dict(reversed(list(a.items())))):
        assert ds.trim_point_ripple(trim) == {"10 MHz": {"ss_cold": 1.743, "tt": 0.72},
                                              "20 MHz": {"ss_cold": 0.95, "tt": 0.70}}


def test_trim_point_ripple_disagreeing_or_missing_fail():
    with pytest.raises(ds.DatasheetError, match="two points"):
        ds.trim_point_ripple({"tt_temp_-20_vdd_1.14": {"ripple_trim10_db": 0.72, "ripple_trim20_db": 0.70},
                              "tt_temp_85_vdd_1.26": {"ripple_trim10_db": 0.36, "ripple_trim20_db": 0.70}})
    with pytest.raises(ds.DatasheetError, match="ripple_trim20_db"):
        ds.trim_point_ripple({"tt": {"ripple_trim10_db": 0.72}})


def test_recover_text_names_where_the_filter_is_left_oscillating():
    lim = {r: {"max": 1.0} for r in ds.RECOVER_ROWS}
    rest = {r: [("tt", 0.0001, "mVpp", "x"), ("ss_cold", 0.0002, "mVpp", "x")] for r in ds.RECOVER_ROWS}
    assert "comes back to rest" in ds.recover_text(rest, lim)
    bad = dict(rest, recover_cm=[("tt", 0.0001, "mVpp", "x"), ("ss_cold", 23.9, "mVpp", "x")])
    text = ds.recover_text(bad, lim)
    assert "left oscillating" in text and "ss_cold after a 200 mVppd burst (recover_cm: 23.9 mVpp)" in text
    assert "BW20" in text and "tt after" not in text
    with pytest.raises(ds.DatasheetError):
        ds.recover_text({k: v for k, v in rest.items() if k != "recover70_dm"}, lim)   # a row missing
