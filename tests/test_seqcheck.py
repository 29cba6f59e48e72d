"""Tests of the seq bench's post script (benches/seqcheck.py)."""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import seqcheck  # noqa: E402

RAIL = 0.9


def clock_data(n_periods, period=1e-6, state_of=None):
    """A synthetic seq.dat table: CKR high in the first half of each period, outputs switching
    20 ns after each falling edge to state_of(k) = (STATE, CAL, TRIM) for edge k (1-based)."""
    step = period / 100
    cols = {c: [] for c in ["time"] + seqcheck.COLUMNS}
    for i in range(n_periods * 100 + 1):
        t = i * step
        k = int(t // period)
        phase = (t % period) / period
        cols["time"].append(t)
        cols["v(ckr)"].append(RAIL if phase < 0.5 else 0.0)
        edges_done = k + (1 if phase >= 0.52 else 0)
        state, cal, trim = state_of(edges_done) if state_of and edges_done else ("000", "0", "10000")
        values = {"v(skip)": state[0], "v(xlog.state_1)": state[1], "v(xlog.state_0)": state[2],
                  "v(cal)": cal, "v(t4)": trim[0], "v(t3)": trim[1],
                  "v(t2)": trim[2], "v(t1)": trim[3], "v(t0)": trim[4]}
        for c, bit in values.items():
            cols[c].append(RAIL if bit == "1" else 0.0)
        cols["v(rstn)"].append(RAIL)
        cols["v(cmp)"].append(RAIL if k % 3 == 0 else 0.0)
        cols["v(xlog.ck)"].append(0.0 if phase < 0.5 else RAIL)
        cols["v(xlog.gclk)"].append(0.0 if phase < 0.502 else RAIL)
    return cols


def write(cols, folder):
    path = os.path.join(folder, "seq.dat")
    names = list(cols)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for i in range(len(cols["time"])):
            f.write(" ".join(f"{cols[n][i]:.9g}" for n in names) + "\n")
    return path


class Crossings(unittest.TestCase):
    def test_ramp(self):
        t = [0, 1, 2, 3]
        self.assertEqual(seqcheck.crossings(t, [0, 1, 2, 3], 1.5, True), [1.5])
        self.assertEqual(seqcheck.crossings(t, [0, 1, 2, 3], 1.5, False), [])
        self.assertEqual(seqcheck.crossings(t, [3, 2, 1, 0], 1.5, False), [1.5])

    def test_level(self):
        self.assertEqual(seqcheck.level(0.85, RAIL), "1")
        self.assertEqual(seqcheck.level(0.05, RAIL), "0")
        self.assertEqual(seqcheck.level(0.45, RAIL), "x")


class Sequence(unittest.TestCase):
    def test_samples_each_edge(self):
        states = {1: ("001", "0", "10000"), 2: ("101", "1", "10000"), 3: ("100", "1", "11000")}
        cols = clock_data(4, state_of=lambda k: states.get(k, ("100", "1", "11000")))
        with tempfile.TemporaryDirectory() as d:
            edges = seqcheck.transistor_sequence(seqcheck.read_data(write(cols, d)))
        self.assertEqual(len(edges), 4)
        self.assertEqual([e[3] for e in edges[:3]], ["001", "101", "100"])
        self.assertEqual(edges[1][4], "1")
        self.assertEqual(edges[2][6], "11000")
        self.assertEqual([e[2] for e in edges], ["1", "0", "0", "1"])
        self.assertAlmostEqual(edges[0][0], 0.5e-6, delta=1e-8)

    def test_compare_counts_differences(self):
        edges = [(0, "1", "0", "000", "0", "0", "10000", 0), (1, "1", "1", "001", "0", "0", "10000", 0)]
        same = [("000", "0", "0", "10000"), ("001", "0", "0", "10000")]
        self.assertEqual(seqcheck.compare(edges, same), 0)
        self.assertEqual(seqcheck.compare(edges, [same[0], ("000", "0", "0", "10000")]), 1)
        self.assertEqual(seqcheck.compare(edges, [("000", "0", "0", "10001"), same[1]]), 1)

    def test_hold_margin_is_the_least(self):
        def data(delays):
            # ck rises at 0.5 and 1.5 us, gclk 2 ns later, state_0 toggles `delay` after ck
            grid = [i * 0.1e-9 for i in range(20001)]
            edges = [0.5e-6, 1.5e-6]
            cols = {c: [0.0] * len(grid) for c in seqcheck.COLUMNS}
            cols["time"] = grid
            for i, t in enumerate(grid):
                cols["v(ckr)"][i] = RAIL if (t % 1e-6) < 0.5e-6 else 0.0
                cols["v(xlog.ck)"][i] = RAIL if (t % 1e-6) >= 0.5e-6 else 0.0
                cols["v(xlog.gclk)"][i] = RAIL if (t % 1e-6) >= 0.502e-6 else 0.0
                toggles = sum(1 for e, d in zip(edges, delays) if t >= e + d)
                cols["v(xlog.state_0)"][i] = RAIL if toggles % 2 else 0.0
            return cols

        for delays in ((5e-9, 3e-9), (3e-9, 5e-9)):
            self.assertAlmostEqual(seqcheck.hold_margin(data(delays)), 1e-9, delta=0.2e-9)
        self.assertLess(seqcheck.hold_margin(data((1e-9, 5e-9))), 0)

    def test_missing_or_garbled_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(seqcheck.CheckError):
                seqcheck.read_data(os.path.join(d, "seq.dat"))
            path = os.path.join(d, "seq.dat")
            with open(path, "w") as f:
                f.write("time v(ckr)\n0 0\n1 1\n")
            with self.assertRaises(seqcheck.CheckError):
                seqcheck.read_data(path)
            cols = clock_data(2)
            write(cols, d)
            with open(path) as f:
                lines = f.readlines()
            lines[5] = lines[5].replace(" ", " x", 1)
            with open(path, "w") as f:
                f.writelines(lines)
            with self.assertRaises(seqcheck.CheckError):
                seqcheck.read_data(path)

    def test_main_fails_without_data(self):
        with tempfile.TemporaryDirectory() as d:
            self.assertEqual(seqcheck.main(["seqcheck", d]), 1)


if __name__ == "__main__":
    unittest.main()
