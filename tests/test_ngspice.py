"""Model header editing and batch runs of ngspice with their logs checked."""
import os

import pytest

from nf import ngspice
from nf.ngspice import ERROR_FORMS, DeckError, HeaderError, NgspiceError, deck, fill, header, run

HEADER = os.path.join(os.path.dirname(__file__), "cases", "header_tt.spice")   # signoff's, tt
RC = """* RC low-pass
v1 in 0 dc 0 ac 1
r1 in out {rr}
c1 out 0 1n
.param rr=1k
.control
ac dec 10 1k 10meg
meas ac gain_1k find vm(out) at=1k
print gain_1k
.endc
.end
"""


def edited(tmp_path, old, new):
    with open(HEADER) as fh:
        text = fh.read()
    assert old in text
    p = tmp_path / "header.spice"
    p.write_text(text.replace(old, new))
    return str(p)


def test_header_replaces_supply_and_temperature():
    text = header(HEADER, vdd=1.14, temp=-20)
    lines = text.splitlines()
    assert ".temp -20" in lines and ".param vdd=1.14" in lines
    assert ".temp 27" not in lines and ".param vdd=1.2" not in lines
    assert sum(ln.startswith(".lib") for ln in lines) == 6           # model lines kept
    with open(HEADER) as fh:
        assert header(HEADER) == fh.read()                            # nothing asked, no change


def test_wrong_kit_raises(tmp_path):
    path = edited(tmp_path, "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
                  "/opt/pdk/nokit/libs.tech/ngspice/models/cornerMOSlv.lib")
    with pytest.raises(HeaderError, match="nokit"):
        header(path)


@pytest.mark.parametrize("old, new, kwargs", [
    (".temp 27\n", "", {"temp": 85}),
    (".param vdd=1.2\n", "", {"vdd": 1.26}),
    (".param vdd=1.2\n", ".param vdd=1.2\n.param vdd=1.2\n", {"vdd": 1.26}),   # which one?
])
def test_absent_line_raises(tmp_path, old, new, kwargs):
    with pytest.raises(HeaderError, match="need exactly one"):
        header(edited(tmp_path, old, new), **kwargs)


def test_missing_header_or_models_raises(tmp_path):
    with pytest.raises(HeaderError, match="no such header"):
        header(str(tmp_path / "absent.spice"))
    p = tmp_path / "bare.spice"
    p.write_text(".temp 27\n.param vdd=1.2\n")
    with pytest.raises(HeaderError, match="no .lib"):
        header(str(p))


def test_error_forms():
    bad = ["Error: no such vector nope", "error: something",
           "ERROR: fatal error in ngspice, exit(1)",
           "doAnalyses: TRAN:  Timestep too small; time = 1e-9", "run simulation(s) aborted",
           "Error on line 3: Unable to open file x.lib", "Undefined parameter [rr]",
           " .meas ac xx when v(out)=1e-6 failed!", " meas tran yy find v(a) at=1 failed!",
           "Warning from checkvalid: vector nope is not available or has zero length.",
           "Note: Transient op started", "Note: Transient op finished successfully"]
    good = ["Note: No compatibility mode selected!", "Circuit: * RC low-pass",
            "gain_1k             =  9.999605e-01", "Warning: Model issue on line 233 :",
            "No. of Data Rows : 41", "Note: Source stepping completed",
            "Warning: Dynamic gmin stepping failed"]
    for line in bad:
        assert any(p.search(line) for p in ERROR_FORMS), line
    for line in good:
        assert not any(p.search(line) for p in ERROR_FORMS), line


def test_run_passes_a_good_deck(tmp_path):
    log = run(RC, str(tmp_path), "rc", timeout_s=60)
    assert "gain_1k" in log and "9.99" in log
    assert (tmp_path / "rc.sp").read_text() == RC
    assert (tmp_path / "rc.log").read_text() == log
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("old, new, shown", [
    ("{rr}", "{rx}", "rx"),                                     # non-zero exit
    ("at=1k", "at=1g", "failed!"),                              # exit 0, failed measure
    ("print gain_1k", "wrdata out.txt v(nope)", "no such vector"),   # exit 0, error line
    ("print gain_1k", "print v(nope)", "not available"),             # exit 0, a warning only
])
def test_run_raises_on_error_forms(tmp_path, old, new, shown):
    with pytest.raises(NgspiceError, match=shown):
        run(RC.replace(old, new), str(tmp_path), "rc", timeout_s=60)


def test_run_times_out(tmp_path):
    slow = RC.replace("ac dec 10 1k 10meg", "tran 1p 1").replace(
        "meas ac gain_1k find vm(out) at=1k", "meas tran gain_1k find v(out) at=1")
    with pytest.raises(NgspiceError, match="timed out"):
        run(slow, str(tmp_path), "slow", timeout_s=1)


# --- bench decks ----------------------------------------------------------------------------------

DECK = """* a bench
{{header}}
.include "{{netlist}}"
.include benches/fixture.spice
.param code={{code}} bw20={{mode}}
vbw bw 0 {bw20*vdd}
.control
ac {{sweep}}
wrdata {{tag}}_h.txt h
.endc
"""
FIELDS = {"header": ".lib /k/m.lib tt\n.temp 27", "netlist": "/w/cells.spice", "code": 6, "mode": 1,
          "sweep": "dec 10 1k 1g", "tag": "row1"}


def test_fill_known_answer():
    out = fill(DECK, FIELDS)
    lines = out.splitlines()
    assert lines[1:3] == [".lib /k/m.lib tt", ".temp 27"]                 # a field of two lines
    assert '.include "/w/cells.spice"' in lines and ".param code=6 bw20=1" in lines
    assert "ac dec 10 1k 1g" in lines and "wrdata row1_h.txt h" in lines
    assert "vbw bw 0 {bw20*vdd}" in lines                                  # ngspice's braces kept
    assert f'.include "{ngspice.ROOT / "benches" / "fixture.spice"}"' in lines   # from the root
    assert "{{" not in out and "}}" not in out


def test_fill_fails_on_a_missing_or_unknown_field():
    with pytest.raises(DeckError, match="no value for the field.*sweep"):
        fill(DECK, {k: v for k, v in FIELDS.items() if k != "sweep"})
    with pytest.raises(DeckError, match="no field named temp"):
        fill(DECK, dict(FIELDS, temp=27))
    with pytest.raises(DeckError, match="not a field"):
        fill(DECK.replace("{{code}}", "{{ code }}"), FIELDS)                 # garbled: never left in
    with pytest.raises(DeckError, match="not a field"):
        fill(DECK.replace("{{mode}}", "{{mode}"), FIELDS)


def test_fill_fails_on_a_line_over_200_characters():
    assert fill(DECK, dict(FIELDS, sweep="x" * 197))                      # 'ac ' + 197: 200
    with pytest.raises(DeckError, match="201 characters"):
        fill(DECK, dict(FIELDS, sweep="x" * 198))


def test_deck_reads_the_bench_files_and_fails_on_an_absent_one():
    assert deck("search", header=FIELDS["header"], netlist="/w/n.spice", code=3, mode=1, stop="8e+07",
                tag="search3").count(".param code=3 code_after={code} t_code=1 bw20=1") == 1
    with pytest.raises(DeckError, match="no such bench deck"):
        deck("nosuch", header="")
    with pytest.raises(DeckError, match="no value"):
        deck("search", header=FIELDS["header"], netlist="/w/n.spice", code=3, mode=0, stop="4e+07")  # no tag


# The fields each bench deck is filled with by nf/benches.py and nf/model.py.
DECK_FIELDS = {
    "ac": {"header", "netlist", "code", "mode", "sweep", "tag"},
    "search": {"header", "netlist", "code", "mode", "stop", "tag"},
    "noise": {"header", "netlist", "code"},
    "loop": {"header", "netlist", "code", "mode", "tag", "booster_runs"},
    "chansel": {"header", "netlist", "code", "code_after", "amp", "f_want10", "f_block10", "f_want20", "f_block20",
                "t_switch", "t_edge", "t_end"},
    "tone": {"header", "netlist", "code", "mode", "amp", "freq", "step", "stop", "probes_op",
             "probes_tran", "tag"},
    "stages": {"header", "netlist", "code", "mode", "sweep", "tag"},
    "bq3": {"header", "netlist", "code", "mode", "sweep", "tag"},
}


@pytest.mark.parametrize("name", sorted(DECK_FIELDS))
def test_bench_decks_are_plain_ngspice_with_their_fields(name):
    text = (ngspice.DECKS / f"{name}.sp").read_text()
    assert set(ngspice.FIELD.findall(text)) == DECK_FIELDS[name]
    assert all(len(line) <= ngspice.MAX_LINE for line in text.splitlines())
    assert text.rstrip().endswith(".end") and ".control" in text and ".endc" in text
    filled = fill(text, {k: "1" for k in DECK_FIELDS[name]})
    if name != "bq3":       # nf_bq3 alone has its own source and load
        assert f'.include "{ngspice.ROOT / "benches" / "fixture.spice"}"' in filled
        assert f'.include "{ngspice.ROOT / "cells" / "newel_follower.spice"}"' in filled


def test_fixture_trim_pins_take_code_after_at_t_code(tmp_path):
    """The fixture's TRIM<3:0> in ngspice: code 6 (0110) until t_code, then code_after 9 (1001),
    each pin at 0 or VDD; with code_after = code the pins hold. A stand-in top of resistors."""
    from nf import sweep as sweeps
    stub = ("* stand-in top\n.subckt newel_follower vdd vss inp inn outp outn bw t0 t1 t2 t3\n"
            + "".join(f"r{k} t{k} vss 1k\n" for k in range(4)) + "rop outp vss 1k\nron outn vss 1k\n.ends\n")
    for after, want in ((9, ([0, 1, 1, 0], [1, 0, 0, 1])), (6, ([0, 1, 1, 0], [0, 1, 1, 0]))):
        (tmp_path / "stub.spice").write_text(stub)
        deck = "\n".join(["* fixture", '.include "stub.spice"',
                          f'.include "{ngspice.DECKS / "fixture.spice"}"', ".param vdd=1.2",
                          f".param code=6 code_after={after} t_code=1u", "vdd vdd 0 {vdd}",
                          "vsig sig 0 0", "vbw bw 0 0", ".control", "set wr_singlescale",
                          "set wr_vecnames", "tran 10n 2u", f"wrdata pins{after}.txt v(t0) v(t1) v(t2) v(t3)",
                          ".endc", ".end", ""])
        ngspice.run(deck, str(tmp_path), f"pins{after}")
        _, d = sweeps.read_table(str(tmp_path / f"pins{after}.txt"))
        before, late = d[d[:, 0] < 0.9e-6][-1, 1:], d[d[:, 0] > 1.1e-6][-1, 1:]
        assert before == pytest.approx([1.2 * b for b in want[0]], abs=1e-6)
        assert late == pytest.approx([1.2 * b for b in want[1]], abs=1e-6)
