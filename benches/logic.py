#!/usr/bin/env python3
"""Bench `logic`: the self-checking bench of gb_ctrl around the real-number model, and the reset test.

Compiles benches/logic/tb_ctrl.sv with model/gb_model.sv and rtl/gb_ctrl.sv in Icarus, runs it once
for each comparator offset of a sweep across the trim range (-45 to +45 mV, 31 values, with and
without comparator noise), and sums the failed checks. Then runs benches/logic/tb_reset.sv on the RTL
and on the synthesised netlist (build/logic/gb_ctrl.v, made by `make logic`) with the kit's functional
cell models, and sums the unknown outputs. Prints `failures = N` and `reset_unknown = N`.
A compile error, a crash, or a run that does not print its count is a failure of the bench (exit 1).
Works in $SIGNOFF_DIR (or build/logic/bench when run by hand).
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HD = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")


class BenchError(Exception):
    pass


def run(cmd, cwd):
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    if p.returncode != 0:
        raise BenchError(f"{' '.join(cmd[:2])} failed ({p.returncode}): {(p.stderr or p.stdout)[-400:]}")
    return p.stdout


def count(text, name):
    """The integer printed as `name = N`; exactly one such line must be there."""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise BenchError(f"the run printed {len(found)} lines '{name} = N'")
    return int(found[0])


def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/logic/bench")
    os.makedirs(work, exist_ok=True)
    src = lambda p: os.path.join(ROOT, p)
    try:
        run(["iverilog", "-g2012", "-o", "tb_ctrl.vvp", src("benches/logic/tb_ctrl.sv"),
             src("model/gb_model.sv"), src("rtl/gb_ctrl.sv")], work)
        failures = 0
        cases = 0
        offsets = [-0.045 + 0.003 * k for k in range(31)]
        for noise, seed in ((0.0, 1), (0.3e-3, 7)):
            for vos in offsets:
                out = run(["vvp", "-n", "tb_ctrl.vvp", "+VOUT0=0.8", "+T_END=300e3",
                           f"+VOS={vos:.6f}", f"+NOISE={noise:g}", f"+SEED={seed}"], work)
                n = count(out, "failures")
                if n:
                    print(f"logic: offset {1e3 * vos:+.1f} mV, noise {1e3 * noise:.1f} mV: {n} failed checks")
                failures += n
                cases += 1
        print(f"logic: {cases} runs of the self-checking bench")
        unknown = 0
        run(["iverilog", "-g2012", "-o", "rst_rtl.vvp", src("benches/logic/tb_reset.sv"), src("rtl/gb_ctrl.sv")], work)
        unknown += count(run(["vvp", "-n", "rst_rtl.vvp"], work), "reset_unknown")
        netlist = src("build/logic/gb_ctrl.v")
        if not os.path.isfile(netlist):
            raise BenchError("no synthesised netlist build/logic/gb_ctrl.v (run make logic)")
        run(["iverilog", "-g2012", "-DGATE", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "rst_gate.vvp",
             src("benches/logic/tb_reset.sv"), netlist, os.path.join(HD, "primitives.v"),
             os.path.join(HD, "sky130_fd_sc_hd.v")], work)
        unknown += count(run(["vvp", "-n", "rst_gate.vvp"], work), "reset_unknown")
        print("logic: reset test run on the RTL and on the synthesised netlist")
    except BenchError as e:
        print(f"logic: {e}", file=sys.stderr)
        print(f"logic: {e}")
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
