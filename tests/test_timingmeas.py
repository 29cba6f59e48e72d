"""Tests of the timing bench's measurement (benches/timingmeas.py) on signals with known answers."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import timingmeas as tm  # noqa: E402

T = 2e-6
DT = T / 200


def synthetic(n=20, skip_of=lambda k: k % 3 == 2, ran_of=None, p2_rise=0.12, p2_fall=0.48,
              release=3.05e-6):
    """CK falls at each k T and rises at 0.6 T; P1 low 0.1-0.5 T and P2 high p2_rise-p2_fall in
    periods that run; SKIP (rail) set for period k just after its CK fall."""
    ran_of = ran_of or (lambda k: not skip_of(k))
    cols = {k: [] for k in ("time", "vin", "vrail", "ck", "p1", "p2", "skip", "rstn")}
    for i in range(int(n * T / DT) + 1):
        t = i * DT
        k, x = int(t // T), (t % T) / T
        run = ran_of(k)
        cols["time"].append(t)
        cols["vin"].append(0.45)
        cols["vrail"].append(0.9)
        cols["ck"].append(0.45 if x >= 0.6 else 0.0)
        cols["p1"].append(0.0 if run and 0.1 <= x < 0.5 else 0.45)
        cols["p2"].append(0.45 if run and p2_rise <= x < p2_fall else 0.0)
        cols["skip"].append(0.9 if (skip_of(k) if x >= 0.05 else skip_of(k - 1)) else 0.0)
        cols["rstn"].append(0.9 if t >= release else 0.0)
    return cols


class Timing(unittest.TestCase):
    def test_known_pulses_and_gaps(self):
        f = tm.figures(synthetic())
        self.assertAlmostEqual(f["min_phase_t"], 0.36, delta=0.006)
        self.assertAlmostEqual(f["gap_ns"], 40.0, delta=12)
        self.assertEqual(f["overlap_ns"], 0.0)
        self.assertEqual(f["cycles_err"], 0)
        self.assertEqual(f["periods"], 17)

    def test_rest_pulse_counts(self):
        # P1 low 0.1-0.5 T in every period: the rest between cycles is 0.6 T, longer than P2's 0.36
        f = tm.figures(synthetic(skip_of=lambda k: False))
        self.assertAlmostEqual(f["min_phase_t"], 0.36, delta=0.006)

    def test_overlap_seen(self):
        # P2 rises 0.03 T before P1 falls: both high for 60 ns
        f = tm.figures(synthetic(p2_rise=0.07))
        self.assertAlmostEqual(f["overlap_ns"], 60.0, delta=12)

    def test_pump_against_skip(self):
        # the pump runs in period 5, which SKIP held, and misses period 9, which it asked for
        ran = lambda k: (k % 3 != 2 or k == 5) and k != 9
        f = tm.figures(synthetic(ran_of=ran))
        self.assertEqual(f["cycles_err"], 2)

    def test_no_release_fails(self):
        with self.assertRaises(tm.MeasureError):
            tm.figures(synthetic(release=1.0))

    def test_missing_column_fails(self):
        cols = synthetic()
        del cols["p2"]
        with self.assertRaises(tm.MeasureError):
            tm.figures(cols)


if __name__ == "__main__":
    unittest.main()
