"""Model header editing and batch runs of ngspice with their logs checked."""
import os

import pytest

from nf.ngspice import ERROR_FORMS, HeaderError, NgspiceError, header, run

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
