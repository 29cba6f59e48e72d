"""Tests of the top bench's measurement (benches/topmeas.py) on signals with known answers."""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import topmeas as tm  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
T = 2e-6          # CK period of the synthetic signals
DT = T / 40       # sample step


def every_third(k):
    """SKIP high in one period of three after calibration."""
    return k % 3 == 0


def synthetic(n_periods=100, t_cal_rise=20.1e-6, t_cal_fall=36.1e-6, vout_of=None, p1_runs=None,
              vin=0.45, iin=2e-6, iin_of=None, vin_of=None, tap_of=None, skip_of=every_third):
    """Columns as top.dat has them: CK high in the third quarter, CAL at rail swing, P1 falling at
    the start of each period in which p1_runs(k) is true, SKIP high from CAL's rise to its fall
    and, after it, in each period in which skip_of(k) is true."""
    cols = {k: [] for k in ("time", "vout", "vin", "vref", "tap", "ck", "cal", "p1", "skip",
                            "ipin", "iload")}
    n = int(n_periods * T / DT) + 1
    for i in range(n):
        t = i * DT
        k = int(t // T)
        vo = vout_of(t) if vout_of else 0.9
        cols["time"].append(t)
        cols["vout"].append(vo)
        cols["vin"].append(vin_of(t) if vin_of else vin)
        cols["vref"].append(0.6)
        cols["tap"].append(tap_of(t) if tap_of else 2 / 3 * vo)
        cols["ck"].append(vin if 0.5 <= (t % T) / T < 0.75 else 0.0)
        cols["cal"].append(vo if t_cal_rise <= t < t_cal_fall else 0.0)
        runs = p1_runs(k) if p1_runs else True
        cols["p1"].append(0.0 if (runs and (t % T) / T < 0.25) else vin)
        in_cal = t_cal_rise <= t < t_cal_fall
        cols["skip"].append(vo if in_cal or (t >= t_cal_fall and skip_of(k)) else 0.0)
        cols["ipin"].append(iin_of(t) if iin_of else iin)
        cols["iload"].append(1e-7)
    return cols


def figs(cols):
    return tm.figures(cols, 1e-7)[0]


class Crossings(unittest.TestCase):
    def test_rising_and_falling_differ(self):
        t = [0, 1, 2, 3, 4, 5, 6]
        v = [0, 1, 1, 1, 0, 0, 1]      # up at 0.5 and 5.5, down at 3.5
        self.assertEqual(tm.crossings(t, v, 0.5, rising=True), [0.5, 5.5])
        self.assertEqual(tm.crossings(t, v, 0.5, rising=False), [3.5])

    def test_lengths_must_agree(self):
        with self.assertRaises(tm.MeasureError):
            tm.crossings([0, 1, 2], [0, 1], 0.5, rising=True)


class CycleCount(unittest.TestCase):
    def test_counts_ck_periods_to_window(self):
        # VOUT below the window until 50 us, then inside; CAL falls at 36.1 us
        vout = lambda t: 0.80 if t < 50e-6 else 0.90
        f = figs(synthetic(vout_of=vout))
        # CK rises at 1, 3, 5, ... us: 25 rising edges at or before 50 us
        self.assertEqual(f["cycles_to_window"], 25)
        self.assertEqual(f["ck_periods"], 100)

    def test_cal_later_than_window(self):
        # inside from the start: the count ends where CAL falls (36.1 us -> 18 edges)
        f = figs(synthetic())
        self.assertEqual(f["cycles_to_window"], 18)

    def test_count_ignores_a_gated_p1(self):
        # DR-6: P1 off for 7 periods, then 3 of every 4: the count is still CK's
        runs = lambda k: k >= 7 and k % 4 != 3
        vout = lambda t: 0.80 if t < 50e-6 else 0.90
        f = figs(synthetic(vout_of=vout, p1_runs=runs))
        self.assertEqual(f["cycles_to_window"], 25)

    def test_never_in_window(self):
        # never inside: the count is one more than the periods run, so it cannot pass
        f = figs(synthetic(vout_of=lambda t: 0.80))
        self.assertEqual(f["cycles_to_window"], 101)
        # and with no pump cycle after calibration nothing can be averaged: it fails
        with self.assertRaises(tm.MeasureError):
            figs(synthetic(vout_of=lambda t: 0.80, p1_runs=lambda k: False))

    def test_missing_ck_fails(self):
        cols = synthetic()
        cols["ck"] = [0.0] * len(cols["time"])
        with self.assertRaises(tm.MeasureError):
            figs(cols)
        del cols["ck"]
        with self.assertRaises(tm.MeasureError):
            figs(cols)

    def test_no_calibration_fails(self):
        with self.assertRaises(tm.MeasureError):
            figs(synthetic(t_cal_rise=1.0, t_cal_fall=2.0))


class Deviation(unittest.TestCase):
    def test_excursion_after_cal_counts(self):
        # second review, case 2: inside when CAL falls, three false pulses to 0.958 V, back by 70 us
        def vout(t):
            if 40e-6 <= t < 46e-6:
                return 0.91 + (t - 40e-6) / 6e-6 * 0.048
            if 46e-6 <= t < 70e-6:
                return 0.958 - (t - 46e-6) / 24e-6 * 0.048
            return 0.91
        f = figs(synthetic(vout_of=vout))
        self.assertAlmostEqual(f["vout_dev_mv"], 58.0, delta=0.5)
        # above 0.945 V from 44.4 to 52.5 us: in the window for good after 52.5 us, 26 CK edges
        self.assertEqual(f["cycles_to_window"], 26)

    def test_worst_in_both_orders(self):
        t = [0, 1, 2, 3, 4]
        self.assertAlmostEqual(tm.max_deviation(t, [0.9, 0.93, 0.9, 0.86, 0.9], 0, 0.9), 0.04)
        self.assertAlmostEqual(tm.max_deviation(t, [0.9, 0.86, 0.9, 0.93, 0.9], 0, 0.9), 0.04)
        self.assertAlmostEqual(tm.max_deviation(t, [0.9, 0.95, 0.9, 0.88, 0.9], 0, 0.9), 0.05)
        self.assertAlmostEqual(tm.max_deviation(t, [0.9, 0.88, 0.9, 0.95, 0.9], 0, 0.9), 0.05)


class Efficiency(unittest.TestCase):
    def test_known_efficiency_and_current(self):
        # 100 nA at 0.9 V from 2 uA at 0.45 V: 10 %
        f = figs(synthetic(iin=2e-6))
        self.assertAlmostEqual(f["eff_pct"], 10.0, delta=0.01)
        self.assertAlmostEqual(f["iin_ua"], 2.0, delta=1e-6)
        # after CAL falls at 36.1 us SKIP rises every 6 us from 42 us; the first whole period
        # (42-48 us) settles, so whole periods run from 48 to 198 us (to a sample)
        self.assertEqual(f["eff_periods"], 25)
        self.assertAlmostEqual(f["eff_span_us"], 150.0, delta=0.1)

    def test_recovery_is_not_counted(self):
        # after CAL falls VOUT droops to 0.86 V (inside the window) and the pump runs every period,
        # 6 uA at VIN, until 60 us; then pulse skipping at 2 uA. Measured from window entry, the
        # recovery would count; in steady regulation it is 10 %.
        def vout(t):
            if 36.1e-6 <= t < 60e-6:
                return 0.86 + 0.04 * (t - 36.1e-6) / 23.9e-6
            return 0.90
        iin = lambda t: 6e-6 if t < 60e-6 else 2e-6
        skip = lambda k: k >= 30 and k % 3 == 0
        f = figs(synthetic(vout_of=vout, iin_of=iin, skip_of=skip))
        self.assertAlmostEqual(f["eff_pct"], 10.0, delta=0.01)
        self.assertAlmostEqual(f["iin_ua"], 2.0, delta=1e-6)

    def test_charge_on_the_load_is_not_counted(self):
        # VOUT rising 10 mV over the run on 100 pF: only the sink's power counts
        vout = lambda t: 0.9 + 0.010 * t / 200e-6
        f = figs(synthetic(vout_of=vout, iin=2e-6))
        mean_vout = 0.9 + 0.010 * 123e-6 / 200e-6      # mid-span, 48 to 198 us
        self.assertAlmostEqual(f["eff_pct"], 100 * 1e-7 * mean_vout / 0.9e-6, delta=0.01)

    def test_too_few_periods_leave_it_undecided(self):
        # SKIP rises every 30 us: four whole periods after the settling one, six needed. The
        # other figures stand; efficiency and input current are not given, and a line says why.
        f, notes = tm.figures(synthetic(skip_of=lambda k: k % 15 == 0), 1e-7)
        self.assertNotIn("eff_pct", f)
        self.assertNotIn("iin_ua", f)
        self.assertIn("cycles_to_window", f)
        self.assertEqual(len(notes), 1)
        self.assertIn("not decided", notes[0])

    def test_outside_the_window_at_the_end_leaves_it_undecided(self):
        f, notes = tm.figures(synthetic(vout_of=lambda t: 0.80), 1e-7)
        self.assertNotIn("eff_pct", f)
        self.assertIn("outside the window", notes[0])

    def test_calibration_running_at_the_end_leaves_it_undecided(self):
        cols = synthetic()
        n = len(cols["time"])
        for i in range(n - 200, n):             # CAL rises again for the last 10 us
            cols["cal"][i] = cols["vout"][i]
            cols["skip"][i] = cols["vout"][i]
        f, notes = tm.figures(cols, 1e-7)
        self.assertNotIn("eff_pct", f)
        self.assertIn("CAL is high", notes[0])


class FirstTrip(unittest.TestCase):
    def test_tap_between_last_low_and_first_high_strobe(self):
        # strobes at 15 and 17 us (the third and second before CAL at 20.1 us): 605 and 607 mV
        tap = lambda t: 0.590 + 1000 * t
        f = figs(synthetic(tap_of=tap))
        self.assertAlmostEqual(f["tap_trip_mv"], 6.0, delta=0.05)

    def test_sign_below_vref(self):
        tap = lambda t: 0.570 + 1000 * t
        f = figs(synthetic(tap_of=tap))
        self.assertAlmostEqual(f["tap_trip_signed_mv"], -14.0, delta=0.05)
        self.assertAlmostEqual(f["tap_trip_mv"], 14.0, delta=0.05)

    def test_missing_tap_fails(self):
        cols = synthetic()
        del cols["tap"]
        with self.assertRaises(tm.MeasureError):
            figs(cols)


class InputDip(unittest.TestCase):
    @staticmethod
    def dipping(depth_before, depth_after, late=0.0):
        # a dip in the first eighth of each period, deeper before CAL falls at 36.1 us; and one
        # at 0.6 T, outside the half period that is looked at
        def vin(t):
            x = (t % 2e-6) / 2e-6
            if x < 0.125:
                return 0.45 - (depth_before if t < 36.1e-6 else depth_after)
            if 0.6 <= x < 0.7:
                return 0.45 - late
            return 0.45
        return vin

    def test_worst_dip_after_calibration(self):
        f = figs(synthetic(vin_of=self.dipping(0.050, 0.020)))
        self.assertAlmostEqual(f["vin_dip_mv"], 20.0, delta=0.05)

    def test_late_fall_is_not_a_dip(self):
        f = figs(synthetic(vin_of=self.dipping(0.0, 0.010, late=0.040)))
        self.assertAlmostEqual(f["vin_dip_mv"], 10.0, delta=0.05)

    def test_worst_in_both_orders(self):
        t = [i * 0.1e-6 for i in range(61)]
        a = [0.45 - (0.03 if 5 <= i < 8 else 0.0) - (0.01 if 25 <= i < 28 else 0.0) for i in range(61)]
        b = [0.45 - (0.01 if 5 <= i < 8 else 0.0) - (0.03 if 25 <= i < 28 else 0.0) for i in range(61)]
        ck = [0.5e-6, 2.5e-6, 4.5e-6]
        for v in (a, b):
            self.assertAlmostEqual(tm.worst_dip(t, v, [0.45e-6, 2.45e-6], ck), 0.03)


class CpuTime(unittest.TestCase):
    def log(self, text):
        d = tempfile.mkdtemp()
        path = os.path.join(d, "run.log")
        with open(path, "w") as f:
            f.write(text)
        return path

    def test_last_line_counts(self):
        path = self.log("Total analysis time (seconds) = 2.5\nx\nTotal analysis time (seconds) = 12.25\n")
        self.assertEqual(tm.cpu_seconds(path), 12.25)

    def test_missing_and_garbled(self):
        with self.assertRaises(tm.MeasureError):
            tm.cpu_seconds(self.log("no time here\n"))
        with self.assertRaises(tm.MeasureError):
            tm.cpu_seconds(self.log("Total analysis time (seconds) = fast\n"))
        with self.assertRaises(tm.MeasureError):
            tm.cpu_seconds("/nonexistent/run.log")


class Files(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaises(tm.MeasureError):
            tm.read_wrdata(os.path.join(CASES, "no_such_file.dat"))

    def test_garbled_file(self):
        with self.assertRaises(tm.MeasureError):
            tm.read_wrdata(os.path.join(CASES, "top_garbled.dat"))

    def test_short_line(self):
        with self.assertRaises(tm.MeasureError):
            tm.read_wrdata(os.path.join(CASES, "top_short_line.dat"))

    def test_good_file(self):
        cols = tm.read_wrdata(os.path.join(CASES, "top_small.dat"))
        self.assertEqual(cols["time"], [0.0, 1e-6, 2e-6])

    def test_main_fails_without_waveforms(self):
        with tempfile.TemporaryDirectory() as d:
            os.environ["SIGNOFF_DIR"] = d
            try:
                self.assertEqual(tm.main(), 1)
            finally:
                del os.environ["SIGNOFF_DIR"]


if __name__ == "__main__":
    unittest.main()
