"""The LU.b check of the drawn nf_bq3 (layout/latchup.py): known distances, only N+ Activ in PWell
judged, inputs it cannot judge, the kit deck's shape-wise reading that it exists for, and the
planted fault tests/faults/layout_no_ties.patch (the rows drawn without their substrate ties)."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "latchup.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
DECK = KIT / "tech" / "drc" / "ihp-sg13g2.drc"
PART = re.compile(r"^LU\.b: N\+ Activ out of reach at \((\S+), (\S+)\) to \((\S+), (\S+)\)$")


def klayout():
    exe = shutil.which("klayout")
    if exe is None:
        pytest.fail("klayout is missing: the LU.b check cannot run")
    return exe


def check(gds):
    """(exit code, [part boxes], lu_b_parts or None) of the check on one GDS."""
    args = [klayout(), "-zz", "-r", str(CHECK)] + (["-rd", f"gds={gds}"] if gds else [])
    run = subprocess.run(args, capture_output=True, text=True, timeout=300)
    parts = [tuple(float(v) for v in m.groups()) for m in map(PART.match, run.stdout.splitlines()) if m]
    count = re.search(r"^lu_b_parts = (\d+)$", run.stdout, re.M)
    return run.returncode, parts, int(count.group(1)) if count else None


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    out = tmp_path_factory.mktemp("latchup")
    run = subprocess.run([klayout(), "-zz", "-r", str(ROOT / "tests" / "cases" / "latchup_cases.py"),
                          "-rd", f"out={out}"], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return out


def test_a_diffusion_within_20um_passes_and_one_beyond_fails(cases):
    # its far edge 19.9 um from the tie: in reach; 20.1 um to 21.5 um: out, as one part
    assert check(cases / "near.gds") == (0, [], 0)
    assert check(cases / "far.gds") == (1, [(2.0, 20.6, 4.0, 22.0)], 1)


def test_a_tall_diffusion_with_one_end_in_reach_fails_by_its_far_part(cases):
    # 1 to 31 um from the tie (top at 0.5 um): the part above 20.5 um is out of reach
    assert check(cases / "tall.gds") == (1, [(2.0, 20.5, 4.0, 31.5)], 1)


def test_only_n_plus_activ_in_pwell_is_judged(cases):
    # the same tall shape in NWell, or under pSD (then itself a tie), is not N+ in PWell
    assert check(cases / "tall_in_nwell.gds") == (0, [], 0)
    assert check(cases / "tall_p_plus.gds") == (0, [], 0)


def test_inputs_it_cannot_judge_fail(cases, tmp_path):
    assert check(cases / "tie_only.gds")[0] == 2                   # no N+ Activ at all
    assert check(tmp_path / "missing.gds")[0] == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert check(garbled)[0] == 2
    assert check(None)[0] == 2                                      # no -rd gds=


def kit_deck_lu_b(gds, folder):
    """The items of the kit deck's LU.b, run with the options signoff's drc gives its front pass."""
    report = folder / f"{gds.stem}.lyrdb"
    run = subprocess.run([klayout(), "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}",
                          "-rd", "thr=1", "-rd", "threads=1", "-rd", "run_mode=deep", "-rd", "log=/dev/null",
                          "-rd", "no_recommended=false", "-rd", "no_beol=true", "-rd", "no_offgrid=true",
                          "-rd", "no_angle=true", "-rd", "no_pin=true", "-rd", "no_forbidden=true"],
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0 and report.is_file(), run.stdout + run.stderr
    items = re.findall(r"<item>.*?</item>", report.read_text(), re.S)
    return sum("<category>'LU.b'</category>" in i for i in items)


def test_the_kit_deck_passes_a_shape_with_any_part_in_reach(cases, tmp_path):
    """Why the check exists: the kit deck flags the wholly distant shape, not the tall one."""
    if not DECK.is_file():
        pytest.fail(f"the kit's DRC deck is missing: {DECK}")
    assert kit_deck_lu_b(cases / "far.gds", tmp_path) == 1
    assert kit_deck_lu_b(cases / "tall.gds", tmp_path) == 0


def test_the_planted_fault_without_ties_fails_the_check(tmp_path):
    """tests/faults/layout_no_ties.patch on a copy of the layout script: a band across the C_O
    switches lies beyond 20 um of both of their row's strips, which the check must list."""
    if shutil.which("patch") is None:
        pytest.fail("the patch command is missing: the planted case cannot run")
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    run = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "layout_no_ties.patch")],
                         cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    env = dict(os.environ, KLAYOUT_PATH=str(KIT), NF_BQ3_GDS=str(tmp_path / "planted.gds"))
    run = subprocess.run([klayout(), "-zz", "-r", "layout/nf_bq3.py"], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0 and (tmp_path / "planted.gds").is_file(), run.stdout + run.stderr
    code, parts, count = check(tmp_path / "planted.gds")
    assert code == 1 and count == len(parts) > 0
    # every part a thin band across a switch of the lowest row (the C_O switches)
    assert all(y2 - y1 < 0.5 and y2 < -1000 for x1, y1, x2, y2 in parts)
