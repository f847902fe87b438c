"""Trim code search against known monotonic cut-off tables."""
import math

import numpy as np
import pytest

from nf.trim import TrimError, code_margin_lsb, search_code, walk_code


def capacitance_law(code):
    """fc falls as 1/C, C from 0.77 to 1.33 of nominal in 16 steps (code 0 the least)."""
    return 10e6 / (0.77 + code * (1.33 - 0.77) / 15)


def uneven(code):
    """Steps of unequal size, falling: a table with a large step between 7 and 8."""
    return 25e6 - 0.9e6 * code - (3e6 if code >= 8 else 0.0)


class Counted:
    def __init__(self, law):
        self.law, self.calls = law, []

    def __call__(self, code):
        assert isinstance(code, int) and 0 <= code <= 15
        self.calls.append(code)
        return self.law(code)


def nearest(law, target):
    table = [law(c) for c in range(16)]
    return min(range(16), key=lambda c: (abs(table[c] - target), c))


@pytest.mark.parametrize("law", [capacitance_law, uneven])
def test_every_target_gives_the_nearest_code(law):
    lo, hi = law(15), law(0)
    for target in np.linspace(lo * 0.9, hi * 1.1, 401):
        fc = Counted(law)
        code, got, tried = search_code(fc, target)
        assert code == nearest(law, target), target
        assert got == law(code)
        assert len(fc.calls) <= 6 and len(set(fc.calls)) == len(fc.calls)   # cached, at most bits+2
        assert tried == {c: law(c) for c in fc.calls}


def test_unequal_neighbours_in_both_orders():
    f6, f7 = capacitance_law(6), capacitance_law(7)
    near_above = f6 - 0.2 * (f6 - f7)          # nearer fc(6), which is above the target
    near_below = f6 - 0.8 * (f6 - f7)          # nearer fc(7), which is below the target
    assert search_code(capacitance_law, near_above)[0] == 6
    assert search_code(capacitance_law, near_below)[0] == 7
    f14, f15 = capacitance_law(14), capacitance_law(15)
    assert search_code(capacitance_law, f14 - 0.3 * (f14 - f15))[0] == 14
    assert search_code(capacitance_law, f14 - 0.7 * (f14 - f15))[0] == 15


def test_both_ends():
    f0, f1, f15 = capacitance_law(0), capacitance_law(1), capacitance_law(15)
    assert search_code(capacitance_law, f0 * 1.2)[0] == 0        # above the whole range
    assert search_code(capacitance_law, f0 - 0.3 * (f0 - f1))[0] == 0
    assert search_code(capacitance_law, f0 - 0.7 * (f0 - f1))[0] == 1
    assert search_code(capacitance_law, f15 * 0.8)[0] == 15      # below the whole range
    code, fc, _ = search_code(capacitance_law, f15)
    assert (code, fc) == (15, f15)


def test_other_widths():
    law = lambda c: 1e6 / (1 + 0.1 * c)         # noqa: E731
    for target in (1e6, 0.8e6, 0.58e6, 0.3e6):
        code, _, tried = search_code(law, target, bits=3)
        assert code == min(range(8), key=lambda c: abs(law(c) - target))
        assert len(tried) <= 5


def test_failures():
    with pytest.raises(TrimError, match="not finite"):
        search_code(lambda c: math.nan if c == 8 else 10e6 - 1e5 * c, 9.5e6)
    with pytest.raises(TrimError, match="not finite"):
        search_code(lambda c: math.inf, 9e6)
    rising = lambda c: 10e6 + 1e5 * c           # noqa: E731  wrong direction
    with pytest.raises(TrimError, match="does not fall"):
        search_code(rising, 10.5e6)
    with pytest.raises(TrimError, match="does not fall"):
        search_code(lambda c: 10e6 if c < 12 else 9e6, 9.5e6)   # dead low bits: flat steps


# --- the second mode's walk from the first mode's code, and the codes' margin (review DR-29) -----

def twenty(code):
    """A 20 MHz mode whose ratio to the 10 MHz mode is 1.94 (as at ff): its code lies lower."""
    return 1.94 * capacitance_law(code)


@pytest.mark.parametrize("law", [capacitance_law, uneven, twenty])
def test_walk_gives_the_search_code_from_every_start(law):
    lo, hi = law(15), law(0)
    for target in np.linspace(lo * 0.9, hi * 1.1, 97):
        want = search_code(law, target)[0]
        for start in range(16):
            fc = Counted(law)
            code, got, tried = walk_code(fc, target, start)
            assert code == want == nearest(law, target), (target, start)
            assert got == law(code) and tried == {c: law(c) for c in fc.calls}
            assert len(set(fc.calls)) == len(fc.calls)
            assert len(fc.calls) <= abs(code - start) + 2


def test_walk_near_its_start_is_short_in_both_directions():
    f6, f7, f8 = capacitance_law(6), capacitance_law(7), capacitance_law(8)
    fc = Counted(capacitance_law)
    assert walk_code(fc, f7 - 0.3 * (f7 - f8), 6)[0] == 7        # one up: 6, 7, 8 tried
    assert fc.calls == [6, 7, 8]
    fc = Counted(capacitance_law)
    assert walk_code(fc, f6 - 0.2 * (f6 - f7), 8)[0] == 6        # two down: 8, 7, 6 tried
    assert fc.calls == [8, 7, 6]
    fc = Counted(capacitance_law)
    assert walk_code(fc, f6 - 0.8 * (f6 - f7), 8)[0] == 7        # nearer the lower neighbour
    assert walk_code(capacitance_law, capacitance_law(0) * 1.1, 3)[0] == 0      # beyond the ends
    assert walk_code(capacitance_law, capacitance_law(15) * 0.9, 12)[0] == 15


def test_walk_failures():
    with pytest.raises(TrimError, match="not within"):
        walk_code(capacitance_law, 10e6, 16)
    with pytest.raises(TrimError, match="not within"):
        walk_code(capacitance_law, 10e6, -1)
    with pytest.raises(TrimError, match="not finite"):
        walk_code(lambda c: math.nan, 10e6, 5)
    with pytest.raises(TrimError, match="does not fall"):
        walk_code(lambda c: 10e6 + 1e5 * c, 10.25e6, 5)                  # rising: wrong direction
    with pytest.raises(TrimError, match="does not fall"):
        walk_code(lambda c: 10e6 if c < 9 else 9e6, 9.5e6, 6)            # a flat step met on the walk


def test_code_margin_known_answers():
    assert code_margin_lsb([6, 7]) == 6
    assert code_margin_lsb([1, 14]) == 1
    assert code_margin_lsb([14, 1]) == 1
    assert code_margin_lsb([5, 15]) == 0 and code_margin_lsb([15, 5]) == 0
    assert code_margin_lsb([0, 4]) == 0 and code_margin_lsb([4, 0]) == 0
    assert code_margin_lsb([3], bits=3) == 3 and code_margin_lsb([6], bits=3) == 1


@pytest.mark.parametrize("codes", [[], [16], [-1], [6.5], ["6"], [True]])
def test_code_margin_refuses_what_is_not_a_code(codes):
    with pytest.raises((TrimError, TypeError, ValueError)):
        code_margin_lsb(codes)
