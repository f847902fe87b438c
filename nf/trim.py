"""Successive-approximation search of the binary cap trim code for a target cut-off.

Code 0 is the least capacitance, so the highest cut-off; the cut-off falls as the code rises.
"""
import math


class TrimError(ValueError):
    """A simulated cut-off is not finite, or the cut-off does not fall as the code rises."""


def search_code(fc_of_code, target_hz, bits=4):
    """Find the code whose cut-off is nearest target_hz.

    From the MSB down, set the bit and keep it if fc(code) is still above the target; this ends on
    the highest code with fc above the target (or on code 0). That code is then compared with its
    neighbour on the other side of the target, and the one nearer the target is returned (on a tie,
    the one above the target). A target beyond the range returns the end code (0 or 2**bits - 1).
    fc_of_code(code) is called at most bits + 2 times; results are cached in `tried`.

    Returns (code, fc_hz, tried) with tried = {code: fc_hz}. Raises TrimError if a call returns a
    non-finite value, or if the cut-offs tried do not fall strictly as the code rises.
    """
    if bits < 1:
        raise TrimError(f"bits must be at least 1, got {bits}")
    tried = {}

    def fc(code):
        if code not in tried:
            value = float(fc_of_code(code))
            if not math.isfinite(value):
                raise TrimError(f"code {code}: cut-off {value} is not finite")
            tried[code] = value
        return tried[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if fc(trial) > target_hz:
            code = trial
    if fc(code) > target_hz and code + 1 < 2 ** bits:
        fc(code + 1)                    # the neighbour below the target (already tried by the SAR)
    codes = sorted(tried)
    for lo, hi in zip(codes, codes[1:]):
        if not tried[hi] < tried[lo]:
            raise TrimError(f"fc(code {hi}) = {tried[hi]:.6g} Hz is not below fc(code {lo}) = "
                            f"{tried[lo]:.6g} Hz: the cut-off does not fall as the code rises")
    best = code
    nearer_below = code + 1 in tried and target_hz - tried[code + 1] < tried[code] - target_hz
    if tried[code] > target_hz and nearer_below:
        best = code + 1
    return best, tried[best], tried


def walk_code(fc_of_code, target_hz, start, bits=4):
    """Find the code whose cut-off is nearest target_hz, walking one code at a time from start.

    The search of the second mode (review DR-29): its code lies within a code or two of the first
    mode's, so a walk from there takes |step| + 2 calls where search_code takes up to bits + 2.
    From start, the walk goes up while fc is above the target and down while it is below, until the
    target lies between two neighbours tried (or an end code is reached); the nearer of the two is
    returned (on a tie, the one above the target), as search_code does.

    Returns (code, fc_hz, tried) with tried = {code: fc_hz}. Raises TrimError on a start outside
    0..2**bits - 1, a non-finite cut-off, or cut-offs that do not fall strictly as the code rises.
    """
    top = 2 ** bits - 1
    if bits < 1 or int(start) != start or not 0 <= start <= top:
        raise TrimError(f"start code {start} is not within 0..{top}")
    tried = {}

    def fc(code):
        if code not in tried:
            value = float(fc_of_code(code))
            if not math.isfinite(value):
                raise TrimError(f"code {code}: cut-off {value} is not finite")
            tried[code] = value
            codes = sorted(tried)
            for lo, hi in zip(codes, codes[1:]):
                if not tried[hi] < tried[lo]:
                    raise TrimError(f"fc(code {hi}) = {tried[hi]:.6g} Hz is not below fc(code {lo}) = "
                                    f"{tried[lo]:.6g} Hz: the cut-off does not fall as the code rises")
        return tried[code]

    code = int(start)
    if fc(code) > target_hz:
        while code < top and fc(code + 1) > target_hz:
            code += 1
        above, below = code, (code + 1 if code < top else None)
    else:
        while code > 0 and fc(code - 1) <= target_hz:
            code -= 1
        above, below = (code - 1 if code > 0 else None), code
    if above is None:
        best = below
    elif below is None:
        best = above
    else:
        best = below if target_hz - fc(below) < fc(above) - target_hz else above
    return best, tried[best], tried


def code_margin_lsb(codes, bits=4):
    """The least distance, in LSB, of the codes from the ends of 0..2**bits - 1 (review DR-29: each
    corner's codes must land at least one LSB inside, a margin of 1 or more). Raises TrimError on
    no code or a code that is not an integer within the range."""
    codes = list(codes)
    top = 2 ** bits - 1
    if not codes:
        raise TrimError("no code to take a margin of")
    for c in codes:
        if isinstance(c, bool) or int(c) != c or not 0 <= c <= top:
            raise TrimError(f"code {c} is not an integer within 0..{top}")
    return int(min(min(c, top - c) for c in codes))
