#!/usr/bin/env python3
"""Figures of the timing bench (DR-2) from $SIGNOFF_DIR/timing.dat.

  min_phase_t   shortest P1-low, P2-high or rest pulse between pump cycles, over T
  overlap_ns    longest time with P1 and P2 both above VIN/2, after reset release
  gap_ns        longest time with P1 and P2 both below VIN/2 (the non-overlap gaps), after it
  cycles_err    CK periods after reset release whose pump cycles (P1 falls) differ from what the
                logic's SKIP asked for that period (one cycle when low, none when high)
  periods       CK periods judged
A missing file or column, an unparsed line, no reset release or no pump cycle stops it with a
non-zero exit.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from topmeas import MeasureError, column, crossings, read_wrdata, value_at  # noqa: E402


def pulses(t, v, ref, high):
    """(start, end) of each complete pulse of v above (high) or below ref."""
    starts = crossings(t, v, ref, rising=high)
    ends = crossings(t, v, ref, rising=not high)
    out = []
    for s in starts:
        later = [e for e in ends if e > s]
        if later:
            out.append((s, later[0]))
    return out


def longest_both(t, a, b, ref, above):
    """Longest stretch in which a and b are both above (or both below) ref, its ends interpolated
    on whichever signal crossed."""
    best, start = 0.0, None
    for i in range(len(t)):
        if above:
            both = a[i] > ref[i] and b[i] > ref[i]
        else:
            both = a[i] < ref[i] and b[i] < ref[i]
        if both and start is None:
            start = edge_time(t, a, b, ref, i) if i > 0 else t[0]
        elif not both and start is not None:
            best = max(best, edge_time(t, a, b, ref, i) - start)
            start = None
    if start is not None:
        best = max(best, t[-1] - start)
    return best


def edge_time(t, a, b, ref, i):
    """The interpolated crossing between samples i-1 and i of whichever of a, b crossed ref."""
    for v in (a, b):
        x, y = v[i - 1] - ref[i - 1], v[i] - ref[i]
        if (x > 0) != (y > 0) and x != y:
            return t[i - 1] + x / (x - y) * (t[i] - t[i - 1])
    return t[i]


def figures(cols):
    t = column(cols, "time")
    vin = column(cols, "vin")
    rail = column(cols, "vrail")
    ck, p1, p2 = column(cols, "ck"), column(cols, "p1"), column(cols, "p2")
    skip, rstn = column(cols, "skip"), column(cols, "rstn")
    half_vin = [0.5 * x for x in vin]
    half_rail = [0.5 * x for x in rail]

    released = crossings(t, rstn, half_rail, rising=True)
    if not released:
        raise MeasureError("RSTN was never released")
    falls = [f for f in crossings(t, ck, half_vin, rising=False) if f > released[0]]
    if len(falls) < 4:
        raise MeasureError("fewer than four CK periods after reset release")
    gaps = sorted(b - a for a, b in zip(falls, falls[1:]))
    period = gaps[len(gaps) // 2]

    fires = crossings(t, p1, half_vin, rising=False)
    if not [f for f in fires if f > released[0]]:
        raise MeasureError("no pump cycle after reset release")
    errors = 0
    for a, b in zip(falls, falls[1:]):
        asked = 0 if value_at(t, skip, a + 0.35 * (b - a)) > value_at(t, rail, a) / 2 else 1
        ran = sum(1 for f in fires if a <= f < b)
        errors += ran != asked

    lows = [p for p in pulses(t, p1, half_vin, high=False) if p[0] > falls[0]]
    highs = [p for p in pulses(t, p2, half_vin, high=True) if p[0] > falls[0]]
    widths = [e - s for s, e in lows + highs]
    # rest pulses: P1 high between two pump cycles of successive periods
    for (s0, e0), (s1, e1) in zip(lows, lows[1:]):
        if s1 - e0 < 1.5 * period:
            widths.append(s1 - e0)
    if not widths:
        raise MeasureError("no phase pulse to measure")

    # overlaps and gaps from the first judged period on (both phases rest low before the start)
    i0 = next(i for i, x in enumerate(t) if x >= falls[0])
    return {
        "min_phase_t": min(widths) / period,
        "overlap_ns": 1e9 * longest_both(t[i0:], p1[i0:], p2[i0:], half_vin[i0:], above=True),
        "gap_ns": 1e9 * longest_both(t[i0:], p1[i0:], p2[i0:], half_vin[i0:], above=False),
        "cycles_err": errors,
        "periods": len(falls) - 1,
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figs = figures(read_wrdata(os.path.join(run_dir, "timing.dat")))
    except MeasureError as e:
        print(f"timingmeas: {e}")
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
