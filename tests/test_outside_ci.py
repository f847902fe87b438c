"""The outside-CI runs' limits against the sign-off's rows, and their verdicts."""
import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("outside_ci", ROOT / "design" / "outside_ci.py")
outside = importlib.util.module_from_spec(spec)
spec.loader.exec_module(outside)


def test_tracking_limits_are_the_signoff_rows():
    rows = {r["name"]: r for r in tomllib.loads((ROOT / "signoff" / "newel_follower.toml").read_text())["spec"]}
    by_row = {row: (lo, hi) for _, lo, hi, row in outside.LIMITS}
    for name in ("track_f0", "track_q12", "track_q3", "ripple_codes"):
        assert by_row[name] == (rows[name].get("min"), rows[name].get("max")), name
    assert by_row["track_f0"] == (-0.5, 0.5) and by_row["track_q12"] == (-2, 2) and by_row["track_q3"] == (-3, 3)


def test_verdicts_known_answers():
    assert outside.verdict("q3_err_pct", 2.9) == ("track_q3", True)
    assert outside.verdict("q3_err_pct", -3.1) == ("track_q3", False)
    assert outside.verdict("f0_ratio_err_pct", 0.6) == ("track_f0", False)
    assert outside.verdict("trim_code_margin_lsb", 1) == ("trim range (DR-29)", True)
    assert outside.verdict("trim_code_margin_lsb", 0) == ("trim range (DR-29)", False)
    assert outside.verdict("trim_code_10m", 6) == (None, None)          # shown without a limit
    assert set(outside.SHOWN).isdisjoint(f for f, *_ in outside.LIMITS)


def test_unknown_crossing_or_seed_stops():
    with pytest.raises(SystemExit):
        outside.crossings(["nokit_corner"])
    with pytest.raises(SystemExit):
        outside.mismatch(["one"])
