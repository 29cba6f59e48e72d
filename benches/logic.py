#!/usr/bin/env python3
"""Bench `logic`: the self-checking bench of gb_ctrl around the real-number model, and the reset test.

Compiles benches/logic/tb_ctrl.sv with model/gb_model.sv and rtl/gb_ctrl.sv in Icarus, runs it once
for each comparator offset of a sweep across the trim range (-45 to +45 mV, 31 values, with and
without comparator noise), and sums the failed checks. Then runs benches/logic/tb_reset.sv on the RTL
and on the synthesised netlist (build/logic/gb_ctrl.v, made by `make logic`) with the kit's functional
cell models, and sums the unknown outputs. Last, runs benches/logic/tb_recover.sv on the netlist:
each state code and each one-bit flip of each legal state, with CMP held at 0 and at 1, must be
back in a legal state within three edges. Prints `failures = N`, `reset_unknown = N` and
`unrecovered = N`.
A compile error, a crash, or a run that does not print its count is a failure of the bench (exit 1).
Works in $SIGNOFF_DIR (or build/logic/bench when run by hand).
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HD = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")


# the flops of gb_ctrl by the net on their Q pin, in the bit order of tb_recover.sv: the state
# register (SKIP is its bit 2), the trim, and the reset synchroniser (its last stage is rst_n)
FLOPS = ["state[0]", "state[1]", "SKIP",
         "TRIM[0]", "TRIM[1]", "TRIM[2]", "TRIM[3]", "TRIM[4]",
         "sync[0]", "rst_n"]
STATE_BITS = 3
RELEASED = {"TRIM[4]": 1, "sync[0]": 1, "rst_n": 1}
RELEASE_EDGES = 2


class BenchError(Exception):
    pass


def flops(netlist):
    """{Q net: (cell instance, cell type)} for each flop, and the net on the clock gate's enable.

    Every flop of FLOPS must be there once and no other flop: a renamed or re-encoded state
    register fails the bench."""
    found = {}
    gate = None
    for m in re.finditer(r"^\s*(sky130_fd_sc_hd__(\w+))\s+(\S+)\s*\((.*?)\);", netlist, flags=re.M | re.S):
        cell, kind, inst, pins = m.groups()
        if kind.startswith("dlclkp"):
            enable = re.search(r"\.GATE\(\s*(\S+?)\s*\)", pins)
            if gate or not enable:
                raise BenchError("not one clock gate with a GATE pin in the netlist")
            gate = enable.group(1)
        elif kind.startswith("df"):
            q = re.search(r"\.Q\(\s*(\S+?)\s*\)", pins)
            if not q or not re.search(r"\.D\(", pins):
                raise BenchError(f"flop {inst} without a D or Q pin")
            name = q.group(1).lstrip("\\")
            if name not in FLOPS or name in found:
                raise BenchError(f"flop {inst} drives {name}, not one of the registers of gb_ctrl")
            found[name] = (inst, cell)
    missing = [n for n in FLOPS if n not in found]
    if missing:
        raise BenchError(f"no flop drives {', '.join(missing)} (state register re-encoded?)")
    if not gate:
        raise BenchError("no clock gate in the netlist")
    return found, gate


def ref(inst):
    """A hierarchical reference to an instance or net of the netlist inside tb_recover's dut."""
    return "dut." + (inst if re.fullmatch(r"[A-Za-z_]\w*", inst) else "\\" + inst + " ")


def recover_map(netlist):
    """The text of recover_map.svh for tb_recover.sv."""
    found, gate = flops(netlist)
    n = len(FLOPS)
    released = sum(RELEASED.get(name, 0) << k for k, name in enumerate(FLOPS))
    lines = [f"localparam int NREG = {n};",
             f"localparam int NSTATE = {STATE_BITS};",
             "localparam int STATE_LSB = 0;",
             f"localparam logic [NREG-1:0] STATE_MASK = {n}'d{(1 << STATE_BITS) - 1};",
             f"localparam logic [NREG-1:0] RELEASED = {n}'d{released};",
             f"localparam int RELEASE_EDGES = {RELEASE_EDGES};",
             "task force_regs(input logic [NREG-1:0] v);",
             f"  force {ref(gate)} = 1'b1;"]
    lines += [f"  if (v[{k}]) force {ref(found[name][0])}.D = 1'b1; else force {ref(found[name][0])}.D = 1'b0;"
              for k, name in enumerate(FLOPS)]
    lines += ["endtask", "task release_regs();", f"  release {ref(gate)};"]
    lines += [f"  release {ref(found[name][0])}.D;" for name in FLOPS]
    lines += ["endtask", "function logic [NREG-1:0] read_regs();",
              "  return {" + ", ".join(f"{ref(found[name][0])}.Q" for name in reversed(FLOPS)) + "};",
              "endfunction"]
    return "\n".join(lines) + "\n"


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
        with open(netlist) as f:
            text = recover_map(f.read())
        with open(os.path.join(work, "recover_map.svh"), "w") as f:
            f.write(text)
        run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-I", work, "-o", "recover.vvp",
             src("benches/logic/tb_recover.sv"), netlist, os.path.join(HD, "primitives.v"),
             os.path.join(HD, "sky130_fd_sc_hd.v")], work)
        out = run(["vvp", "-n", "recover.vvp"], work)
        for line in out.splitlines():
            if line.startswith("tb_recover:"):
                print("logic: " + line[len("tb_recover: "):])
        unrecovered = count(out, "unrecovered")
        count(out, "recovery_cases")
    except BenchError as e:
        print(f"logic: {e}", file=sys.stderr)
        print(f"logic: {e}")
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")
    print(f"unrecovered = {unrecovered}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
