#!/usr/bin/env python3
"""Bench `logic_path`: timing margin of the synthesised logic on transistors at a low rail.

gb_logic (the kit's cell netlists, from $SIGNOFF_NETLIST) runs from {vrail} at this corner's process
and temperature through a fixed sequence: three edges of the reset synchroniser, two high decisions,
the five SAR decisions 1 0 1 1 0 (code
10110), then pulse skipping. Its clock is the real comparator clock's shape (high in the third
quarter), CMP changes 0.2 P after each rising edge (the comparator's decision time), and every
output is sampled 0.25 P after each registering (falling) edge, the deadline of SKIP at gb_osc's
latch. P_min, the shortest period at which every sample is right, is found by bisection.

The fastest comparator clock of the die is that of gb_osc at this corner with VIN = 0.50 V (its
supply), from a transistor run of gb_osc here. Prints `margin` = T_ck / P_min, and `p_min_ns`,
`t_ck_ns`; with SIGNOFF_RAILOK_V set (or --railok V), the margin at that rail too (`margin_railok`).
A failed simulation, an unparsed result, or a logic that fails even at the longest period tried
fails the bench (exit 1).
"""
import os
import re
import subprocess
import sys

# (CMP at the edge, TRIM, CAL, SKIP expected after it); edge 0 is the first after reset
SEQUENCE = [
    (0, 16, 0, 0), (0, 16, 0, 0), (0, 16, 0, 0),          # reset synchroniser
    (0, 16, 0, 0), (1, 16, 0, 0), (1, 16, 1, 1),          # RUN, first trip on two highs
    (0, 16, 1, 1),                                       # settle
    (1, 24, 1, 1), (0, 20, 1, 1), (1, 22, 1, 1), (1, 23, 1, 1), (0, 22, 0, 1),  # SAR, MSB first
    (1, 22, 0, 1),                                       # settle, then REG
    (0, 22, 0, 0), (1, 22, 0, 1), (1, 22, 0, 1), (0, 22, 0, 0),
]
FIRST_EDGE = 2          # periods of reset before the first registering edge


class BenchError(Exception):
    pass


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def logic_deck(period, vrail, header, netlist):
    """A deck of gb_logic clocked at `period` (s) from `vrail`, printing each sample."""
    edge_t = lambda k: (FIRST_EDGE + k) * period + 0.75 * period        # registering edges
    tr = min(2e-9, period / 50)
    ck = [(0, 0)]
    for n in range(FIRST_EDGE + len(SEQUENCE) + 1):
        r = n * period + 0.5 * period
        ck += [(r, 0), (r + tr, vrail), (r + 0.25 * period, vrail), (r + 0.25 * period + tr, 0)]
    cmp_pts = [(0, 0)]
    level = 0
    for k, (c, *_rest) in enumerate(SEQUENCE):
        tc = edge_t(k) - 0.05 * period            # 0.2 P after the rising edge
        cmp_pts += [(tc, level * vrail), (tc + tr, c * vrail)]
        level = c
    rst = [(0, 0), (1.5 * period, 0), (1.5 * period + tr, vrail)]
    lines = [f"* logic_path: gb_logic at {vrail} V, period {period:.4g} s",
             f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vrail}",
             # sources drive the inputs through kit inverters (real edges, real drive)
             f"Vck ckb 0 {pwl([(t, vrail - v) for t, v in ck])}",
             f"Vcmp cmpb 0 {pwl([(t, vrail - v) for t, v in cmp_pts])}",
             f"Vrst rstb 0 {pwl([(t, vrail - v) for t, v in rst])}",
             "Xi1 ckb 0 0 vdd vdd ck sky130_fd_sc_hd__clkinv_1",
             "Xi2 cmpb 0 0 vdd vdd cmp sky130_fd_sc_hd__clkinv_1",
             "Xi3 rstb 0 0 vdd vdd rstn sky130_fd_sc_hd__clkinv_1",
             "XL ck rstn cmp t4 t3 t2 t1 t0 cal skip vdd 0 gb_logic",
             # loads: the comparator's trim and CAL inputs, gb_osc's SKIP latch (a few fF each)
             *[f"Cl{n} {n} 0 5f" for n in ("t4", "t3", "t2", "t1", "t0", "cal", "skip")],
             ".control", "set num_threads=1",
             f"tran {period / 50:.4g} {edge_t(len(SEQUENCE) - 1) + 0.3 * period:.6g}"]
    for k in range(len(SEQUENCE)):
        ts = edge_t(k) + 0.25 * period
        for n in ("t4", "t3", "t2", "t1", "t0", "cal", "skip"):
            lines.append(f"meas tran s{k}_{n} find v({n}) at={ts:.6g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_samples(text, vrail):
    """The sampled outputs, as (TRIM, CAL, SKIP) per edge; any missing or mid-rail value fails."""
    vals = {}
    for m in re.finditer(r"^(s\d+_\w+)\s*=\s*([-+0-9.eE]+)", text, flags=re.M):
        vals[m.group(1)] = float(m.group(2))
    out = []
    for k in range(len(SEQUENCE)):
        bits = {}
        for n in ("t4", "t3", "t2", "t1", "t0", "cal", "skip"):
            key = f"s{k}_{n}"
            if key not in vals:
                raise BenchError(f"no sample {key} in the run")
            v = vals[key]
            bits[n] = 1 if v > 0.8 * vrail else 0 if v < 0.2 * vrail else None
        if None in bits.values():
            out.append(None)       # an output between the rails at its deadline: not settled
            continue
        trim = sum(bits[f"t{b}"] << b for b in range(5))
        out.append((trim, bits["cal"], bits["skip"]))
    return out


def sequence_ok(samples):
    return all(s is not None and s == exp[1:] for s, exp in zip(samples, SEQUENCE))


def simulate(deck, work, name):
    path = os.path.join(work, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    p = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    if p.returncode != 0 or "Error" in p.stdout and "rror:" in p.stdout:
        raise BenchError(f"ngspice failed on {name}: {(p.stdout + p.stderr)[-300:]}")
    return p.stdout


def p_min(vrail, header, netlist, work, tag, lo=20e-9, hi=5e-6, steps=8):
    """Shortest period (s) at which the sequence is right, by bisection on a log scale."""
    if not sequence_ok(parse_samples(simulate(logic_deck(hi, vrail, header, netlist), work, f"{tag}_hi"), vrail)):
        raise BenchError(f"gb_logic fails its sequence even at {hi * 1e6:.0f} us at {vrail} V")
    for i in range(steps):
        mid = (lo * hi) ** 0.5
        ok = sequence_ok(parse_samples(simulate(logic_deck(mid, vrail, header, netlist), work, f"{tag}_{i}"), vrail))
        if ok:
            hi = mid
        else:
            lo = mid
    return hi
