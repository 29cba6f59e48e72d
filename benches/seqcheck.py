#!/usr/bin/env python3
"""Post script of the seq bench: gb_logic on transistors against the RTL, edge by edge."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = ["v(ckr)", "v(rstn)", "v(cmp)", "v(cal)", "v(skip)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)",
           "v(xlog.state_0)", "v(xlog.state_1)", "v(xlog.ck)", "v(xlog.gclk)"]
MIN_EDGES = 20


class CheckError(Exception):
    pass


def read_data(path):
    """{column: [values]} with 'time' first, from an ngspice wrdata file with one scale."""
    if not os.path.isfile(path):
        raise CheckError(f"no {path}")
    with open(path) as f:
        head = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    if not head or head[0] != "time" or any(c not in head for c in COLUMNS):
        raise CheckError(f"{path}: columns {head[:3]}... are not those of benches/seq.sp")
    try:
        table = [[float(x) for x in r] for r in rows if len(r) == len(head)]
    except ValueError:
        raise CheckError(f"{path}: a value is not a number")
    if len(table) != len(rows) or len(table) < 10:
        raise CheckError(f"{path}: short or garbled rows")
    data = {name: [r[i] for r in table] for i, name in enumerate(head)}
    t = data["time"]
    if any(b < a for a, b in zip(t, t[1:])):
        raise CheckError(f"{path}: time runs backwards")
    return data


def crossings(t, v, level, rising):
    """Interpolated times where v crosses level (upwards if rising)."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            out.append(t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a))
    return out


def at(t, v, when):
    """v at time `when` (linear interpolation; t ascending)."""
    lo, hi = 0, len(t) - 1
    if when <= t[0]:
        return v[0]
    if when >= t[hi]:
        return v[hi]
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    return v[lo] + (v[hi] - v[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def level(x, rail):
    """'1', '0', or 'x' for a value between 20 % and 80 % of the rail."""
    return "1" if x > 0.8 * rail else "0" if x < 0.2 * rail else "x"


def transistor_sequence(data):
    """Per registering edge: (time, RSTN, CMP, STATE, CAL, SKIP, TRIM, latest output crossing)."""
    t = data["time"]
    rail = max(data["v(ckr)"])
    if rail < 0.5:
        raise CheckError(f"CKR never rises above {rail:.3f} V")
    half = rail / 2
    falls = crossings(t, data["v(ckr)"], half, False)
    rises = crossings(t, data["v(ckr)"], half, True)
    outputs = ["v(skip)", "v(xlog.state_1)", "v(xlog.state_0)", "v(cal)",
               "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]
    edges = []
    for k, tf in enumerate(falls):
        later = [r for r in rises if r > tf]
        if later:
            ts = later[0] - 10e-9
        elif k > 0:
            ts = min(t[-1], tf + (tf - falls[k - 1]) * 0.45)
        else:
            ts = t[-1]
        if ts <= tf:
            continue
        bits = [level(at(t, data[c], ts), rail) for c in outputs]
        last = tf
        for c in outputs:
            for x in crossings(t, data[c], half, True) + crossings(t, data[c], half, False):
                if tf < x < ts:
                    last = max(last, x)
        edges.append((tf, level(at(t, data["v(rstn)"], tf), rail), level(at(t, data["v(cmp)"], tf - 5e-9), rail),
                      "".join(bits[0:3]), bits[3], bits[0], "".join(bits[4:9]), last - tf))
    return edges


def hold_margin(data):
    """Least (earliest state-flop change after a ck rise) - (the gclk rise that follows it), s."""
    t = data["time"]
    rail = max(data["v(ckr)"])
    half = rail / 2
    ck = crossings(t, data["v(xlog.ck)"], half, True)
    gclk = crossings(t, data["v(xlog.gclk)"], half, True)
    changes = []
    for c in ["v(xlog.state_0)", "v(xlog.state_1)", "v(skip)"]:
        changes += crossings(t, data[c], half, True) + crossings(t, data[c], half, False)
    margin = None
    for c in ck:
        g = [x for x in gclk if c - 50e-9 < x < c + 200e-9]
        d = [x for x in changes if c < x < c + 1e-6]
        if g and d:
            m = min(d) - g[0]
            margin = m if margin is None else min(margin, m)
    return margin


def rtl_sequence(stimulus, work):
    """The RTL's (STATE, CAL, SKIP, TRIM) after each edge of [(RSTN, CMP)]."""
    stim = os.path.join(work, "seq_stim.txt")
    with open(stim, "w") as f:
        for rstn, cmp in stimulus:
            f.write(f"{rstn} {cmp}\n")
    vvp = os.path.join(work, "tb_seq.vvp")
    for cmd in (["iverilog", "-g2012", "-o", vvp, os.path.join(ROOT, "benches/logic/tb_seq.sv"),
                 os.path.join(ROOT, "rtl/gb_ctrl.sv")],
                ["vvp", "-n", vvp, f"+STIM={stim}"]):
        p = subprocess.run(cmd, capture_output=True, text=True)
        if p.returncode != 0:
            raise CheckError(f"{cmd[0]} failed: {(p.stderr or p.stdout)[-300:]}")
    out = [line.split() for line in p.stdout.splitlines() if line.startswith("edge ")]
    if len(out) != len(stimulus):
        raise CheckError(f"the RTL gave {len(out)} edges for {len(stimulus)}")
    return [(o[2], o[3], o[4], o[5]) for o in out]


def compare(edges, rtl):
    """Edges whose transistor (STATE, CAL, SKIP, TRIM) are not the RTL's."""
    return sum(1 for e, r in zip(edges, rtl) if (e[3], e[4], e[5], e[6]) != r)


def main(argv):
    # seq.dat is in $SIGNOFF_DIR, or in the folder given
    work = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        data = read_data(os.path.join(work, "seq.dat"))
        edges = transistor_sequence(data)
        if len(edges) < MIN_EDGES:
            raise CheckError(f"only {len(edges)} registering edges of CKR (at least {MIN_EDGES} needed)")
        stimulus = []
        for e in edges:
            if "x" in e[1] + e[2]:
                raise CheckError(f"RSTN or CMP between the rails at the edge at {e[0] * 1e6:.3f} us")
            stimulus.append((e[1], e[2]))
        rtl = rtl_sequence(stimulus, work)
        margin = hold_margin(data)
        if margin is None:
            raise CheckError("no clock edge with both gclk and a state change to time the hold margin")
    except CheckError as e:
        print(f"seqcheck: {e}")
        return 1
    print("seqcheck: edge time_us RSTN CMP | state CAL SKIP TRIM (transistors) | RTL")
    for k, (e, r) in enumerate(zip(edges, rtl), 1):
        mark = "" if (e[3], e[4], e[5], e[6]) == r else "  MISMATCH"
        print(f"seqcheck: {k:3d} {e[0] * 1e6:9.3f} {e[1]} {e[2]} | {e[3]} {e[4]} {e[5]} {e[6]} | "
              f"{r[0]} {r[1]} {r[2]} {r[3]}{mark}")
    # edges whose outputs differ from the RTL's, or sit between the rails
    print(f"mismatches = {compare(edges, rtl)}")
    print(f"edges = {len(edges)}")
    print(f"t_out_ns = {max(e[7] for e in edges) * 1e9:.2f}")
    print(f"hold_margin_ns = {margin * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
