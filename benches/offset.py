#!/usr/bin/env python3
"""Offset bench of gb_comp: SAR calibration, then thresholds by bisection."""

import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
TEMPLATE = os.path.join(HERE, "offset", "offset.sp")

T_STEP = "20n"      # the whole-circuit bench's largest step
VREF = 0.600        # INN's source
TOL_MV = 0.05       # bisection resolution
T_FIRST = 0.3e-6    # first strobe
EDGE = 5e-9         # input edges of the bench's drivers
T_LOGIC = 30e-9     # CAL and TRIM change this long after CLK falls

# CK period at each process corner's end of the frequency range that matters
PERIOD = {"tt": 2.0e-6, "ss": 3.333e-6, "ff": 0.667e-6}
KIT_CELLS = ["sky130_fd_sc_hd__inv_1"]   # the bench's drivers and loads

ERROR_PATTERNS = re.compile(
    r"(^|\s)error|timestep too small|singular matrix|simulation\(s\) aborted|"
    r"doanalyses|no such vector|not found|cannot|unknown", re.IGNORECASE)


class BenchError(Exception):
    """A simulation, a value or a search that failed: the bench must exit non-zero."""


# ---- measurement parts (plain functions, tested in benches/test_offset.py) ---------------------

def parse_value(text, name):
    """The number that ngspice printed for `print NAME` (`NAME = 1.23e-01`), or BenchError."""
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(name + " = ") or line.startswith(name + " ="):
            field = line.split("=", 1)[1].split()
            if not field:
                break
            try:
                value = float(field[0])
            except ValueError:
                raise BenchError("garbled value for %s: %r" % (name, line))
            if math.isnan(value) or math.isinf(value):
                raise BenchError("value for %s is not a number: %r" % (name, line))
            return value
    raise BenchError("no value printed for %s" % name)


def parse_decision(v_outp, v_outn, vdd):
    """The comparator's decision from its output voltages: 1 when OUTP is high and OUTN low,
    0 the other way round; anything else (missing, both alike, between 30% and 70% of the
    rail) is not a decision and raises BenchError."""
    for v in (v_outp, v_outn, vdd):
        if v is None or not isinstance(v, (int, float)) or math.isnan(v) or math.isinf(v):
            raise BenchError("missing or garbled output voltage")
    if vdd <= 0:
        raise BenchError("rail voltage %g is not positive" % vdd)
    hi, lo = 0.7 * vdd, 0.3 * vdd
    if v_outp > hi and v_outn < lo:
        return 1
    if v_outp < lo and v_outn > hi:
        return 0
    raise BenchError("no decision: OUTP = %.4g V, OUTN = %.4g V at a %.4g V rail"
                     % (v_outp, v_outn, vdd))


def sar_step(code, bit, decision):
    """One SAR step of rtl/gb_ctrl.sv: the bit under trial is dropped when the decision is 0;
    the next lower bit is then put up. Returns (code, next bit, or -1 after bit 0)."""
    if decision not in (0, 1):
        raise BenchError("SAR step needs a decision of 0 or 1, not %r" % (decision,))
    if not 0 <= bit <= 4 or not (code >> bit) & 1:
        raise BenchError("bit %r is not under trial in code %r" % (bit, code))
    if not decision:
        code &= ~(1 << bit)
    if bit > 0:
        code |= 1 << (bit - 1)
    return code, bit - 1


def sar_search(decide):
    """Five decisions MSB first from TRIM = 10000; decide(code) gives OUTP with CAL = 1.
    Returns the final code and the trace [(trial code, decision), ...]."""
    code, bit, trace = 16, 4, []
    while bit >= 0:
        d = decide(code)
        trace.append((code, d))
        code, bit = sar_step(code, bit, d)
    return code, trace


def bisect(decide, lo, hi, tol):
    """Threshold of a monotonic decision (0 below, 1 above) inside [lo, hi] to within tol.
    Returns (threshold, low end moved, high end moved): an end that never moved means the
    threshold may lie outside the bracket."""
    if not hi > lo or not tol > 0:
        raise BenchError("bad bracket [%r, %r] or tolerance %r" % (lo, hi, tol))
    lo_moved = hi_moved = False
    steps = 0
    while hi - lo > tol:
        mid = 0.5 * (lo + hi)
        if decide(mid):
            hi, hi_moved = mid, True
        else:
            lo, lo_moved = mid, True
        steps += 1
        if steps > 60:
            raise BenchError("bisection did not converge")
    return 0.5 * (lo + hi), lo_moved, hi_moved


def threshold(decide, guess, half_width, tol, tries=6):
    """Threshold near guess: bisection in [guess - half_width, guess + half_width]; where an end
    never moved, that end is checked by one decision and the bracket is moved past it."""
    lo, hi = guess - half_width, guess + half_width
    for _ in range(tries):
        thr, lo_moved, hi_moved = bisect(decide, lo, hi, tol)
        if not hi_moved and not decide(hi):       # still 0 at the top: look higher
            lo, hi = hi, hi + 2 * half_width
            continue
        if not lo_moved and decide(lo):           # already 1 at the bottom: look lower
            lo, hi = lo - 2 * half_width, lo
            continue
        return thr
    raise BenchError("no threshold found near %.3f mV" % (guess * 1e3))


# ---- the simulator ----------------------------------------------------------------------------

class Ngspice:
    """One ngspice process in pipe mode; each command's output is read up to a marker line."""

    MARK = "@@gb_offset_done@@"

    def __init__(self, deck, cwd, log):
        self.log = log
        self.proc = subprocess.Popen(["ngspice", "-p", deck], cwd=cwd, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                     text=True, bufsize=1)
        out = self.cmd("echo loaded")
        self.check(out, "loading the deck")

    def cmd(self, line):
        self.proc.stdin.write(line + "\necho " + self.MARK + "\n")
        self.proc.stdin.flush()
        out = []
        while True:
            text = self.proc.stdout.readline()
            if not text:
                raise BenchError("ngspice ended during: %s" % line)
            if text.strip() == self.MARK:
                break
            out.append(text)
        out = "".join(out)
        self.log.write(out)
        return out

    @staticmethod
    def check(out, what):
        for text in out.splitlines():
            if text.startswith("ngspice ") and "->" in text:
                continue          # the prompt echoing a command
            if ERROR_PATTERNS.search(text):
                raise BenchError("%s: %s" % (what, text.strip()))

    def value(self, expr):
        out = self.cmd("print " + expr)
        self.check(out, "print " + expr)
        return parse_value(out, expr)

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait()
        except (BrokenPipeError, OSError):
            self.proc.kill()


def kit_cells(netlist_text):
    """SPICE of the kit cells that the bench names and the run's netlist does not define."""
    have = set(m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text,
                                             re.IGNORECASE | re.MULTILINE))
    need = [c for c in KIT_CELLS if c.lower() not in have]
    if not need:
        return ""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    with open(path) as f:
        lib = f.read()
    out = []
    for cell in need:
        m = re.search(r"^\.subckt\s+%s\s.*?^\.ends.*?$" % re.escape(cell), lib,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not m:
            raise BenchError("kit cell %s not found in %s" % (cell, path))
        out.append(m.group(0))
    return "\n".join(out)


class Bench:
    """Each decision is one transient of two strobes: the first with the last period's CAL and
    code, which then change just after CLK falls, and the second, read before CLK falls again."""

    def __init__(self, ng, vrail, period):
        self.ng, self.vrail, self.period = ng, vrail, period
        self.state = {}
        self.prev = None
        self.decisions = 0
        t1, half = T_FIRST, 0.5 * period
        self.t_change = t1 + half + T_LOGIC
        self.t_read = t1 + period + 0.45 * period
        # the kit inverter makes CLK from the complement
        lo, hi = 0.0, vrail
        points = [(0, hi), (t1, hi), (t1 + EDGE, lo), (t1 + half, lo), (t1 + half + EDGE, hi),
                  (t1 + period, hi), (t1 + period + EDGE, lo)]
        self.set_pwl("vcki", points)

    def set_pwl(self, name, points):
        text = " ".join("%.6g %.6g" % p for p in points)
        if self.state.get(name) != text:
            out = self.ng.cmd("alter @%s[pwl] = [ %s ]" % (name, text))
            self.ng.check(out, "alter " + name)
            self.state[name] = text

    def set_source(self, name, value):
        if self.state.get(name) != value:
            out = self.ng.cmd("alter %s dc = %.9g" % (name, value))
            self.ng.check(out, "alter " + name)
            self.state[name] = value

    def level(self, bit):
        return 0.0 if bit else self.vrail

    def set_logic(self, code, cal):
        old_code, old_cal = self.prev if self.prev else (code, cal)
        tc = self.t_change
        pins = [("vt%di" % k, (old_code >> k) & 1, (code >> k) & 1) for k in range(5)]
        pins.append(("vcali", old_cal, cal))
        for name, a, b in pins:
            va, vb = self.level(a), self.level(b)
            self.set_pwl(name, [(0, va), (tc, va), (tc + EDGE, vb)])

    def decide(self, code, cal, dv):
        if not 0 <= code <= 31:
            raise BenchError("code %r out of range" % code)
        self.set_logic(code, cal)
        self.set_source("vtap", VREF + dv)
        out = self.ng.cmd("tran %s %.6g" % (T_STEP, self.t_read))
        self.ng.check(out, "transient, code %d, dv %.4f mV" % (code, dv * 1e3))
        vp = self.ng.value("v(outp)[length(time)-1]")
        vn = self.ng.value("v(outn)[length(time)-1]")
        rail = self.ng.value("v(pvr)[0]")
        self.ng.cmd("destroy all")
        self.decisions += 1
        self.prev = (code, cal)
        d = parse_decision(vp, vn, rail)
        self.ng.log.write("DECISION code %d cal %d dv_mv %.4f outp %.4f outn %.4f -> %d\n"
                          % (code, cal, dv * 1e3, vp, vn, d))
        return d

    def thr(self, code, guess, half_width, tries=6):
        # hold the code from the period before, as in regulation
        self.prev = (code, 0)
        found = threshold(lambda dv: self.decide(code, 0, dv), guess, half_width, TOL_MV * 1e-3,
                          tries)
        print("offset: threshold at code %d is %.3f mV" % (code, found * 1e3), file=sys.stderr,
              flush=True)
        return found


def run(env):
    out_dir = env["SIGNOFF_DIR"]
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vrail = float(env["SIGNOFF_VRAIL"])
    period = PERIOD[env.get("SIGNOFF_PROCESS", "tt")]
    with open(netlist) as f:
        kit = kit_cells(f.read())
    with open(TEMPLATE) as f:
        deck = f.read()
    deck = (deck.replace("@HEADER@", header).replace("@NETLIST@", netlist)
            .replace("@KITCELLS@", kit))
    deck_path = os.path.join(out_dir, "offset.sp")
    with open(deck_path, "w") as f:
        f.write(deck)
    with open(os.path.join(out_dir, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    with open(os.path.join(out_dir, "offset.log"), "w") as log:
        ng = Ngspice("offset.sp", out_dir, log)
        try:
            b = Bench(ng, vrail, period)
            # calibrate: CAL = 1 from mid code, the period before it already in CAL
            b.prev = (16, 1)
            code, trace = sar_search(lambda c: b.decide(c, 1, 0.0))
            print("offset: SAR %s, code %d" % (trace, code), file=sys.stderr, flush=True)
            lsb0 = 3.0e-3                        # the design LSB, only to place the brackets
            t = {code: b.thr(code, 0.0, 8e-3)}
            t[16] = b.thr(16, t[code] + (16 - code) * lsb0, 64e-3)
            t[15] = b.thr(15, t[16] - lsb0, 4e-3)
            lsb = t[16] - t[15]
            if not lsb > 0:
                raise BenchError("threshold falls from code 15 to 16 (%.3f mV)" % (lsb * 1e3))
            t[14] = b.thr(14, t[15] - lsb, 3e-3)
            t[17] = b.thr(17, t[16] + lsb, 3e-3)
            # the ends lie well past 15.5 LSB where the pair compresses (beyond 100 mV at ss)
            t[0] = b.thr(0, t[16] - 16 * lsb, 16e-3, 12)
            t[1] = b.thr(1, t[0] + lsb, 8e-3, 12)
            t[31] = b.thr(31, t[16] + 15 * lsb, 16e-3, 12)
        finally:
            ng.close()
        log.write("SAR trace %s\n" % trace)

    mid = 0.5 * (t[15] + t[16])
    lsb_near = (t[17] - t[14]) / 3
    return {
        "offset_mv": abs(t[code]) * 1e3,
        "vos_raw_mv": t[16] * 1e3,
        "lsb_mid_mv": (t[16] - t[15]) * 1e3,
        "lsb_low_mv": (t[1] - t[0]) * 1e3,
        "dnl_mid_lsb": abs((t[16] - t[15]) / lsb_near - 1),
        "vos_min_mv": t[0] * 1e3,
        "vos_max_mv": t[31] * 1e3,
        "range_mv": min(t[31] - mid, mid - t[0]) * 1e3,
        "code": code,
        "decisions": b.decisions,
    }


def main():
    try:
        fig = run(os.environ)
    except (BenchError, KeyError, OSError, ValueError) as e:
        print("offset bench failed: %s" % e, file=sys.stderr)
        return 1
    for name in ("offset_mv", "vos_raw_mv", "lsb_mid_mv", "lsb_low_mv", "dnl_mid_lsb",
                 "vos_min_mv", "vos_max_mv", "range_mv"):
        print("%s = %.4f" % (name, fig[name]))
    print("code = %d" % fig["code"])
    print("# %d decisions" % fig["decisions"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
