"""The model bench's parts: the parameter file, the cells' fits, the multitone gains, the records,
and short runs of the SystemVerilog model in Icarus and Verilator on the design's chain.

The simulator tests need iverilog, vvp and verilator on the path: without them they fail.
"""
import os
import sys

import numpy as np
import pytest

from nf import fit, model, multitone
from nf.multitone import MultitoneError

# the design's cells (specification: f0 and Q relative to the -3 dB cut-off)
DESIGN = [(0.381, 0.684), (0.738, 1.810), (0.972, 6.51)]
GAINS = [0.86, 0.99, -0.84]          # unequal, one negative: a swapped sign shows in the DC gain
GAINS20 = [0.5, 2.0, -1.5]           # the 20 MHz mode's: a swap of the modes shows too


def sections(fc, gains=GAINS):
    return [(r * fc, q, g) for (r, q), g in zip(DESIGN, gains)]


def sets_of_test():
    """The parameter sets of the simulator tests: the design's chain in each mode, the 20 MHz
    mode's with other gains and nf_bq3's Q at 5.8, so that a swap of the modes shows."""
    s20 = sections(20e6, GAINS20)
    s20[2] = (s20[2][0], 5.8, s20[2][2])
    return {0: sections(10e6), 1: s20}


def exact_fc(secs, f_ref=1e5, gbuf=1.0):
    """The highest frequency where the cascade is 3 dB below its gain at f_ref (the specification's
    definition, 3 dB not half power): a dense grid, then bisection on the magnitude (independent
    of nf.measure)."""
    def mag(f):
        h = gbuf
        for f0, q, g in secs:
            s = 1j * f / f0
            h = h * g / (1 + s / q + s * s)
        return abs(h)
    target = mag(f_ref) * 10 ** (-3 / 20)
    f = np.geomspace(f_ref, 1e9, 200001)
    above = np.nonzero(np.abs([mag(x) for x in f[::100]]) >= target)[0]
    lo = f[::100][above[-1]]
    hi = lo * 10 ** (100 * np.log10(f[1] / f[0]))
    for _ in range(100):
        mid = np.sqrt(lo * hi)
        lo, hi = (mid, hi) if mag(mid) >= target else (lo, mid)
    return np.sqrt(lo * hi)


def ac_grid():
    return np.geomspace(1e5, 5e8, 1071)      # as the bench's sweep: 100 points a decade


CODES = {0: 6, 1: 7}        # each mode's fitted code (review DR-29), unequal so that a swap shows


def params_file(folder, step=1e-9, codes=None, sets=None, gbuf=None):
    sets = sets or sets_of_test()
    gbuf = gbuf or {0: 0.97, 1: 0.95}
    path = os.path.join(folder, model.PARAMS)
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(model.params_text(sets, gbuf, codes or CODES, 'test "chain", design values', step))
    return path


# --- the parameter file --------------------------------------------------------------------------

def test_params_round_trip_keeps_each_mode(tmp_path):
    sets = {0: sections(10e6), 1: sections(20e6, [0.5, 2.0, -1.5])}
    path = params_file(str(tmp_path), sets=sets, gbuf={0: 0.97, 1: -0.5})
    p = model.read_params(path)
    assert p["FIT_CODE_10M"] == 6 and p["FIT_CODE_20M"] == 7 and p["STEP_S"] == 1e-9
    for bw in (0, 1):
        secs, gb = model.sections_of(p, bw)
        assert secs == [tuple(map(float, s)) for s in sets[bw]]     # exact: written by repr
        assert gb == {0: 0.97, 1: -0.5}[bw]
    text = open(path).read()
    assert 'NF_FIT_WHERE = "test \'chain\', design values"' in text     # quotes made safe


@pytest.mark.parametrize("change", ["mode", "cells", "nan", "f0", "q", "nyquist", "code", "code_mode",
                                    "code_int", "step", "gbuf"])
def test_params_refuse_what_is_not_a_model(change):
    sets = {0: sections(10e6), 1: sections(20e6)}
    gbuf = {0: 1.0, 1: 1.0}
    codes, step = dict(CODES), 1e-9
    if change == "mode":
        del sets[1]
    elif change == "cells":
        sets[0] = sets[0][:2]
    elif change == "nan":
        sets[1][2] = (np.nan, 6.51, 1.0)
    elif change == "f0":
        sets[0][0] = (-3.81e6, 0.684, 1.0)
    elif change == "q":
        sets[0][1] = (7.38e6, 0.0, 1.0)
    elif change == "nyquist":
        sets[1][2] = (260e6, 6.51, 1.0)
    elif change == "code":
        codes[1] = 16
    elif change == "code_mode":
        del codes[1]
    elif change == "code_int":
        codes = 6                                   # one code for both modes is not accepted
    elif change == "step":
        step = 0.0
    elif change == "gbuf":
        gbuf[1] = 0.0
    with pytest.raises(model.ModelError):
        model.params_text(sets, gbuf, codes, "test", step)


def test_read_params_missing_or_garbled(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_params(str(tmp_path / "none.svh"))
    bad = tmp_path / "bad.svh"
    bad.write_text("localparam real NF_BQ1_F0_10M = 1e6;\n")      # no code, no step
    with pytest.raises(model.ModelError):
        model.read_params(str(bad))


# --- the cells' fits -----------------------------------------------------------------------------

def test_fit_cell_known_section():
    f = ac_grid()
    f0, q, g = 9.72e6, 6.51, -0.84
    got = model.fit_cell(f, fit.biquad(f, f0, q, g), 0.972 * 10e6)
    assert got[0] == pytest.approx(f0, rel=0.002)
    assert got[1] == pytest.approx(q, rel=0.005)
    assert got[2] == pytest.approx(g, rel=0.002)               # sign kept
    assert got[3] == pytest.approx(-41.76, abs=0.05)            # 3 f0 to 10 f0 of this section


def chain_responses(fc, bad=None):
    """(f, h, cells) of the design chain at fc; cell `bad` (0..2) gets a zero at 2 f0."""
    f = ac_grid()
    cells = []
    for k, (f0, q, g) in enumerate(sections(fc)):
        hc = fit.biquad(f, f0, q, g)
        if k == bad:
            hc = hc * (1 + 1j * f / (2 * f0))
        cells.append(hc)
    h = 0.97 * cells[0] * cells[1] * cells[2]
    return f, h, cells


@pytest.mark.parametrize("bw20, fc", [(0, 10e6), (1, 20e6)])
def test_fit_mode_on_the_design_chain(bw20, fc):
    f, h, cells = chain_responses(fc)
    secs, slopes, gbuf, failures = model.fit_mode(f, h, cells, bw20)
    assert failures == []
    for (f0, q, g), (f0w, qw, gw) in zip(secs, sections(fc)):
        assert f0 == pytest.approx(f0w, rel=0.002)
        assert q == pytest.approx(qw, rel=0.005)
        assert g == pytest.approx(gw, rel=0.002)
    assert all(abs(s + 40) < 2 for s in slopes)
    assert gbuf == pytest.approx(0.97, rel=1e-9)
    assert model.cascade_fc(f, secs, gbuf) == pytest.approx(exact_fc(sections(fc)), rel=1e-3)


@pytest.mark.parametrize("bad", [0, 2])
def test_fit_mode_names_the_cell_with_a_zero_in_either_place(bad):
    f, h, cells = chain_responses(10e6, bad=bad)
    _, _, _, failures = model.fit_mode(f, h, cells, 0)
    assert len(failures) == 1 and failures[0].startswith(f"nf_bq{bad + 1} BW20=0")


def test_fit_mode_fails_on_a_missing_or_garbled_run():
    f, h, cells = chain_responses(10e6)
    with pytest.raises(model.ModelError):
        model.fit_mode(f, h, cells[:2], 0)                       # a cell's response missing
    garbled = [cells[0], cells[1].copy(), cells[2]]
    garbled[1][300] = np.nan
    with pytest.raises(ValueError):
        model.fit_mode(f, h, garbled, 0)
    with pytest.raises(ValueError):
        model.fit_mode(f[:-5], h, cells, 0)                      # a truncated frequency column
    with pytest.raises(ValueError):
        model.fit_mode(f[:2], h[:2], [c[:2] for c in cells], 0)  # two points: nothing to fit


def test_fit_mode_fails_when_10_f0_is_outside_the_sweep():
    f, h, cells = chain_responses(10e6)
    sel = f < 60e6                                   # nf_bq3's 10 f0 (97 MHz) beyond the sweep
    with pytest.raises(fit.FitError, match="outside the sweep"):
        model.fit_mode(f[sel], h[sel], [c[sel] for c in cells], 0)


# --- multitone gains and the -3 dB point from a record -------------------------------------------

STEP = 1e-9


def one_pole(u, a):
    """y[n] = a y[n-1] + (1 - a) u[n]."""
    y = np.empty_like(u)
    acc = 0.0
    for n, x in enumerate(u):
        acc = a * acc + (1 - a) * x
        y[n] = acc
    return y


def test_gains_of_known_systems():
    n_settle, n_window = 1000, 4000
    tones = np.array([1, 7, 100, 1999]) * multitone.grid_hz(STEP, n_window)
    u = multitone.record(tones, 1.0, STEP, n_settle, n_window)
    # a two-tap average: H = cos(pi f T) exp(-j pi f T)
    y = 0.5 * (u + np.concatenate([[0.0], u[:-1]]))
    g = multitone.gains(u, y, tones, STEP, n_settle, n_window)
    want = np.cos(np.pi * tones * STEP) * np.exp(-1j * np.pi * tones * STEP)
    assert np.allclose(g, want, atol=1e-9)
    g = multitone.gains(u, -2.0 * u, tones, STEP, n_settle, n_window)
    assert np.allclose(g, -2.0, atol=1e-12)                     # sign kept


def test_model_fc_of_a_known_one_pole():
    a = 0.98
    tones, u, n_settle, n_window = model.fc_record(3.2e6)
    y = one_pole(u, a)
    mag2 = lambda f: (1 - a) ** 2 / (1 - 2 * a * np.cos(2 * np.pi * f * STEP) + a * a)
    assert tones[0] == pytest.approx(1e5, rel=1e-12)
    target = mag2(1e5) * 10 ** (-3 / 10)             # 3 dB below the 100 kHz reference tone
    c = (1 + a * a - (1 - a) ** 2 / target) / (2 * a)
    want = np.arccos(c) / (2 * np.pi * STEP)         # about 3.21 MHz
    got = model.model_fc(tones, u, y, n_settle, n_window)
    assert got == pytest.approx(want, rel=2e-4)
    assert model.model_fc(tones, u, -y, n_settle, n_window) == pytest.approx(want, rel=2e-4)


def test_tone_plan_brackets_fc_densely():
    tones, u, n_settle, n_window = model.fc_record(20e6)
    grid = multitone.grid_hz(STEP, n_window)
    assert tones[0] == pytest.approx(1e5) and tones[-1] <= 3 * 20e6
    near = tones[(tones > 0.85 * 20e6) & (tones < 1.15 * 20e6)]
    assert np.allclose(np.diff(near), grid) and grid <= 20e6 / 400 * 1.001
    assert len(u) == n_settle + n_window


def test_multitone_refuses_bad_records():
    n_settle, n_window = 100, 1000
    grid = multitone.grid_hz(STEP, n_window)
    tones = np.array([3, 5]) * grid
    u = multitone.record(tones, 1.0, STEP, n_settle, n_window)
    with pytest.raises(MultitoneError, match="not on the grid"):
        multitone.record([3.5 * grid], 1.0, STEP, n_settle, n_window)
    with pytest.raises(MultitoneError):
        multitone.record([3 * grid, 3 * grid], 1.0, STEP, n_settle, n_window)      # shared bin
    with pytest.raises(MultitoneError):
        multitone.record([600 * grid], 1.0, STEP, n_settle, n_window)              # past Nyquist
    with pytest.raises(MultitoneError, match="leaves the record"):
        multitone.gains(u[:-1], u[:-1], tones, STEP, n_settle, n_window)
    with pytest.raises(MultitoneError):
        multitone.gains(u, u[:-1], tones, STEP, n_settle, n_window)                # shapes
    bad = u.copy()
    bad[500] = np.nan
    with pytest.raises(MultitoneError):
        multitone.gains(u, bad, tones, STEP, n_settle, n_window)
    with pytest.raises(MultitoneError, match="no tone"):
        multitone.gains(u, u, [3 * grid, 4 * grid], STEP, n_settle, n_window)      # 4 not driven


# --- records and runs ----------------------------------------------------------------------------

def test_read_record_missing_short_or_garbled(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_record(str(tmp_path / "none.txt"), 3)
    p = tmp_path / "out.txt"
    p.write_text("1.0\n2.0\n")
    with pytest.raises(model.ModelError, match="3 expected"):
        model.read_record(str(p), 3)
    p.write_text("1.0\nx\n3.0\n")
    with pytest.raises(model.ModelError):
        model.read_record(str(p), 3)
    p.write_text("1.0\nnan\n3.0\n")
    with pytest.raises(model.ModelError):
        model.read_record(str(p), 3)
    p.write_text("1.0\n-2.5e-3\n3\n")
    assert list(model.read_record(str(p), 3)) == [1.0, -2.5e-3, 3.0]


FAKE = """import sys
args = dict(a[1:].split("=", 1) for a in sys.argv[1:])
n = len(open(args["in"]).read().split())
open(args["out"], "w").write("0.0\\n" * (n - {short}))
print("nf_tb: %d samples" % n)
sys.exit({rc})
"""


@pytest.mark.parametrize("short, rc", [(1, 0), (0, 3)])
def test_run_fails_on_a_short_record_or_an_exit(tmp_path, short, rc):
    fake = tmp_path / "fake.py"
    fake.write_text(FAKE.format(short=short, rc=rc))
    with pytest.raises(model.ModelError):
        model.run([sys.executable, str(fake)], tmp_path, np.zeros(10), 0, 6, "t")


def test_build_needs_the_parameter_file(tmp_path):
    with pytest.raises(model.ModelError, match="no nf_filter_params.svh"):
        model.build("icarus", tmp_path, tmp_path / "w")
    params_file(str(tmp_path))
    with pytest.raises(model.ModelError, match="unknown simulator"):
        model.build("other", tmp_path, tmp_path / "w")


def test_provenance():
    assert model.provenance("* The cells\n* nf_bq3, extracted by Magic\n.subckt nf_bq3\n") == \
        "nf_bq3 extracted, the other blocks schematic"
    assert model.provenance(".subckt nf_bq1\n") == "all blocks schematic"


# --- the SystemVerilog model in both simulators ----------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The model built in each simulator on the design chain's parameters (codes 6 and 7)."""
    folder = tmp_path_factory.mktemp("model")
    params_file(str(folder))
    return folder, {sim: model.build(sim, folder, folder / sim) for sim in model.SIMULATORS}


@pytest.mark.parametrize("sim", model.SIMULATORS)
@pytest.mark.parametrize("bw20, fc", [(0, 10e6), (1, 20e6)])
def test_model_cutoff_in_each_simulator(built, sim, bw20, fc):
    folder, cmds = built
    tones, u, n_settle, n_window = model.fc_record(fc)
    y, _ = model.run(cmds[sim], folder / sim, u, bw20, CODES[bw20], f"t{bw20}")
    want = exact_fc(sets_of_test()[bw20])
    if bw20 == 0:
        assert want == pytest.approx(fc, rel=0.01)   # the design's rounded cells: fc +0.6 %
    assert model.model_fc(tones, u, y, n_settle, n_window) == pytest.approx(want, rel=1e-3)
    g = multitone.gains(u, y, tones[:1], model.STEP_S, n_settle, n_window)[0]
    dc = {0: 0.97, 1: 0.95}[bw20] * np.prod([GAINS, GAINS20][bw20])   # negative: one cell inverts
    assert g.real == pytest.approx(dc, rel=1e-3)


def test_simulators_agree_and_say_when_the_code_differs(built):
    folder, cmds = built
    tones, u, n_settle, n_window = model.fc_record(10e6)
    u = u[:3000]
    ys = {sim: model.run(cmds[sim], folder / sim, u, 0, 9, "code9")[0] for sim in model.SIMULATORS}
    assert np.allclose(ys["icarus"], ys["verilator"], rtol=0, atol=1e-12)
    for sim in model.SIMULATORS:
        log = (folder / sim / "code9_run.log").read_text()
        assert "TRIM = 9, but the parameters are those of code 6" in log
    # each mode's own code: the 20 MHz mode's code is right there and wrong in the 10 MHz mode
    for sim in model.SIMULATORS:
        model.run(cmds[sim], folder / sim, u, 1, 7, "m20c7")
        model.run(cmds[sim], folder / sim, u, 1, 6, "m20c6")
        model.run(cmds[sim], folder / sim, u, 0, 7, "m10c7")
        assert "parameters are those" not in (folder / sim / "m20c7_run.log").read_text()
        assert "TRIM = 6, but the parameters are those of code 7" in (folder / sim / "m20c6_run.log").read_text()
        assert "TRIM = 7, but the parameters are those of code 6" in (folder / sim / "m10c7_run.log").read_text()


# --- the pass band's ripple, model against transistors (review DR-27) --------------------------

def test_ripple_err_known_answer_in_both_orders():
    fc = 10e6
    f = ac_grid()
    tones, _, _, _ = model.fc_record(fc)
    one_pole = lambda x: 1 / (1 + 1j * x / fc)                       # its -3 dB point is fc
    butter = lambda x: 1 / (1 + 1j * np.sqrt(2) * x / fc - (x / fc) ** 2)   # and this one's
    # ripple to 0.95 of the cut-off from 100 kHz: both fall monotonically, so it is the drop at
    # 0.95 of the frequency where each is 3 dB (not half power) below DC: x fc, x^n = 10^0.3 - 1
    x1, x2 = (10 ** 0.3 - 1) ** 0.5, (10 ** 0.3 - 1) ** 0.25
    r1 = 10 * np.log10(1 + (0.95 * x1) ** 2) - 10 * np.log10(1 + (1e5 / fc) ** 2)     # 2.783 dB
    r2 = 10 * np.log10(1 + (0.95 * x2) ** 4) - 10 * np.log10(1 + (1e5 / fc) ** 4)     # 2.578 dB
    r_m, r_tr, err = model.ripple_err_db(f, one_pole(f), tones, butter(tones))
    assert (r_m, r_tr) == (pytest.approx(r2, abs=0.005), pytest.approx(r1, abs=0.005))
    assert err == pytest.approx(r2 - r1, abs=0.005)                     # -0.205 dB
    assert model.ripple_err_db(f, butter(f), tones, one_pole(tones))[2] == pytest.approx(r1 - r2, abs=0.005)
    assert model.ripple_err_db(f, -butter(f), tones, butter(tones))[2] == pytest.approx(0.0, abs=0.005)


def test_ripple_err_fails_on_a_missing_or_garbled_response():
    f = ac_grid()
    tones, _, _, _ = model.fc_record(10e6)
    h = 1 / (1 + 1j * f / 10e6)
    g = 1 / (1 + 1j * tones / 10e6)
    with pytest.raises(ValueError):
        model.ripple_err_db(f[:1], h[:1], tones, g)                     # one point
    bad = g.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        model.ripple_err_db(f, h, tones, bad)
    with pytest.raises(ValueError):
        model.ripple_err_db(f, np.ones_like(h), tones, g)               # no cut-off


def test_tone_plan_resolves_the_design_ripple():
    """The tones read the design cascade's 0.5100 dB of ripple (tests/test_measure.py) to 0.01 dB,
    in both modes."""
    for fc in (10e6, 20e6):
        tones, _, _, _ = model.fc_record(fc)
        h = np.ones(len(tones), complex)
        for r, q in DESIGN:
            s = 1j * tones / (r * fc)
            h = h / (1 + s / q + s * s)
        from nf import measure
        assert measure.ripple_db(tones, h, measure.cutoff_hz(tones, h)) == pytest.approx(0.5100, abs=0.01)


@pytest.mark.parametrize("sim", model.SIMULATORS)
def test_model_ripple_in_each_simulator(built, sim):
    """The model's ripple from its own record in the 10 MHz mode: the design chain's, read on the
    .ac grid of the same sections, within 0.02 dB."""
    folder, cmds = built
    tones, u, n_settle, n_window = model.fc_record(10e6)
    y, _ = model.run(cmds[sim], folder / sim, u, 0, 6, "rip0")
    g = multitone.gains(u, y, tones, model.STEP_S, n_settle, n_window)
    f = ac_grid()
    h = np.ones(len(f), complex)
    for f0, q, k in sets_of_test()[0]:
        h = h * fit.biquad(f, f0, q, k)
    assert model.ripple_err_db(f, h, tones, g)[2] == pytest.approx(0.0, abs=0.02)
