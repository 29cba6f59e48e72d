"""Tests of the logic bench's reading of its own runs (benches/logic.py)."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402


class Count(unittest.TestCase):
    def test_known(self):
        self.assertEqual(logic.count("x\nfailures = 3\ny\n", "failures"), 3)
        self.assertEqual(logic.count("failures = 0\n", "failures"), 0)

    def test_missing_or_twice_fails(self):
        with self.assertRaises(logic.BenchError):
            logic.count("nothing here\n", "failures")
        with self.assertRaises(logic.BenchError):
            logic.count("failures = 1\nfailures = 0\n", "failures")
        with self.assertRaises(logic.BenchError):
            logic.count("failures = x\n", "failures")


if __name__ == "__main__":
    unittest.main()
