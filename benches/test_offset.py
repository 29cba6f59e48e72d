"""Tests of the offset bench's measurement parts (benches/offset.py) on answers known by hand.

Run with `python3 -m pytest benches/test_offset.py` or `python3 benches/test_offset.py`.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import offset  # noqa: E402


def raises(fn, *args):
    try:
        fn(*args)
    except offset.BenchError:
        return True
    return False


def comparator(vos, lsb, cal_shift=0.0):
    """A model comparator: threshold (code - 15.5) * lsb + vos, less half an LSB in CAL."""
    def thr(code):
        return (code - 15.5) * lsb + vos - cal_shift
    return thr


# ---- parse_decision --------------------------------------------------------------------------

def test_decision_levels():
    assert offset.parse_decision(0.90, 0.00, 0.9) == 1
    assert offset.parse_decision(0.001, 0.899, 0.9) == 0
    # the rail's level counts, not an absolute one: 0.5 V is high at a 0.6 V rail, not at 0.9 V
    assert offset.parse_decision(0.5, 0.05, 0.6) == 1
    assert raises(offset.parse_decision, 0.5, 0.05, 0.9)


def test_decision_garbled():
    assert raises(offset.parse_decision, 0.45, 0.45, 0.9)      # metastable
    assert raises(offset.parse_decision, 0.9, 0.9, 0.9)        # both high: not a decision
    assert raises(offset.parse_decision, None, 0.0, 0.9)       # missing
    assert raises(offset.parse_decision, float("nan"), 0.0, 0.9)
    assert raises(offset.parse_decision, 0.9, 0.0, 0.0)        # no rail


# ---- parse_value ------------------------------------------------------------------------------

def test_value_known():
    text = "ngspice 12 -> print v(outp)[length(time)-1]\nv(outp)[length(time)-1] = 8.995e-01\n"
    assert abs(offset.parse_value(text, "v(outp)[length(time)-1]") - 0.8995) < 1e-12


def test_value_missing_or_garbled():
    assert raises(offset.parse_value, "ngspice 3 -> print v(x)\n", "v(x)")
    assert raises(offset.parse_value, "v(x) = abc\n", "v(x)")
    assert raises(offset.parse_value, "v(x) = nan\n", "v(x)")
    assert raises(offset.parse_value, "v(x) =\n", "v(x)")


# ---- SAR --------------------------------------------------------------------------------------

def test_sar_step_rtl():
    # the RTL: trial bit 4 of 10000; a 0 drops it and puts up bit 3
    assert offset.sar_step(16, 4, 0) == (8, 3)
    assert offset.sar_step(16, 4, 1) == (24, 3)
    assert offset.sar_step(25, 0, 0) == (24, -1)
    assert offset.sar_step(25, 0, 1) == (25, -1)
    assert raises(offset.sar_step, 16, 3, 1)       # bit 3 is not under trial in 10000
    assert raises(offset.sar_step, 16, 4, 2)       # not a decision


def test_sar_known_answers():
    # with CAL the threshold is (code - 16) * lsb + vos; OUTP = 1 while it is below zero, so the
    # SAR ends at the largest code whose threshold is below zero: code = 16 + ceil(-vos/lsb) - 1
    lsb = 3.0e-3
    for vos, want in ((0.0, 15), (1.0e-3, 15), (-1.0e-3, 16), (-7.6e-3, 18), (10.2e-3, 12),
                      (-100e-3, 31), (100e-3, 0)):
        thr = comparator(vos, lsb, cal_shift=0.5 * lsb)
        code, trace = offset.sar_search(lambda c: 1 if thr(c) < 0 else 0)
        assert code == want, (vos, code, want)
        assert len(trace) == 5 and trace[0][0] == 16
        # in regulation (no CAL shift) the residual is within half an LSB
        if 0 < code < 31:
            assert abs(comparator(vos, lsb)(code)) <= 0.5 * lsb + 1e-12


def test_sar_swapped_sign_fails_the_residual():
    # a comparator wired the wrong way round (decision 1 above the threshold) runs to an end code
    lsb, vos = 3.0e-3, 4.0e-3
    thr = comparator(vos, lsb, cal_shift=0.5 * lsb)
    code, _ = offset.sar_search(lambda c: 1 if thr(c) > 0 else 0)
    assert abs(comparator(vos, lsb)(code)) > 0.5 * lsb


# ---- bisection and threshold -------------------------------------------------------------------

def test_bisect_known():
    for true in (-12.345e-3, 0.0, 0.021e-3, 30.0e-3):
        thr, lo_moved, hi_moved = offset.bisect(lambda v: 1 if v > true else 0,
                                                -64e-3, 64e-3, 0.05e-3)
        assert abs(thr - true) <= 0.05e-3
        assert lo_moved or hi_moved


def test_threshold_outside_the_bracket():
    # the first bracket misses the threshold on either side: it must be moved, not clipped
    for true in (25.0e-3, -25.0e-3):
        calls = []
        def decide(v, true=true):
            calls.append(v)
            return 1 if v > true else 0
        thr = offset.threshold(decide, 0.0, 4e-3, 0.05e-3)
        assert abs(thr - true) <= 0.05e-3, (thr, true)


def test_threshold_factor_two_and_order():
    # tight enough to catch a factor of 2 and a swapped edge
    lsb = 3.0e-3
    t15 = offset.threshold(lambda v: 1 if v > comparator(0.0, lsb)(15) else 0, 0, 8e-3, 0.05e-3)
    t16 = offset.threshold(lambda v: 1 if v > comparator(0.0, lsb)(16) else 0, 0, 8e-3, 0.05e-3)
    assert abs((t16 - t15) - lsb) <= 0.1e-3
    assert abs((t16 - t15) - 2 * lsb) > 1e-3
    assert t16 > t15


def test_threshold_no_answer_fails():
    # a decision that never changes (a dead comparator) must fail
    assert raises(offset.threshold, lambda v: 0, 0.0, 4e-3, 0.05e-3)
    assert raises(offset.threshold, lambda v: 1, 0.0, 4e-3, 0.05e-3)
    assert raises(offset.bisect, lambda v: 0, 1.0, -1.0, 0.05e-3)


if __name__ == "__main__":
    failed = 0
    tests = [v for k, v in sorted(globals().items()) if k.startswith("test_") and callable(v)]
    for t in tests:
        try:
            t()
        except AssertionError as e:
            failed += 1
            print("FAIL %s %s" % (t.__name__, e))
    print("%d passed, %d failed" % (len(tests) - failed, failed))
    sys.exit(1 if failed else 0)
