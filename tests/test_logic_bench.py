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


def netlist(flops, gates=1):
    """A small Yosys-style netlist: one dfrtp_1 driving each net of `flops`, and `gates` clock gates."""
    cells = [f"  sky130_fd_sc_hd__dlclkp_1 _g{k}_ (\n    .CLK(ck),\n    .GATE(en{k}),\n    .GCLK(gclk)\n  );"
             for k in range(gates)]
    for k, name in enumerate(flops):
        q = name if name in ("SKIP", "rst_n") else "\\" + name + " "
        cells.append(f"  sky130_fd_sc_hd__dfrtp_1 _{k}_ (\n    .CLK(ck),\n    .D(d{k}),\n    .Q({q}),\n    .RESET_B(r)\n  );")
    return "module gb_ctrl(CLK);\n" + "\n".join(cells) + "\nendmodule\n"


class Flops(unittest.TestCase):
    def test_known_netlist(self):
        found, gate = logic.flops(netlist(logic.FLOPS))
        self.assertEqual(gate, "en0")
        self.assertEqual(found["SKIP"][0], "_2_")
        self.assertEqual(found["rst_n"][0], f"_{len(logic.FLOPS) - 1}_")
        text = logic.recover_map(netlist(logic.FLOPS))
        self.assertIn("force dut.en0 = 1'b1;", text)
        self.assertIn("localparam int NREG = 10;", text)
        # released: TRIM[4] and the two synchroniser flops set
        self.assertIn("RELEASED = 10'd896;", text)

    def test_reencoded_or_missing_state_fails(self):
        renamed = [("state_onehot[0]" if n == "state[0]" else n) for n in logic.FLOPS]
        with self.assertRaises(logic.BenchError):
            logic.flops(netlist(renamed))
        with self.assertRaises(logic.BenchError):
            logic.flops(netlist(logic.FLOPS[1:]))
        with self.assertRaises(logic.BenchError):
            logic.flops(netlist(logic.FLOPS + ["state[0]"]))

    def test_clock_gate_count(self):
        with self.assertRaises(logic.BenchError):
            logic.flops(netlist(logic.FLOPS, gates=0))
        with self.assertRaises(logic.BenchError):
            logic.flops(netlist(logic.FLOPS, gates=2))


if __name__ == "__main__":
    unittest.main()
