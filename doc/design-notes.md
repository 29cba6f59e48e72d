# gemboost design notes

Each design failure met, as symptom, cause and fix; and each attempt at a missed limit with its
figure. Figures name the run that made them and say whether they come from the model, the schematic
or an extracted layout.

## Logic and flow

- **The stock flow's setup slack was -4.06 ns on an output path** (`signoff sim signoff/gemboost.toml
  flow`, first SDC). Cause: the flow writes its SDC after global routing without the clock's
  waveform, so the comparator clock (high for the quarter Q2) became a half-period clock, and the
  outputs' budget, given against the rising edge, shrank from 0.25 T to nothing. Fix: every port
  budget is given against the falling edge, where gb_ctrl registers, so it does not depend on the
  waveform (`flow/constraint.sdc`).
- **Yosys stopped on `soft` and `inside` in the model.** Both are SystemVerilog keywords; renamed.
- **The first landing's logic lost itself (DR-13).** Symptom: in `top`, SKIP high with CAL low for
  good at typical, and a trim stepping with CAL low at fast_hot. Cause: Yosys re-encoded the state
  one-hot and dropped the default branch (27 of 32 codes with no exit), the RTL's own default went
  to RUN with SKIP = 1, which RUN never cleared, the RUN flop sat behind its own clock inverter,
  RSTN released on whatever edge came first, and a new calibration kept the old SAR bits. Fix:
  `synth -nofsm`, so the state register is kept as written; SKIP is bit 3 of the state register,
  every unused code goes to RUN (0000), and RUN, RUNH and the unused codes load TRIM = 10000 through
  the clock gate, which is closed only in SET2 and REG. Each step inside calibration changes one
  bit of bits 2:0, so the decoded CAL is a two-level function that cannot glitch. The clock is CLK
  through one clkinv_1, then a clkbuf_1 to the seven ungated flops and a dlclkp_1 to the five trim
  flops, both two stages from the inverter. Reset is asserted at once and released by a
  three-flop synchroniser (RSTN is its first D, so no tie cell). The result is 46 cells (557
  MOSFETs, 340 of them in the 12 flops), against 53 cells and 713 MOSFETs before (`make logic`).
- **The recovery test** (`signoff sim signoff/gemboost.toml logic`, gate level with the kit's
  functional models) finds 130 legal states by a search from reset over both CMP values, then
  starts 3152 cases (every code of the state register, every one-bit flip of every legal state, CMP
  held at 0 and at 1): 0 are outside a legal state after three edges, and 0 hold SKIP high for
  more than eight edges with CMP at 0. The same test counted 238 unrecovered cases when the default
  branch kept its code, and 812 when REGH could not leave itself (scratch runs on mutated RTL).
- **Flow** (`signoff sim signoff/gemboost.toml flow`): setup slack 29.787 ns, hold slack 0.1201 ns,
  0 routing violations with the new netlist.
- **gb_osc, gb_lvl, gb_rstup and gb_logic on transistors** (`signoff sim signoff/gemboost.toml seq
  --corner typical`, schematic, with this landing's gb_osc and gb_lvl): 59 registering edges from
  enable, 0 mismatches against the RTL, the SAR ends at 10110 as the pattern answers. The earliest
  state-flop change comes 6.36 ns after the gated clock's edge, so the SAR flops cannot take a new
  state on the edge that makes it, and all outputs settle within 23 ns of CKR falling. The first
  CKR falling edge comes 0.3 us after enable, 6.6 us before the second (gb_osc's start); the
  synchroniser takes it as one of its three edges.
- **At fast_hot the seq bench disagreed with the RTL** (305 of 317 edges, this landing's first
  run). Cause: a time-step artefact of the combined deck, not the circuit. In every case a kit
  flop's master latch jumped to its other state within one step of 2-3 ns that followed steps of
  6-10 ns, at one of gb_osc's slow ring edges (its ring and tap nodes moving tens of mV a step).
  The flop's clock pins, D and RESET_B stayed steady, VDDH and ground are ideal sources in the
  deck, and three identical trim flops in the same state jumped in the same step. Where it happens
  moves with the numerics. Scratch runs of the seq deck at fast_hot to 8-12 us, with this landing's
  clock path, put the first jump at 7.40 us (trapezoidal) and 7.26 us (Gear), and none with a
  charge tolerance (chgtol) of 1e-15 or 1e-16. With wip-clock's gb_osc and gb_lvl and the first
  logic, to 40 us: 3 jumps with a 10 ns maximum step and chgtol 1e-15 (Sparse or KLU, at the same
  times), 4 with 5 ns, 1 or 2 with chgtol 1e-16, Gear or a 0.5 fF shunt on every node, and none
  with 2 ns (none in 90 us either). Fix: the seq deck keeps its maximum step at 2 ns, with KLU.
- **The logic still dominated the CPU time of a bench.** The seq bench (180 us, 59 CK periods,
  10 ns maximum step) took 272 CPU s with gb_logic and 57.9 s with it replaced by its loads (both
  at typical, `/usr/bin/time` around the run), with about the same number of time points (22340
  and 21701): the cost is the evaluation of its 557 MOSFETs at every step, about 3.6 CPU s a
  period at this step limit.
- **Fewer flops and cells (second pass).** The state register is three bits, SKIP its bit 2 (RUN
  000, RUNH 001, SET1 101, SAR 100, SET2 110, REGH 111, REGL 011; 010 goes to RUN). One SAR code
  covers all five decisions: the trial bit is the trim's lowest set bit, which takes the decision
  while the bit below becomes the trial. The last decision is the one on bit 0, or on none for a
  trim of 00000 after a flip, so calibration ends within five decisions from any trim. The
  synchroniser is two flops, so the logic leaves reset on the second clean edge and then needs two
  more high decisions before it can act. The result is 38 cells, 463 MOSFETs, 284 of them in 10
  flops (`make logic`), against 46 cells, 557 and 340 in 12. The trim flops keep their reset:
  the reset test checks every output with CLK still unknown, which a flop without reset fails.
- **Recovery and flow with the new netlist** (`signoff sim signoff/gemboost.toml logic` and
  `... flow`): 0 failures, 0 unknown outputs, 130 legal states, 2616 cases and 0 unrecovered, 0
  held longer than one calibration; the test has teeth (a scratch mutant whose SAR ends only on
  bit 0 left 12 cases unrecovered, 6 of them held). Flow setup slack 27.973 ns, hold slack 0.0833
  ns, 0 routing violations.
- **CPU of the logic on transistors** (scratch copies of the seq deck at typical that print the
  transient's CPU time at the first CKR edge and at the end, with gb_logic, with the first
  landing's gb_logic, and with its loads instead; KLU). Over the 21 clocked periods, at a 10 ns
  maximum step: 47.9 s with this gb_logic (periods of 1.72 us), 49.4 s with the first one and
  12.3 s with its loads (both 1.30 and 1.28 us). Per simulated us the logic alone costs 0.86 s,
  against 1.34 s for the first one, so about 1.5 s a period at 1.72 us. At a 3 ns maximum step it
  costs 1.19 s/us (68.2, 71.1 and 18.5 s), about 2.0 s a period. The two period lengths are
  gb_osc's: its first CK edge came at 14.2 us with this logic and at 3.6 us in the other two runs,
  and its ring stayed about 30 % slower after the late start, with the same SKIP (low) until the
  first edge.

- **The seq bench runs only its pattern (second pass).** The CMP table holds the synchroniser's
  two edges, RUN with a single high (no trip), two highs, SET1, the SAR answers 1 0 1 1 0, SET2
  and seven edges of REG, and the run stops (ngspice `stop when`) at the 22nd CKR rising edge, once
  the 21st registering edge has settled. The maximum step is 3 ns: in the scratch runs above (the
  first logic, wip-clock's clock path, fast_hot, to 90 us) 2, 3 and 4 ns left every flop alone and
  5 ns gave four jumps in 40 us. `top` runs with a 20 ns maximum step, so its logic may meet the
  same jumps. Figures from `signoff sim signoff/gemboost.toml seq --corner CORNER` (schematic,
  wip-clock's gb_osc and gb_lvl of fea6098, `/usr/bin/time` around the run):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| mismatches (of 21 edges) | 0 | 0 | 0 |
| first registering edge (us) | 15.05 | 98.26 | 6.59 |
| run ends (us) | 50.4 | 177.3 | 38.8 |
| t_out_ns, latest output after CKR falls | 20.3 | 315 | 3.75 |
| hold_margin_ns | 5.24 | 90.9 | 1.06 |
| CPU s | 131.5 | 259.3 | 121.6 |

  The SAR ends at 10110 at every corner, as the pattern answers. At slow_cold the outputs settle
  315 ns after CKR falls (CAL, one gate after the state flops, whose clock-to-Q is about 100-125 ns at ss,
  0 C, 0.855 V): more than the tens of ns of the clock contract, though within the 0.15 T before
  gb_osc's SKIP latch closes.

## Clock generation, level shift and reset (gb_osc, gb_lvl, gb_rstup)

Figures from `signoff sim` of the benches named, or from scratch runs of the same decks, on the
schematic. gb_rstup works at every corner (t_fall_us 2.2, 5.6 and 2.8 us at typical, slow_cold and
fast_hot, first landing).

### Clock generation and level shift

gb_osc runs everything but its phase drivers' outputs on an internal rail v2 of about 2 VIN: a PTAT
reference (I = n Vt ln 2 / R, R an xhigh poly resistor of 1900 um), a five-stage ring starved by it,
the release logic, the SKIP latch, the pump window and the phase commands. A doubler clocked by the
ring keeps v2 up (its switches are gated by windows of the ring, see the fifth pass below), and a
cross-coupled one on P1 and P2 refills it while the pump runs. On EN
a 3 pF capacitor from a VIN-level kick node to v2 lifts v2 to about 1.7 VIN before anything runs
from it. Once the kick node is most of the way to VIN, a VIN inverter and a level-up to v2 release
the ring from its held state, and a start-up leg pulls the
reference's PMOS side until its NMOS side carries about 1/700 of it (once). The leg's current is
limited by a long NMOS gated at VIN and a longer one gated at v2, so that the reference overshoots
little. A mirror of the
reference then charges 130 fF to an inverter's threshold (snapped by a feedback PMOS), and a D flop
takes ready as r1 falls, so that the first CK pulse is whole. Every latch is cleared while EN is
low: main by enb (and the release NAND by en2), the D flop's master and slave by the leg's reset,
the SKIP latch until ready. Stage 1 of the ring is the fastest, and the contract's timing comes from the taps r0
and r1 (T/2 - d1 each, about 0.42 T):

| Event | Taps | Time after CK falls |
|---|---|---|
| SKIP latch closes | r1 falls | about 0.08 T |
| Pump window (P1 low, P2 high) | r1 low, r0 high | 0.08 T to 0.5 T |
| CK rises (strobe) | r1 high, r0 low | 0.58 T |

P2 rises a short starved delay after the window opens and falls after it closes, and P1 rises a
short starved delay after P2 falls. Both phase drivers are NMOS only: the pull-up's gate is
bootstrapped from P itself, and the pull-down's gate is charged to v2 and lifted by VIN through a
32 fF capacitor. RAILOK and OVP reach v2 through cross-coupled level-ups that draw no static
current. CK leaves at v2 swing, so gb_lvl is a plain inverter chain on the rail whose input PMOS
(regular, L = 0.35 um) stays off at VSG = VDDH - v2.

Failures met on the way, each a scratch run of `benches/osc.sp` unless named:

- **No lvt PMOS can mirror a current from VIN.** At the same VSG, pfet_01v8_lvt carries about 220
  times more at ff, 70 C than at ss, 0 C (W/L = 1/2: 0.07 nA/um at VSG = 0.28 V, ss, against
  2.4 nA/um at 0.09 V, ff), while a diode at ff needs VSG >= 4 Vt and one at ss must fit under
  0.38 V with the NMOS below it. Fix: the reference and the ring on v2, where the PMOS has 0.76 V.
- **A 0.5 pF doubler let v2 sag to 0.73 V at typical** (the ring at 252 kHz). Fix: larger flying
  capacitors; v2 is 0.78 V at typical, 0.72-0.79 V at fast_hot, 0.56 V at slow_cold now.
- **v2 collapsed below VIN at fast_hot** (0.28 V) when a strong leg made the ring run at 5-9 MHz:
  once v2 < VIN the doubler's VIN-side PMOS plate drivers, gated at v2 level, no longer turn off and
  the doubler stops. Fix: nothing runs from v2 until the kick has lifted it (the detector), and the
  leg is weak and turns itself off.
- **At slow_cold nothing ran from v2 = VIN**: every lvt device there gives 1-4 nA/um, so the bias
  lines (100-400 fF) took 50-100 us to move and the ring ran at 5-15 us a period; v2 never rose.
  A boot oscillator at VIN with its own small doubler was tried and lifted v2 by only 0.13 V in
  250 us (its cross-coupled precharge has only VIN - 0.1 V of gate drive at ss). Fix: the kick.
- **The counter raced and the leg turned off too early** when the leg left the ring at 1-8 MHz for
  its first periods; at typical the reference then died (vn 3 mV). Fix: the leg ends on the
  reference's own currents, and the count starts after it.
- **A large-step run flipped a frozen transmission-gate flop** at fast_hot (10 ns maximum step, the
  master and slave nodes jumped to 0.7 V within one step at a fast edge); with 2 ns it did not.
  Not fixed: the osc row osc_start_step at fast_hot (19.4 %) shows the start's sensitivity to the
  step.
- **Regular-Vt logic on v2 halved the awake current** (tt 110 to 68 nA, ff 302 to 228 nA) but does
  not run from the 0.5 V that v2 has at slow_cold during the start; the logic is lvt again.
- **gb_lvl's output edge was 9.8 ns at slow_cold** with one inverter after the input stage. Fix:
  two more minimum inverters; 3.6 ns.
- **The release latch powered up set** when VIN rose from 0 under a low EN (the whole circuit at
  typical, findings of the integration), and the kick node sat at 0.2 V. Fix: main is pulled low
  by enb (XMrst), the kick's pull-down is 4 um wide, and the detector's NAND is held off by en2.
- **The ripple counter's state and with it the start time depended on the time step** (69 % at
  typical). Fix: a smooth wait, a mirror of the reference charging 100 fF, and one D flop whose
  master and slave are both cleared until the leg is off; 0.12 % at typical, 5.1 % at fast_hot.
- **The short CK pulse at typical** (0.139 T) was the count's first pulse. Fix: ready is taken by
  the D flop as r1 falls, so CK starts with a whole pulse; 0.408 T at typical.
- **A leg limited by two 20 um NMOS gated at VIN never started the reference at slow_cold** (vp
  fell 1.5 mV/us, vn stayed at 0 for 100 us). Without the limit the reference started there, but
  it overshot at the other corners (ck_min_pulse 0.312 T at typical, 0.174 T at fast_hot, start
  step 45.5 % at typical). One 20 um NMOS gave 0.424 T and 1.8 % at typical, 0.373 T and 14.3 % at
  fast_hot. One 8 um NMOS is kept (figures below).

Figures of commit 3b318ef, schematic (osc: `signoff sim signoff/gemboost.toml osc --corner
CORNER`). At slow_cold no CK comes within the bench's 250 us (with 449ea51's leg CK ran at 283.6
kHz there, but the phases did not swing). The lvl figures are the first pass's (`signoff sim
signoff/gemboost.toml lvl --corner CORNER`), since gb_lvl and CK's swing have not changed. The lvl
crossings (`--corner slow_cold --at vdd=0.5`, `--corner fast_hot --at vdd=0.38`) gave 55.5 and
3.0 ns, 3.6 and 0.78 ns, 12.6 and 20.7 fC. The osc crossings were not run.

The timing bench at fast_hot (`signoff sim signoff/gemboost.toml timing --corner fast_hot`) gave
min_phase_t 0.409 T, no overlap, no CK period whose pump cycles differ from what SKIP asked
for, and a longest gap of 34.5 ns over 80 periods (0.409 T with 449ea51 and 0.410 T with
e59d010).

A scratch copy of the whole-circuit deck at typical (light from dark at 1 us through the
photodiode model, EN from gb_wake, the first landing's other blocks, 80 us) started with this
gb_osc: WAKE at 20 us, CK from 70 us, the pump running and VOUT rising again from 0.734 V, RAILOK
high throughout (CK came from 45 us with 449ea51 and from 61 us with e59d010). The whole circuit
asleep takes 29.9 nA at 0.20 V, ff, 70 C (`signoff sim signoff/gemboost.toml sleep --corner
fast_hot --at vdd=0.2`), inside R5's 50 nA. gb_osc's own asleep current was not measured in this
pass (19 nA in the first, against its 5 nA budget).

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| osc t_start_us | 53.2 | none | 11.5 |
| osc f_khz | 558 | none | 608 |
| osc edge_pct | 3.98 | none | 4.10 |
| osc ck_min_pulse | 0.446 | none | 0.423 |
| osc iawake_na | 123.9 | 3.2 (printed) | 296.9 |
| osc t_start_step_pct | 0.67 | none | 35.0 |
| lvl delay_ns | 8.6 | 54.9 | 2.9 |
| lvl edge_ns | 0.84 | 3.6 | 0.75 |
| lvl qrail_fc | 13.7 | 12.5 | 20.4 |

Missed, with what was tried:

- **gb_osc does not start at slow_cold.** With the early end of the start-up leg (e59d010) the
  reference, whose bias lines carry an estimated 0.4 pF, takes 100-200 us to settle there (scratch
  runs), and no CK comes within 250 us. With a stronger leg the ring runs, but the pump does not:
  v2 sits at 0.57-0.61 V before the pump runs and sags to 0.45-0.5 V once it does, and the
  bootstrapped NMOS pull-ups have only about v2 of gate drive. P1 rose by 0.16 V and P2 by 0.23 V
  in a pulse (scratch run, 150 us), while the bootstrapped pull-downs did swing the phases to 0.
  No third full-swing P1 edge is found, so oscillator_startup, osc_phase_edge and osc_start_step
  have no value at slow_cold. Tried, each a scratch run at slow_cold: the pull-up 24 um wide with
  a 1.15 pF bootstrap (the first pump cycle swung P2 to 0.36 V and P1 back to 0.38 V, the second
  did not raise P2, and v2 sagged to 0.48 V); the ring doubler's plate drivers three times wider,
  its flying capacitors 1.15 pF instead of 0.5 pF, and a wait twice as long (the reference then
  started only at 190 us and no pump cycle came by 250 us; at fast_hot the awake current rose to
  438 nA and the start step to 83 %). Open: a higher v2 at ss, 0 C, from a doubler that does not
  cost current at ff, and lighter bias lines.
- **osc_frequency at slow_cold.** The ring runs at 230-260 kHz before the pump starts and at
  about 185 kHz once it runs (scratch runs); with 449ea51's leg the bench printed 283.6 kHz with
  the pump not swinging. A shorter reference resistor (1400 um) moved it by less than 15 %,
  since the stages are limited by v2 as much as by the reference; ring switches 1 um wide made it
  slower (136 kHz).
- **osc_start_step at fast_hot** (35.0 %: 7.50 us with a 1 us largest step against 11.5 us).
  With e59d010 it was 63.4 %: the ramp crossed its inverter's threshold slowly, and in 1 us steps
  the D flop took ready at 6 us with the ramp at 0.35 V, then lost it (scratch run). A feedback
  PMOS now snaps the ramp through the threshold, and ready comes at the same time with either
  step. What still moves the start by about two periods was not found; the leg's sense node and
  the detector's output also cross inverter thresholds slowly. A start of a few periods moves by
  whole periods, so this row is hardest at fast_hot. How early the leg ends traded this
  against the first CK pulses at fast_hot (width of the leg's sense NMOS XMs3, then ck_min_pulse
  and the start step at typical and fast_hot): 8 um, 0.408 and 0.329 T, 0.12 and 5.07 %
  (449ea51); 24 um, 0.374 T at fast_hot (scratch run); 36 um, 0.458 and 0.409 T, 7.95 and
  63.4 % (kept, e59d010); 48 um, 0.429 T and 31.2 % at fast_hot; 60 um, 0.535 and 0.435 T, 77.5
  and 4.37 %. With the 8 um sense the
  reference overshot after the leg and the first CK periods were up to 23 % short (1.25 against
  1.63 us at fast_hot); with 60 um it settled from below. A wait twice as long (200 fF) with
  stage 1 half as fast again gave 0.404 T at fast_hot but a start step of 21 % there and 38 % at
  typical.
- **osc_awake_current at typical** (123.9 nA against 50 nA; 296.9 nA at fast_hot meets its 300 nA).
  Every v2 node costs twice its charge at VIN; the ring, its tap buffers and the doubler's own
  parasitics take most of it. Not worked on in this pass.

#### Slow_cold, fourth pass

The fourth pass probed v2 at slow_cold in scratch copies of `benches/osc.sp`, with 0 V sources at
each doubler's output and at the kick capacitor, one 8 pF MIM a phase, schematic. Before the pump
runs, the ring doubler delivers only 11-13 nA and v2 sits at 0.60-0.61 V. In their low half its
flying nodes reach only 0.26 V, not VIN (0.38 V). Each precharge NMOS has its gate on the other
flying node, which the transfer PMOS clamps at v2, so its gate drive is only v2 - VIN (0.2-0.3 V,
tens of pA/um at ss, 0 C). Once the pump runs, the bootstrapped pull-ups' gate charge adds 8-10 nA
to v2's load and v2 falls by 3-4 mV/us. The ring slows with v2 and the doubler with the ring, and
the ring stops below about 0.5 V. The phase doubler (on P1 and P2) delivers almost nothing, for
the same reason. Attempts, each a scratch run at slow_cold unless named:

- **Larger doublers** (ring doubler 1.15 pF, NMOS 30 um, PMOS 6 um, plate drivers 8 um; phase
  doubler 1.15 pF, NMOS 20 um, PMOS 8/1): v2 stayed at 0.60 V and the ring doubler at 11 nA, so
  the clamp sets the limit, not the size.
- **Switch gates on unloaded flying nodes** on the same plates: v2 0.59 V, 15-17 nA.
- **Precharge gates on VIN plus the v2-level plate commands** (da, db) through 72 fF: v2 0.64 V
  and 16-22 nA before the pump runs. The pump then swung P1 and P2 fully for the first cycles, but
  v2 fell from 0.61 to 0.50 V within 30 us and the ring stopped. At typical the current with the
  pump held rose from 124 to 149 nA (scratch), so the change was not kept. The same gate drive
  on the phase doubler (from sb1 and sb2) made it worse: the ring stopped with P1 low and P2 high
  at 110 us.
- **Pull-up with its body at P** (deep n-well), 12 um instead of 8 um, bootstrap switches XMc 2/1
  and XMs 2/2 (were 1/1 and 1/2): the first pump cycles swing fully at v2 = 0.55-0.6 V, where
  they did not before. Kept.
- **A lighter start-up sense and a stronger leg** (`signoff sim signoff/gemboost.toml osc
  --corner CORNER`, with the two changes above). The sense NMOS XMs3 is 3.6 um with the PMOS
  side 0.42/10, which keeps the 1/85 ratio and takes about 290 fF off vn. The leg was L = 2 um
  with a 2/1 VIN-gated limiter (was 8 um and 0.42/8). At slow_cold the reference then started at
  about 35 us and the third full-swing P1 edge came at 123.3 us (123.264 us, 0.84 % with 1 us
  steps, oscillator_startup and osc_start_step met there). The pump then stopped with v2, so no
  CK came after 200 us and f, edge and pulse had no value. At the other corners the leg overshot
  again: ck_min_pulse 0.341 T at typical and 0.134 T at fast_hot. Not kept, since a VIN-gated
  limiter is about 300 times stronger at ff, 70 C than at ss, 0 C.
- **The lighter sense alone** (kept, figures below): the reference at slow_cold starts at about
  160 us (scratch run), and still no CK comes within 250 us.

What is left is a v2 that holds at least 0.65 V at ss, 0 C with the pump running. That takes about
40 nA of doubler current there, from a precharge switch with more gate drive than VIN. The aux
gate drive above does this, but its cost grows with the clock rate, and awake current at typical
and fast_hot pays for it. A doubler that is clocked only while v2 is below a level tracking the
lvt threshold would pay only where it is needed. A start-up leg for ss, 0 C needs a limiter
that does not track VIN's drive of an NMOS.

Figures of this pass's gb_osc, schematic (`signoff sim signoff/gemboost.toml osc --corner
CORNER`):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| osc t_start_us | 34.9 | none | 12.6 |
| osc f_khz | 559.8 | 156.8 (pump stopped) | 623.6 |
| osc edge_pct | 3.29 | none | 3.32 |
| osc ck_min_pulse | 0.408 | -0.013 (garbled, few CK edges) | 0.400 |
| osc iawake_na | 124.0 | 8.5 | 296.6 |
| osc t_start_step_pct | 7.27 | none | 9.48 |

At slow_cold the ring ran at 156.8 kHz after 200 us with no pump cycle, and no third full-swing
P1 edge came. The crossings (`--corner slow_cold --at vdd=0.5` and `--corner fast_hot --at
vdd=0.38`) gave t_start 54.5 and 19.0 us, f 463.9 and 410.4 kHz, edge 2.07 % and none,
ck_min_pulse 0.365 and 0.223 T, awake 106.0 and 216.3 nA, start step 4.05 and 56.5 %. At ff,
0.38 V the pump had stopped by 200 us (40.6 nA from VIN in run 1), and the first CK pulses are
short at both crossings. Neither was traced in this pass.

At fast_hot ck_min_pulse is 0.400005 T, met with no margin, and the start step (9.48 %) is now
met. At typical the start comes earlier (34.9 against 53.2 us) but moves more with the step (7.27
against 0.67 %).

#### Slow_cold, fifth pass

This pass changed the ring doubler rather than sizing it. Its precharge NMOS (0.42/0.5) now has
its gate on a small boost node (20 fF MIM) that rests at VIN and is lifted by a v2-level window
signal, so it sees about 0.55 V of gate drive at ss, 0 C instead of v2 - VIN (0.2-0.3 V). The
windows come from the ring taps: side A precharges while r0 is high and r1 low (0.08 T to 0.5 T),
side B while r1 is high and r0 low, so each precharge starts only after its plate has fallen and
ends as the plate begins to rise. The transfer PMOS of each side is gated by the other side's
window (0/v2), which gives it the whole flying node voltage (about 0.7 V) as gate drive; the
cross-coupled PMOS had 0.3 V and passed 7 nA (3 um). The flying capacitors are 1.15 pF and the
plate drivers 10/2 um. The plate drivers draw from VIN through a 40 um PMOS whose gate is a
detector node (an lvt PMOS 0.42/4 from v2 gated at VIN against a mirror of the reference's NMOS
side), which throttles the plates once v2 is about an lvt PMOS threshold above VIN (0.74 V at
typical and fast_hot); at ss, 0 C the detector never trips. A start/stop (bang-bang) version of
the same detector made v2 alternate between 0.62 and 0.72 V from period to period at fast_hot,
and CK high between 0.383 and 0.435 T (scratch run), so the throttle is continuous.

Failures met on the way, each a scratch run of run 1 of `benches/osc.sp` unless named:

- **The D flop dropped ready for one period** (a missing CK pulse at fast_hot and typical), once
  the window gates loaded a1 and a1b. Cause: a step of v2 (56 mV in 10 ns, a transfer PMOS
  turning on) at the flop's clock edge flipped its master. Fix: the windows use their own copies
  of r1 (from a1, not from t1, whose extra load shortened CK high to 0.39 T), and ready is held
  by a set-reset latch once the flop has taken it. Transfer PMOS of L = 2 um alone slowed the
  step, but a pulse was still dropped at typical.
- **The start-up leg's VIN-gated limiter passes about 0.1 nA at ss, 0 C**, so the reference took
  150-200 us to start there. Gated at v2 instead (0.42/8) it started at slow_cold within about
  20 us of the release, but at typical the reference overshot and the CK period then drifted
  from 1.64 to 1.82 us over 30 us (vn 0.321 to 0.315 V), against a flat 1.82 us with the
  VIN-gated limiter. A v2-gated limiter of 2 x 0.42/12 beside the VIN-gated one drifted the
  same. Ending the leg earlier (sense PMOS 0.42/40 in four devices, sense NMOS 7.2 um, a ratio
  of about 1/700 instead of 1/85) cut the drift to about 4 % at typical; at slow_cold the
  reference then settles from below.

Attempts at the slow_cold rows in this pass (oscillator_startup, osc_frequency, osc_phase_edge,
osc_ck_min_pulse, osc_start_step):

1. **Boosted precharge gates alone** (cross-coupled transfer PMOS kept, flying capacitors 0.5
   pF), scratch runs at slow_cold: with the VIN-gated leg the ring ran only from about 200 us
   and v2 stayed at 0.61-0.66 V. With a v2-gated leg the pump started at 110 us, but v2 was
   0.62 V before it and fell to 0.43 V by 240 us, and the phases stopped swinging. The flying
   nodes then reached VIN in the precharge half, but stayed 90 mV above v2 in the transfer half.
2. **Window-gated transfer PMOS** (1/1) with 0.5 pF flying capacitors: v2 0.67-0.69 V before
   the pump, then 0.58 V, and P1 no longer reached 0.9 VIN after 180 us (scratch run). The
   pull-ups then had about 0.56 V of gate drive and rose in about 1 us.
3. **1.15 pF flying capacitors and 10/2 um plate drivers**, with the v2-gated leg, no throttle
   (`signoff sim -j 1 signoff/gemboost.toml osc --corner CORNER`, schematic): slow_cold t_start
   128.2 us, f 339.9 kHz, edge 8.16 %, ck_min_pulse 0.350 T, start step 0.10 %, awake 80.3 nA;
   typical 20.7 us, 546.0 kHz, 1.99 %, 0.373 T, 3.33 %, 168.8 nA; fast_hot 8.23 us, 569.8 kHz,
   1.73 %, 0.347 T, 0.82 %, 405.2 nA. The pump ran at slow_cold for the first time, but the
   doubler's own switching raised the awake current by 45 nA at typical and 108 nA at fast_hot.

The kept version adds the throttle, the flop fixes above, the earlier end of the leg and a
16/0.35 pull-up (was 12/0.5). Before the earlier end of the leg, with transfer PMOS of L = 2 um
and a 20 um throttle, the bench gave at slow_cold 136.0 us, 318.8 kHz, edge 12.95 % (P2 rose in
0.41 us), 0.350 T, 0.54 %; at typical 22.0 us, 547.1 kHz, 1.52 %, 0.375 T, start step 45.8 %,
awake 178.6 nA; at fast_hot 7.73 us, 629.2 kHz, 2.79 %, 0.346 T, 42.6 %, 338.8 nA. The throttle
did not lower the awake current, since the plate drivers' gates and the window logic switch at
v2 every period whether or not the plates swing fully.

Figures of the kept version, schematic (`signoff sim -j 1 signoff/gemboost.toml osc --corner
CORNER --out /tmp/osc5/m_CORNER`):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| osc t_start_us | 27.2 | 169.0 | 7.61 |
| osc f_khz | 546.0 | 324.6 | 627.0 |
| osc edge_pct | 1.40 | 8.33 | 2.64 |
| osc ck_min_pulse | 0.398 | 0.3998 | 0.343 |
| osc iawake_na | 171.8 | 75.1 | 335.0 |
| osc t_start_step_pct | 24.3 | 2.10 | 12.0 |

At slow_cold gb_osc now starts and clocks the pump: the third full-swing P1 edge comes at 169.0
us, CK runs at 324.6 kHz with the pump running, and the start moves by 2.1 % with 1 us steps.
The phase edge is missed there: P2 rises in 0.26 us (0.1 to 0.9 VIN) at the window's start,
where P1's pull-down and the doubler's window also draw on v2, while P1 rises in 70 ns.
ck_min_pulse misses by 0.0002 T at slow_cold and by 0.002 T at typical. Settled, CK high is
0.415-0.418 T, so a drift of the period by more than about 4 % after the first CK edge fails the
row. At fast_hot (0.343 T) and in the start step at typical (24.3 %) and fast_hot (12.0 %) the
reference's settling after the leg is still the likely cause; it was not traced at fast_hot in
this pass. This pass made typical and fast_hot worse than 2d2ada2 in ck_min_pulse (0.408 and
0.400 T), the start step (7.27 and 9.48 %) and the awake current (124.0 and 296.6 nA; fast_hot
now misses its 300 nA). The awake current was not worked on.

Open: a start-up limiter whose current does not grow from ss, 0 C to typical (both the
VIN-gated and the v2-gated ones change by more than ten times), a P2 pull-up that does not share
its edge with P1's pull-down gate charge, and a doubler whose plate drivers and window gates
switch only in the periods where v2 needs charge.

#### Sixth pass

The CK pulse traces of the fifth pass (the ck_min_pulse measures of run 1) show two causes. At
typical and slow_cold the period moves by only 2-5 % after the first CK edge, but CK high settled
is only 0.407 T (slow_cold) to 0.417 T (typical), so a small drift fails the row. At fast_hot the
period grows from 1.32 to 1.59 us over the first 25 us after the first CK edge, so the first pulse
is 0.343 T of the settled period. CK high is four transitions of stages 2, 3, 4 and 0, the pump
window the other four, and stage 1's two transitions lie in neither. A faster stage 1 therefore
lengthens both as fractions of T.

Attempts, each with `signoff sim -j 1 signoff/gemboost.toml osc --corner CORNER --out
/tmp/osc6/RUN_CORNER` on the schematic:

1. **Stage 1 at six times the others (10.8/15 um, was 3.6/5) and the ready wait's capacitor at
   200 fF (10 x 10 um, was 130 fF)**, run a. Fast_hot: t_start 12.96 us, f 703.2 kHz, edge 3.00 %,
   ck_min_pulse 0.418 T, awake 368.5 nA, start step 3.86 %. Typical: 41.19 us, 622.0 kHz, 1.59 %,
   0.472 T, 200.7 nA, start step 70.6 % (with 1 us steps the first P1 fall comes at 12.4 us
   against 41.4 us). Slow_cold: the first CK edge came only at 208.0 us (166.8 us before), so the
   bench's 16 pulses did not fit in its 250 us and every row had no value. The pulses that came
   were 0.403 T and more (the first one short), at 361 kHz. The larger capacitor was dropped.
2. **Stage 1 at six times the others alone** (wait capacitor back at 130 fF), run b. Slow_cold:
   t_start 178.7 us, f 337.5 kHz, edge 6.78 %, ck_min_pulse 0.425 T, start step 2.06 %, awake
   73.9 nA. Fast_hot: 7.92 us, 703.2 kHz, 3.21 %, 0.369 T, start step 20.2 %, awake 367.9 nA.
   Typical, from run 1 and 2 of the log: 28.27 us, 622.6 kHz, 1.72 %, 0.474 T, awake 200.0 nA.
   Run 3 (1 us steps) gave one P1 fall at 21.3 us and no P1 rise after it, so the bench gave no
   typical figure and the start step there has no value. Not traced.

Neither attempt is kept, and gb_osc stays as the fifth pass left it: attempt 2 meets ck_min_pulse
at slow_cold with margin and sets the settled CK high at about 0.47 T, but it leaves the typical
bench without a figure, and at fast_hot the first pulses still come while the period drifts (0.369 T).
Attempt 1 shows that a later first CK edge cures fast_hot (0.418 T) and costs about 40 us at
slow_cold, where the bench then has no room for its 16 pulses. The wait would have to be longer
at fast_hot only, or the drift itself removed. The faster stage 1 raised f by about 12 % and the
awake current with it (fast_hot 367.9 nA against 335.0). The start step, the awake current and
the phase edge were not worked on further in this pass.

#### The release at ss, 0.50 V, 0 C

- **gb_osc never released at ss, 0.50 V, 0 C.** On the osc bench the kick lifted v2 to 0.78 V,
  the detector node peaked at 0.28 V and no CK came in 300 us while v2 sagged; the whole circuit
  there gave no CK by the top bench's 300 us. Cause: the detector weighed an lvt PMOS 0.42/0.35 from
  v2 gated at VIN (VSG = v2 - VIN) against an lvt NMOS 0.42/12 gated at VIN, so its trip asked for
  v2 - VIN to grow one for one with VIN, while the kick lifts v2 by about 0.56 VIN. A slow ramp of
  v2 against the detector alone (scratch deck, ss, 0 C) put the trip at 0.19 V above VIN at 0.38 V
  and 0.29 V at 0.50 V; the kick gave 0.21 and 0.28 V. At sf, 0 C the trip was 0.31-0.38 V above
  VIN, beyond the kick at any input, and at sf, 0.50 V, 70 C the osc bench gave no CK either.
  Fix: the release follows the kick node, which ends at VIN at every corner: an inverter on VIN
  (lvt 0.42/0.5 PMOS, 0.42/1 NMOS; threshold 0.54-0.68 VIN at ss, tt and ff, 0.38 VIN at sf, 0.94
  VIN at fs) and a gb_osc_up to v2 feed the NAND with en2. With EN held low for 250 us at ff, 70 C
  (0.38 and 0.50 V) and fs, 0.50 V, 70 C, main stayed under 1 mV (scratch runs).
- **A 0.42/4 NMOS in that inverter** (threshold nearer VIN) released 16 us later at slow_cold (61
  against 45 us) and moved the start there by 22.6 % with 1 us steps: the run with long steps took
  ready 37 us earlier. With 0.42/1 the release comes at 55 us, and ready comes at 165.7 and 164.7
  us with 10 ns and 1 us steps (scratch runs of the bench's runs 1 and 3).
- **A half-VIN pull-down** (a diode-connected NMOS under the VIN-gated one) was tried on the
  detector alone: the trip became flat in VIN (0.29-0.31 V above VIN at ss, 0 C with a 0.42/1
  PMOS over two 0.42/0.5 NMOS), but it still spread from about 0 at fs, 0 C to 0.39 V at sf, 0 C,
  as any ratio of a PMOS against an NMOS does there. Not used.

The whole circuit at ss, 0.50 V, 0 C with 100 nA (`signoff sim -j 1 signoff/gemboost.toml top
--corner slow_cold --at vdd=0.5 --at iload=1e-7`, schematic, gb_comp extracted): in the window
after 59 CK periods, within 23.3 mV of 0.90 V, TAP 2.86 mV from VREF at the first trip, VIN dips
21.8 mV; before the change the same run gave no CK by its 300 us. The same bench at typical gave 63
CK periods to the window (61 in the CI run of cf460d9), 30.6 mV (31.9), TAP 3.78 mV from VREF at
the first trip (2.83) and a 23.4 mV VIN dip (23.4), trim 01111. The `seq` bench gave no mismatch at
the three corners.
In the CI run of 19abab5 (this cell, gb_comp extracted) the fast_hot run with 100 nA took 96 CK
periods to the window and left it by 82.9 mV after calibration, against 52 periods and 60.6 mV in
the CI run of cf460d9 (trim 01111 now); the first CK pulse there is now 0.297 T (0.344 T
before). Its waveforms show CAL high four times (from 59.7, 78.7, 154.9 and 163.0 us, 15 decisions
in all), so calibration was restarted three times; RAILOK is not in the saved waveforms, and the
restarts are not traced. The typical runs calibrate once (settle, then 0 1 1 1 1), pulse-skip
after it (27 pump cycles in 51 CK periods at 100 nA), and never hold SKIP high outside calibration
while VOUT is under the window (read from the same run's waveforms). Their trim, code 15, is the
code that the offset bench reaches with nominal devices at typical (raw offset 3.0 mV; `signoff
sim -j 1 signoff/gemboost.toml offset --corner typical --samples 0`, gb_comp extracted).

Figures of this cell, schematic (`signoff sim -j 1 signoff/gemboost.toml osc --corner CORNER
[--at vdd=V] --samples 0`); the crossings with `benches/crossings.toml` are in `runs/crossings/`:

| Figure | typical | slow_cold | fast_hot | ss 0.50 V 0 C | ff 0.38 V 70 C |
|---|---|---|---|---|---|
| osc t_start_us | 22.8 | 169.5 | 6.70 | 40.9 | 12.7 |
| osc f_khz | 545.9 | 326.5 | 628.3 | 497.8 | 723.1 |
| osc edge_pct | 1.46 | 8.47 | 2.58 | 1.10 | 10.55 |
| osc ck_min_pulse | 0.380 | 0.395 | 0.297 | 0.347 | 0.424 |
| osc iawake_na | 170.5 | 75.2 | 341.0 | 163.8 | 267.4 |
| osc t_start_step_pct | 61.9 | 0.54 | 11.1 | 61.5 | 0.29 |

Against the fifth pass (CI run of 900514b), the start comes earlier at typical and fast_hot (27.2
and 7.61 us before), the awake current and frequency are unchanged, and the start step is met at
slow_cold (1.46 % before). The first CK pulse is shorter at typical (0.399 T before) and fast_hot
(0.344 T before); the settling of the reference after the leg, the cause named in the sixth pass,
was not traced again. The start step at typical and ss, 0.50 V comes from run 3 (1 us steps),
whose third P1 edge comes at 8.7 and 15.7 us, before the ready wait can have ended; not traced.

At the mixed corners sf, 0.50 V, 70 C now starts (16.4 us) and fs, 0.50 V, 70 C still does (9.1
us). At sf and fs, 0.38 V, 0 C gb_osc gives no usable clock, before this change and after it. At
sf the lvt PMOS that drive the kick node from VIN pass picoamperes (the node is at 0.1 V after 40
us), so the first P1 edge comes only at 175 us and CK does not swing. At fs the
first CK edge came at 80 us before and comes at 189 us now, and CK swings only to 0.25 V (before)
or 0.03 V (now) by 250 us; before, v2 was back at VIN 60 us after EN (scratch run). Neither is
traced yet.

## Pump, divider, wake-up and power-on (gb_stage, gb_pump, gb_div, gb_wake, gb_por)

Figures from `signoff sim` of the benches named, on the schematic.

- **The pump stalled ngspice** (20 us of pump in over 17 minutes). Cause: the kit's p-well to deep
  n-well diode (and ps2dn) has a series resistance of about 1e-9 Ohm; with both terminals on signal
  nodes the round-off in that conductance stops Newton's iteration. Fix: only the deep n-well to
  substrate diode is a kit diode (its anode at VSS); the p-well junction is a 100 fF estimate.
- **A kit diode came out 0.06 S and 1.35 mF.** The symbol's default area=1e12 is in um2 here. Fix:
  area=600 perim=100 (um2, um).
- **The pump's operating point hung** when it started from a DC solution of its floating nodes, which
  is also the wrong state for leakage (both flying nodes equal). Fix: preset only VOUT with .ic and
  let real phase toggles set the inner state; pump_hold runs one pump cycle before it holds.
- **gb_div with pfet_01v8 diodes could not hold its ratio:** a 2/10 um diode carries 3 fA at 0.3 V
  typical and 0.07 fA at slow_cold, below junction leakage. Fix: pfet_01v8_lvt 4/20 um diodes (19 nA
  at fast_hot, tap error sigma about 1.2 mV over 20 samples). The architecture's "long-L pfet_01v8"
  is changed to this.
- **The pump's current at slow_cold plateaus near 120 nA at 300 kHz** (184 nA at 500 kHz; `stage`
  iout_na) whatever the switch width: at the end of each transfer the switches' gate drive falls
  to the stage step (about 0.12 V), so R_on C (9.1% of T there) is not the limit. The architecture
  expected about 300 nA; the load and the rail's overhead need about 155 nA. Open. With the PMOS
  gates on their own nodes (under "The whole circuit", R7 at fast_hot) it is 151 nA at 500 kHz,
  and gb_osc runs at 327 kHz there. So with 100 nA at slow_cold (0.38 V) R1 and main_corners fail;
  the top runs there stop at 300 us before CK comes (wake_delay), so none of them shows it yet.
- **DR-9's trade:** sizes that meet R_on C <= T/10 at slow_cold cost 11% of the typical current and
  about 28% more reverse charge at fast_hot than a smaller stage (4 x 12 / 2 x 5 um: 406 nA typical,
  7.8 fC a held period, R_on C 22% of T). The larger stage is kept; R7 at fast_hot judges it.
- **gb_wake tripped 40-60 mV late at slow_cold** on a 2 ms ramp: picoamp currents against the
  mirror's gate capacitance. Fix: the bench ramps at 5 mV/ms; the divider taps are made capacitive
  with MIM; hysteresis comes from a quarter-current mode once awake.
- **gb_wake's output sat near VIN/2 at VIN 0.1-0.2 V:** lvt PMOS leakage at VSG = 0 beat the NMOS.
  Fix: long, narrow pull-ups and wide pull-downs in its output inverters (WAKE 0.1-3 mV at 0.2 V).
- **A DC sweep of gb_wake misleads:** its operating point starts awake; thresholds come only from
  transients.
- **gb_wake awake takes 21-24 nA at fast_hot**, over its 20 nA budget (about 4 nA typical). Fixed by
  the NMOS-only redesign under Crossings: 3.8 nA awake and 3.4 nA asleep at 0.20 V there.
- **gb_por's models failed at slow_cold:** nfet_01v8 0.42/20 um failed gmin stepping (fix: L = 10);
  pfet_01v8_hvt 0.42/20 um stops at a model check (fix: W = 1).
- **gb_por's OVP never switched** with its NMOS gate at 0.4-0.5 VOUT: near 1 V the hvt PMOS is in
  moderate inversion and the NMOS gains faster, so the detector was not monotonic. Fix: both gates
  at VOUT/4.
- **gb_por's OVP releases late at slow_cold** (at 0.87 V on a 65 mV/ms fall): its sense branch runs on
  picoamps there. Fixed under Crossings (0.936 V).

### Crossings

The blocks' shortest benches at sf and fs (0.38 V, 0 C and 0.50 V, 70 C), ss at 0.50 V and 0 C
and ff at 0.38 V and 70 C are in `runs/crossings/` (schematic, nominal devices, `signoff sim -j 1
benches/crossings.toml BENCH --corner CORNER --samples 0 [--at vdd=V]`). Note that the continuous
models' sf corner has the lvt PMOS slow (Vth 0.149 V higher) and the lvt NMOS fast, and fs the
reverse (0.155 V lower). The first run found four misses; what was done about each follows.

**gb_wake woke only at 0.490 V at sf, 0 C** (limit 0.22-0.37 V), kept 24 and 31 mV of hysteresis
at fs, and sat at 137 mV while asleep at 0.20 V at fs, 70 C. Cause: the comparator weighed two NMOS
currents through an lvt PMOS mirror. At the trip the mirror's diode needs a VSG under VIN - 0.1 V
at sf, 0 C (there a 1/1 lvt PMOS passes 2.8 pA at 0.18 V, against 48 pA per square of the NMOS),
and its leakage at VSG = 0 must stay under the NMOS current at fs, 70 C (5.7 nA per square against
0.6 nA). The two bounds on the mirror's W/L are about 500 times apart, so no size serves both. A
16/1 mirror moved the sf trip down but put the typical one under 0.2 V, since its own leakage then
set the output. The output inverters had the same problem: a lvt PMOS that holds WAKE up at sf,
0 C near 0.25 V leaks past its NMOS at fs, 70 C. Fix (5e44704): the comparator and the output
stage use nfet_01v8_lvt only. The pull-down MD (gate on VIN/3) works against a pull-up MU whose
gate, source and body are its output, in a p-well in deep n-well, so MU sources its VGS = 0 current
with a high output resistance; both carry the same Vth, and the trip is 3 n Vt ln(beta_u/beta_d),
PTAT. The output stage is the same pair with its input on Y and a fixed threshold near 75 mV (and,
since fe913a2, a PMOS pair beside it, below).
Failures on the way, each a scratch run of `benches/wake.sp`:

- Nineteen parallel pull-up units put the trip at 0.36-0.38 V at slow_cold and fs_cold in an
  open-loop DC sweep. Cause: ngspice's gmin (1e-12 S) from drain to bulk of each device, about
  0.15 pA each, as large as a unit's VGS = 0 current at 0 C. Fix: one wide device per side.
- An lvt PMOS and NMOS inverter chain after Y left WAKE high at the start at fs, 0 C (200 mV at
  0.20 V) and, NMOS leakage winning there, kept it low at sf, 0 C until 0.32 V. Fix: the
  NMOS-only output stage.
- The deep n-well pull-ups were slow at fs and ss, 0 C (vwake 0.42 V at fs, 0 C with a four-stage
  chain): about 0.034 pA per um of width there against about 1 fF per um of their own junction
  and overlap capacitance. Fixes: two stages instead of four, and each pull-up's deep n-well tied to
  its own p-well instead of VIN, so the p-well junction (about 140 fF) no longer swings (vwake 0.371
  V at fs, 0 C). A lvt PMOS helper on WAKE woke at 0.303 V there but never let WAKE fall on the
  way down at fs, 0 C, and was dropped. Last, the ratio was lowered from 14 to 12 (0.342 V,
  5e44704).
- With 5e44704, WAKE rose at about 0.5 mV/us at typical (scratch deck: gb_wake driving gb_osc's
  EN, VIN from 0.2 to 0.45 V in 200 us), so in `top` (light in 10 us) the first CK would have come
  after the bench's 300 us limit. Fix (fe913a2): a PMOS pair beside the NMOS output pair, XM2S at
  VGS = 0 in its own n-well against XM2P with its gate on Y, 20 to 1, so that it switches 90 mV
  under VIN whatever the PMOS corner. XM2P lifts WAKE once Y has fallen, and the PMOS pair also
  takes over where the PMOS is fast and the NMOS slow (fs, 0 C: 0.280 V). With a ratio of 5 the
  pair woke at 0.20 V at fs, 0 C (Y sits 40 mV under VIN there while asleep). With MU's deep
  n-well still on Y, a fast input rise left Y behind VIN, and WAKE rose to half of VIN for tens of
  us at 0.2 V on the scratch deck; with MU's deep n-well at VIN again, the p-well junction holds Y
  up and no pulse comes. On the scratch deck at typical WAKE then crosses half of VIN about 95 us
  after VIN stops at 0.45 V, and CK follows 57 us later.
- With fe913a2, 3 of the 20 mismatch samples at slow_cold never let WAKE fall on the bench's
  falling ramp, so wake_threshold had no value there: the p-well junction on Y pulls Y down with
  VIN (about 1 pA at 5 mV/ms) against a net current of 1-2 pA. Tried: MU's deep n-well on Y with
  a 40 fF MIM from Y to VIN (the pulse came back: WAKE at 0.10 V with 0.20 V in), and the same
  with XM2D halved (no fall at slow_cold, nominal). Fix (de78cc2): MH is 3/4 of MD, so the falling
  threshold is higher; the lowest falling threshold over the 20 samples at slow_cold is 0.099 V,
  and hysteresis at fast_hot is 54.9 mV (was 65.1).

| Figure (`signoff sim -j 1 signoff/gemboost.toml wake --corner C`, de78cc2) | typical | slow_cold | fast_hot |
|---|---|---|---|
| vwake, 20 samples (V) | 0.260-0.288 | 0.303-0.324 | 0.283-0.315 |
| vwake, nominal (`--samples 0`) (V) | 0.275 | 0.315 | 0.301 |
| hyst_mv | 67.0 | 200.3 | 54.9 |
| iq_sleep_na at 0.20 V | 0.18 | 0.014 | 3.6 |
| iq_awake_na at 0.50 V | 0.17 | 0.013 | 4.4 |

WAKE's rise at sf, 0 C and slow_cold still comes mostly from the slow pull-ups, and gb_osc's start
from such an EN edge has not been run at those corners. The whole circuit asleep takes 31.9 nA
at 0.20 V, ff, 70 C (`signoff sim -j 1 signoff/gemboost.toml sleep --corner fast_hot`, schematic),
29.9 nA before. A `top` run at typical with 100 nA (`signoff sim -j 1 signoff/gemboost.toml top
--corner typical --samples 0 --at iload=1e-7`, 8c79ab9, schematic) was stopped by hand at 260 us,
so it gives no row figure: its log counts no CK period at 220 us and 8 at 240 us after light at 1
us, inside the bench's 300 us limit but later than the 70 us that a scratch run of the first
gb_wake gave.

**gb_wake was slow after light: WAKE came 151 us after VIN passed 0.37 V at typical and 3616 us
at slow_cold** (9.3 us at fast_hot), against 20 us (row wake_delay). The wake bench now has a
second gb_wake on a light step (VIN from 0 to the corner's vdd in 10 us at 1 us, through 1 kOhm,
30 fF on WAKE) and prints `t_wake_us`, the time from VIN crossing 0.37 V to WAKE crossing VIN/2,
or 0 where WAKE is up before VIN reaches 0.37 V. Cause: MD's gate was on VIN/3, so its current
rose only e-fold every 3 n Vt of VIN above the trip (five times MU's at 0.45 V, typical), and Y,
with about 200 fF on it (MU's p-well junction, 140 fF, and XM2D's gate), fell at about 2 mV/us at
typical. Y then had to fall to about 75 mV before XM2D let WAKE go, so WAKE rose 75 us after Y
crossed VIN/2. Attempts, each `signoff sim -j 1 signoff/gemboost.toml wake --corner C --samples 0`
at the three corners (and `benches/crossings.toml` at sf and fs) with the cell as described:

1. MD and MH with their gates on VIN (MD 0.42/6, MH 1.68/6, four times MD; beta_u/beta_d about
   1700). With MD 0.42/1.85 and MH 0.42/0.58 the trip fell to 0.239 V at typical and hysteresis
   to 35 mV at fast_hot, since the two lengths carry different thresholds; at one length the
   trip is back (0.271, 0.289 and 0.306 V). t_wake_us 13.5, 647 and 2.9 us at typical,
   slow_cold and fast_hot, 563 and 124 us at sf and fs, 0.38 V, 0 C. The divider then feeds
   nothing and is removed. Kept.
2. A stronger WAKE pull-up, XM2P 0.42/1 (the PMOS pair at 5 to 1): 8.3, 260 and 2.0 us, but at
   fs, 0.38 V, 0 C WAKE never fell on the bench's falling ramp. With the NMOS output pair also at
   a quarter of its width (XM2U 50, XM2D 4 um) a scratch deck of the step alone gave 198 us at
   slow_cold. Dropped.
3. Regeneration through a light inner node: inverters Y to X to XB (lvt PMOS and NMOS), the
   hysteresis switch SH on X, and an lvt PMOS from XB lifting WAKE. With XN 4/0.5 against XP
   0.42/1: 7.3, 243 and 0.83 us, but at the crossings the hysteresis was 1.2 mV at fs, 0.50 V,
   70 C and 26.5 mV at sf, 0.38 V, 0 C, and at fs, 0.38 V, 0 C WAKE never rose after VIN passed
   0.15 V. With the NMOS output pair at a quarter and the PMOS from XB at 1/0.5, WAKE sat at 158
   mV with 0.20 V in at fast_hot. With XP and XN both 1/0.5, X switched earlier (87 us at
   slow_cold), but at typical and fast_hot the bench found no rise of WAKE after 0.15 V: below
   that the PMOS leakage holds X up (seen with XN 0.42/4 at typical), so WAKE follows VIN. The
   inverters weigh PMOS against NMOS, which the comparator and output stage were built to avoid.
   Dropped.

A scratch deck also tried MU at L = 0.15: the halo implants give the short device no more VGS = 0
current per um than at L = 0.5 (0.025 against 0.035 pA per um at ss, 0 C, VDS 0.1 V, `.op`), and
the trip fell to about 0.17 V.

The limit at slow_cold is MU's VGS = 0 current, about 7 pA over its 196 um at ss, 0 C, against
Y's 200 fF. MD at VIN = 0.38 V carries about 19 times that, so Y falls at about 2 mV/us, and WAKE's
pull-ups are of the same picoamp class. Ten times more speed would need ten times the comparator's
current at slow_cold (and about 300 times that at fast_hot, where it takes 3.4 nA awake now), or
much less capacitance on Y than the p-well junction that holds Y up on a fast rise. wake_delay
stays missed at slow_cold after three attempts.

| Figure (`signoff sim -j 1 signoff/gemboost.toml wake --corner C`, 4d4fdda, schematic) | typical | slow_cold | fast_hot |
|---|---|---|---|
| vwake, 20 samples (V) | 0.265-0.275 | 0.283-0.294 | 0.300-0.310 |
| vwake, nominal (`--samples 0`) (V) | 0.271 | 0.289 | 0.306 |
| hyst_mv | 68.4 | 151.3 | 62.2 |
| iq_sleep_na at 0.20 V | 0.13 | 0.011 | 2.6 |
| iq_awake_na at 0.50 V | 0.15 | 0.012 | 3.4 |
| t_wake_us, nominal | 13.5 | 647 | 2.9 |
| t_wake_us, 20 samples | 11.7-15.2 | 455-813 | 2.7-3.0 |

The whole circuit asleep takes 30.9 nA at 0.20 V, ff, 70 C (`signoff sim -j 1
signoff/gemboost.toml sleep --corner fast_hot`, schematic), 31.9 nA with the previous gb_wake.
No `top` run was made with this cell.

**gb_lvl's output edge was 7.86 ns at sf, 0 C** (limit 5 ns). Cause: the regular PMOS there has
about 0.1 V of overdrive at 0.855 V (1.5 uA per um at L = 0.15), so the rising edge of CKR ends in a
long linear tail. Each um of that PMOS leaks 3.2-3.5 nA at fs and ff, 70 C, which the rail-charge
row (30 fC a period, 24.5 fC at fs, 70 C before) pays for. Attempts, each `lvl` at all nine
corners and crossings:

1. XMAP 0.84 and XMOP 1.68 um (were 0.42 and 0.84): 5.03 ns at sf, 0 C, but 5.13 ns at fs, 0 C
   (the falling edge) and 28.8 fC at fs, 70 C.
2. Also XMBN 0.84 and XMON 0.63 um: 5.13 ns at sf, 0 C, 1.90 ns at fs, 0 C, 29.8 fC at fs, 70 C,
   28.5 fC at fast_hot. Kept (f3c0eb5).
3. To cut the input stage's share of the charge, a stack of two 1/0.35 for XMIP (with XMBP 0.84)
   and then XMIP 1/0.5 (was 1/0.35): 32.3 and 30.0 fC at fs, 70 C, edge 5.14 ns at sf, 0 C. The
   static current at fs, 70 C is the load's and XMBP's off PMOS, not XMIP's. Dropped.

A lvt PMOS passes 7 times more at sf, 0 C but leaks 100 times more at fs, 70 C. The edge stays
missed at 5.13 ns (`signoff sim -j 1 benches/crossings.toml lvl --corner sf_cold --samples 0`).
At the locked corners (`signoff sim -j 1 signoff/gemboost.toml lvl --corner C`): delay 9.8, 63.2 and
3.3 ns, edge 0.80, 2.85 and 0.44 ns, rail charge 16.8, 15.4 and 28.5 fC at typical, slow_cold and
fast_hot (13.7, 12.5 and 20.4 fC before).

**gb_div drew 41.2 nA at fs, 70 C** (budget 30 nA, no row). Cause: at fs the lvt PMOS threshold is
0.155 V under typical, 0.065 V under ff. Attempt 1, W 2.6 and 2.4 um at L = 20: 29.2 and 27.4 nA, but the tap error over
20 samples at typical grew to -2.76 to 3.12 mV (was -2.14 to 2.41 mV). Fix (ee3ed4b): each diode is
two 4.8/20 devices in series with one gate, in the diode's own n-well: 23.9 nA at fs, 70 C, 11.5
nA at fast_hot, tap error -1.35 to 1.19 mV (`signoff sim -j 1 signoff/gemboost.toml divider
--corner typical`), divider_settle 0.38, 0.34 and 0.28 mV at the three corners.

**gb_por's OVP fell only at 0.80 V at ss, 0.50 V, 0 C** (rise 1.047 V), and at 0.80 V at slow_cold
too. Cause: XO, the OVP sense node, is pulled down by an nfet_01v8 with VGS = VOUT/4, a few pA at
ss, 0 C, so XO followed VOUT down slowly. Attempts, each `por` at the three corners and the two
crossings:

1. MPO and MNO twice as wide and XIO1 smaller: OVP rose at 1.138 V at typical (limit 1.10), since
   the larger gates on DA3 moved the capacitive tap.
2. W/L twice as large at the same gate area (MPO 1.42/5.66, MNO 2.83/2.83): rise 1.083, 1.058 and
   1.043 V, fall 0.906 V at slow_cold.
3. W/L four times as large at the same gate area (MPO 2/4, MNO 3.2/2) and XIO1N 0.42/0.5: rise
   1.068, 1.041 and 1.035 V, fall 1.020, 0.936 and 1.026 V at typical, slow_cold and fast_hot, and
   0.936 V at ss, 0.50 V, 0 C, inside the regulation window; por_current 9.59 nA at fast_hot (9.41
   before). Kept (2601aea).

gb_por is not among the blocks run at sf and fs, but scratch runs of `por` there (`signoff sim
-j 1 benches/crossings.toml por --corner C --samples 0`, 2601aea) show that its OVP compares an
hvt PMOS with an NMOS: OVP rises at 0.908 V at fs, 0.50 V, 70 C, inside the regulation window, and
not at all by 1.15 V at sf, 0.50 V, 70 C; RAILOK rises at 0.696 V at fs, 70 C. The first cell did
the same (0.886 V and no OVP). Open.

`benches/crossings.toml` now holds four rows of the project's own at the mixed corners:
wake_threshold_mixed, wake_hysteresis_mixed, wake_delay_mixed and divider_current_mixed.

## Power-on and reset (gb_por, gb_rstup)

Figures from `signoff sim signoff/gemboost.toml por` and `... rstup` at each corner, schematic.

- **RAILOK could not follow a droop (DR-15).** Symptom: in `top`, RAILOK stayed high while VOUT fell
  through 0.73 V at about 1 mV/us. Cause: the sense node was pulled down only by a sub-pA NMOS stack
  (the hvt pull-up against an NMOS with its gate at VOUT/2 carries picoamps near the threshold), so
  XR followed VOUT through the PMOS for tens of ms. Tried first, on scratch decks: scaling that fight
  up to nA puts 3-6 nA in it at 0.90 V typical (12-28 nA at fast_hot) and leaves 0.15-0.6 nA at
  the slow_cold falling threshold, and a 1.5 mV/us droop still took 11-22 us at typical and
  slow_cold, because the node slides down slowly with the PMOS in triode; a sink with its gate at
  VOUT/4 tracks the corners well (rise 0.83 V at all three) but needs W/L over a hundred for nA.
  Fix: the hvt PMOS (VSG = VOUT) now works against a sink mirrored from a 20-device lvt PMOS stack
  in strong inversion, whose current spreads about 6 times over the corners instead of hundreds,
  and the second stage (FB, on VOUT) has a high threshold and small gates, so XR carries a few fF.
  Hysteresis is an extra sink (2.6 times) switched by FB, which is also the positive feedback.
  Four stack gates on VOUT/4 narrow the spread of the rise threshold; their gate charge shifted the
  capacitive tap (OVP did not rise at slow_cold), so a MIM unit from that tap to VSS restores it.

- **fast_hot took 21.6 nA** (first landing, `signoff sim ... por --corner fast_hot`), over the 10
  nA of the budget: by branch (a scratch copy with ammeters), 7.2 nA in the reference stack, 7.6 in
  its sink, 2.3 in the diode divider, 0.9 in FB's off pull-up, 0.2 in the OVP sense, and 3.4 nA
  from VIN, almost all of it in off lvt PMOS (0.74 nA for each 0.42/1 at VSG = 0; the off lvt NMOS
  leak 40 times less). Fix: a 40-device stack halves the reference, with eight gates on VOUT/4
  (were four) and a second MIM unit on that tap, and the hvt sense 9/1 (was 18/1) keeps the
  thresholds; the divider diodes are 0.42/20 (were 1/20); FB's pull-up is two
  0.42/2 in series; the PMOS that are off in operation get their gates from VOUT-swing nodes (FB
  for RAILOK, FBB = not FB for RSTV's NAND, OVPB now an inverter on VOUT), so VSG is VIN - VOUT
  there; the sink is 0.9 and the hysteresis sink 2.9 (were 1 and 2.6). Tried on the way (scratch
  runs of the por deck): the 40-device stack with the old sinks put RAILOK's fall in the droop only
  57-58 mV under the rise at typical and fast_hot, since the stack's channel charge follows VOUT and
  adds to the reference on a droop (RAILOK falls 8-11 mV early); a MIM from VOUT to the reference
  node that cancels it overshot at 15-25 um and at slow_cold RAILOK then never fell in the droop (0.4
  nA of reference there); a 0.42/4 WAKE pull-up in the NAND saved 0.6 nA but took RSTV 49 us to
  fall after WAKE at slow_cold (12.6 us before), so it stays 0.42/1 and the output inverter is
  smaller (10.4 us). The 10 nA is now the row por_current.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| railok_rise_v (V) | 0.811 | 0.867 | 0.713 |
| railok_fall_v (V) | 0.735 | 0.780 | 0.636 |
| railok_hyst_mv | 76.4 | 86.8 | 77.4 |
| railok_droop_v, 1.5 mV/us (V) | 0.743 | 0.787 | 0.643 |
| railok_fall_delay_us | 5.67 | 4.66 | 5.04 |
| ovp_rise_v (V) | 1.063 | 1.048 | 1.017 |
| iq_na at the corner's rail (0.90, 0.855, 0.945 V) | 3.26 | 2.07 | 9.41 |

- **RAILOK falls a little early in the droop** (the table: railok_droop_v above railok_fall_v at
  every corner, so railok_fall_delay_us is that lead, printed as a magnitude); in the droop it still
  falls 68, 80 and 70 mV under the rise.
- **gb_rstup is unchanged:** t_fall_us 2.21 / 5.61 / 2.76, released at each corner; the planted fault
  tests/faults/rstup_out_on_vin.patch still applies to it, and with it applied rstup_release reads
  0 at typical.

- **The macro did not start from an empty rail (DR-5).** Symptom: the whole circuit at typical
  from VOUT = 0 V, the photodiode ramped to 0.38 V in 0.5 ms (`signoff sim -j 1 ... startup
  --corner typical`, schematic, gb_comp extracted, 0 and 100 nA): WAKE rose and CK ran, but OVP
  stood at VIN and the pump made no cycle; 300 us after CK began VOUT was 0.084 V (0 nA) and
  0.059 V (100 nA). Cause: OVP and RAILOK were VIN-side inverters of VOUT-side nodes (OVPB and
  FB), which rise no higher than VOUT, so a rail under about VIN/2 read as over-voltage and as
  ready. At slow_cold the VOUT side failed too: under about 0.5 V every sense current is
  femtoamperes at ss, 0 C, XR and XO follow a rising VOUT through their junctions, and RSTV rose
  at 0.30-0.45 V (`por_start` on the old cell: OVP and RAILOK at 100 % of VIN from 0 V at every
  corner, RSTV at 100 % at slow_cold). Fix: RAILOK (not FB) and OVP (two inverters after XO) are
  made on VOUT, active high, so a dead rail reads low; DEAD, a VIN-side inverter of VOUT, clamps
  XR and XO to ground until VOUT nears VIN (0.30 / 0.38 / 0.48 V). RAILOK's inverter has a
  standard-threshold pull-up, since with an lvt one RAILOK leaked to 40 % of VIN at a 0.25 V rail
  at fast_hot. The two MIM units on DA3 are 13 um square (were 14): from an empty rail the
  capacitors alone set DA3 at slow_cold, and OVP rose at 0.978 V there. The rows ovp_low_start,
  railok_low_start, rstv_low_start and ovp_rise_start hold it, with the planted fault
  por_ovp_on_vin (OVP's last inverter on VIN). The same start-up then meets startup_empty_rail at
  typical, 2.03 ms with no load and 2.16 ms with 100 nA (`runs/startup`); OVP stays low
  throughout.

| Figure (`signoff sim ... por` and `... por_start`, schematic) | typical | slow_cold | fast_hot |
|---|---|---|---|
| railok_rise_v / railok_fall_v (V) | 0.810 / 0.736 | 0.866 / 0.779 | 0.713 / 0.636 |
| railok_droop_v (V), railok_fall_delay_us | 0.743, 4.70 | 0.786, 4.78 | 0.647, 7.20 |
| ovp_rise_v from 0.50 V / from an empty rail (V) | 1.077 / 1.065 | 1.056 / 1.003 | 1.035 / 1.035 |
| iq_na | 3.25 | 2.06 | 9.60 |
| highest OVP / RAILOK / RSTV from an empty rail (% of VIN) | 0.60 / 0.52 / 0.0003 | 5.64 / 4.58 / 0.001 | 0.065 / 0.060 / 0.009 |

- **RAILOK rises early on a fast start-up** (scratch copy of `por_start` with VOUT ramped at
  2.3 mV/us, as the pump lifts it at typical): between 0.70 and 0.80 V at typical and 0.60-0.70
  V at fast_hot, against 0.81 and 0.71 V on the 65 mV/ms ramp. The 40-device reference stack
  stores channel charge as VOUT rises, so the sink lags and the sense PMOS wins early. Not
  mended.

- **From an empty rail, TAP starts near VREF** (found once gb_por let the pump run). Symptom: in
  the recorded start-up at typical (`runs/startup`) the first trip comes at 0.93 ms, 9 us after
  RAILOK's first rise, and VOUT is then regulated low: RAILOK falls and rises twice more, with
  three calibrations, and VOUT enters its window only at 2.03 ms (0 nA) and 2.16 ms (100 nA), met
  against 3 ms. TAP stands 231 mV above 2/3 VOUT at 0.9 ms, 82 mV at 1.5 ms and 30 mV at 2.0 ms.
  Cause: while the rail
  is below VREF, the VREF-side switch of gb_comp's CAL mux (XT2, an lvt PMOS whose gate is CALB on
  the rail) conducts, and XT1 passes VREF on to TAP; in the dark TAP sits at VREF. gb_div's
  capacitors keep that charge as VOUT rises, and its diodes take about 250 us to remove it at
  typical (longer at the lower rail of the cycle), microseconds at fast_hot and seconds at
  slow_cold, so the loop trips early and regulates TAP, not VOUT. gb_comp and gb_div alone, VOUT
  ramped from 0 to 0.90 V in 400 us, VREF 0.60 V through 10 kOhm (scratch decks, schematic): TAP
  starts 591 / 599 / 558 mV above 2/3 VOUT and is still 179 / 261 / 4 mV above it at 0.90 V.
  Tried on the same decks, none kept, since each moves the fault elsewhere:
  1. XT2 as a standard-threshold PMOS in its own well on INN, its gate from an inverter on INN:
     34 / 78 / 11 mV after a long dark (a junction leak remains), but the switch then carries
     about 0.2 nA at VSG = 0.6 V in calibration, so GP would float there.
  2. A reset divider in gb_div, three lvt diodes behind switches while RSTN is low: -4.9 / +165
     / -26.7 mV at release. Its current spreads about 4000 times over the corners (0.15 nA at
     slow_cold, 3 uA at fast_hot, which the starting pump cannot carry).
  3. An NMOS gated by VOUT between the VREF pin and INN (0.42 um wide): TAP within 5.5 mV at
     release, but INN reaches only 511 mV at VOUT = 0.90 V at slow_cold and stands 3 mV low at
     fast_hot.
  4. The same gate as two 40 um NMOS in series: INN still 593 mV at 0.90 V at slow_cold, a 10 fC
     step on INN takes tens of us to settle there, and the dark leak leaves TAP 69 / 12 / 89 mV
     high.
  What remains open: TAP has no defined state after a long dark while VREF is applied, and every
  switch that touches VREF leaks into it then, since nothing in the macro stands above VREF. At
  slow_cold, where the diodes take seconds, the loop would regulate VOUT far under its window.
- **RSTN follows a low rail** (the same recorded start-up): from about 0.2 to 0.57 V of VOUT,
  with RAILOK and RSTV low, RSTN stands at the rail, and it falls only near 0.6 V, 60-100 us
  before RAILOK rises. Cause: gb_rstup's 20-device pull-up on rb carries nothing on so low a
  rail, while the off release stack leaks rb down. The logic's flops are asynchronously cleared
  again before RAILOK rises at typical; the rstup bench runs only at the corner's rail. Not mended.

## The whole circuit (top)

The efficiency figures of the older runs below counted the recharge after calibration and are
withdrawn; see "Efficiency over whole pulse-skip periods".

### Efficiency over whole pulse-skip periods (R7 at fast_hot)

- **`top` measured efficiency over the recharge after calibration.** Symptom: R7 passed at
  fast_hot (9.2 % in the CI run of 19abab5) while the same waveforms, averaged over whole
  pulse-skip periods in steady regulation, gave 6.5 %. Cause: `benches/topmeas.py` averaged from
  the first pump cycle after window entry (just after the calibration droop) to the run's end and
  credited the energy stored on the 100 pF, and `top` stopped 40 periods later. Fix: the average
  now runs from the second SKIP rise after CAL's last fall and window entry (the first ends the
  recovery, one period settles) to the last SKIP rise, over at least six whole periods, with the
  sink's power only; `top` runs until eight SKIP rises since CAL fell. On the CI waveforms of
  19abab5: 13.3 % at typical (15.3 before), 6.5 % at fast_hot (9.2), 0.846 uA with no load at
  typical (0.907); at slow_cold, 0.45 V, that run stopped four whole periods short.
- **Where the input current goes at fast_hot.** A scratch copy of the fast_hot `top` deck (ff,
  0.45 V, 70 C, 100 nA, gb_comp extracted) with a zero-volt source in each block's supply pin,
  averaged over 29 whole pulse-skip periods (161 us). In this run VOUT regulated near 0.867 V
  until about 165 us and near 0.925 V from 200 us, with no calibration between: the comparator's
  threshold moved by about 58 mV in regulation (not traced; the CI run of the same deck
  regulated near 0.90 V).

  | Pin | nA |
  |---|---|
  | VIN pin | 3494 |
  | gb_osc (phase drivers, v2 doublers, ring) | 3168 |
  | gb_pump input | 322 |
  | gb_wake, gb_por, gb_lvl, gb_rstup at VIN | 4 |
  | gb_pump output | 320 |
  | gb_comp, gb_logic, gb_lvl, gb_div, gb_por, gb_rstup at the rail | 106, 36, 18, 10, 8, 8 |

  A scratch bench of gb_osc and gb_pump alone (photodiode model at 0.45 V, 64 pF on VIN, SKIP from
  VOUT > 0.905 V, 286 nA on 100 pF, the load and the rail's draw above) gives 18.7 % from VIN to
  VOUT at fast_hot and 27.9 % at typical (200 nA). Of its 3.20 uA at fast_hot the phase drivers take
  2.51 uA, 2.7 pC at each phase rise, 96 % of which enters the pump, against 1.38 pC that the
  output current needs; at typical the phase charge matches the output (1.67 against 1.63 pC).
  Zero-volt sources on each switch show why: at rest the low flying node sits at OUT, not at IN.
  Its PMOS, gate on the high flying node, which is clamped at OUT at light load, has VSG = 0 and
  leaks about 0.4 uA at ff, 70 C (15 nA/um), while its precharge NMOS has only one stage step
  (0.11 V) of gate drive; the node is at OUT again at the start of every pump cycle of the run,
  so each cycle the drivers pay a stage step of charge on every flying node (DR-9's leakage).
- **Attempt 1, v2 held higher (scratch bench, fast_hot):** the full detector of gb_osc's v2 rail
  behind two lvt thresholds instead of one (v2 0.726 V against 0.646 V): the drivers' gates get
  more drive, the gap with both phases low shrinks from 23 and 47 ns to 10 and 28 ns, but the
  bench's VIN power falls only from 1387 to 1363 nW (19.0 %). Not kept. Plain inverters in place
  of gb_osc's two starved gap stages left the gaps at 20 and 40 ns and the power at 1381-1386 nW:
  the gaps come from the drivers, and they are not where the charge goes.
- **Attempt 2, the PMOS gates on coupled nodes of their own (DR-9's boosted PMOS drive), kept:**
  each flying node's PMOS takes its gate from a 0.5 pF MIM node on the same phase, held low at IN
  by a minimum lvt NMOS and never clamped at OUT, so it swings from IN to about IN + 0.9 VIN
  (0.46 V at 0.50 V in the stage bench at fast_hot) and the off PMOS sees VSG = step - 0.9 VIN.
  Scratch bench: 28.9 % at fast_hot (VIN power 897 nW), 29.7 % at typical. Stage bench by hand: R_on C 9.04 % of T at slow_cold (9.12), reverse charge
  0.56 fC a period at fast_hot (14.4), delivered current at 500 kHz 151 / 354 / 464 nA (184 / 366
  / 545 before; a wider PMOS gave no more at slow_cold, where the gate node's low level is IN and
  the old gate dipped below it early in each half cycle). Whole circuit (CI run of 788e550,
  schematic, gb_comp extracted): R7 at fast_hot, 0.45 V, is met at 9.0 % with 2.29 uA at VIN
  (6.5 % and 3.21 uA before); typical 14.1 % and 1.45 uA with 100 nA, 0.771 uA with no load;
  main_typical 60 periods. At slow_cold, 0.45 V, calibration ended at 728 us against 611 us
  before, so the run reached its 250 CK periods with one whole pulse-skip period in steady
  regulation, and R7 there is not decided (pending). At ss, 0.50 V, 0 C: 68 periods to the
  window (59 before), 14.0 %.
- **Attempt 3, the gate node's low level following its flying node (scratch):** the gate node's
  NMOS to the flying node instead of IN, so the PMOS gate also dips below IN early in each half
  cycle, as it did on the flying node. Stage bench by hand: 192 nA at 500 kHz at slow_cold (184
  with the old gate), R_on C 9.17 %, reverse charge 2.28 fC at fast_hot; the scratch bench of
  gb_osc and gb_pump gives 26.1 % at fast_hot against 28.9 % for attempt 2, which scales to about
  8.1 % for the whole circuit there. Not landed, so R7 at slow_cold stays undecided with attempt
  2; after three attempts the row stays pending.
- **Seen in the CI run of 788e550, not traced:** at fast_hot with no load the decisions logged
  with CAL high were 0 0 1 1 and the trim ended at 00000, so VOUT went 54.6 mV from 0.90 V (25.6
  mV in the CI run of 19abab5, trim 01111); at fast_hot with 100 nA TAP was 9.12 mV above VREF at
  the first trip (0.92 mV before). Both are in the pending reasons of vout_window and tap_at_trip.
  By-hand reruns of that no-load fast_hot deck (`ngspice -b` on the run's own netlist): with the
  new gb_stage the same 0 0 1 1, trim 00000 and 54.6 mV; with the old gb_stage swapped in, seven
  decisions, trim 01111 and 25.6 mV. So the short calibration comes with the new stage in that run.
  TAP at the first trip is not a steady figure at fast_hot: TAP climbs 3-4 mV a strobe there,
  and the trip fell between +7.5 and +10.7 mV (new stage, 100 nA), -2.2 and +0.4 mV (old, 100
  nA), +4.6 and +8.0 mV (old, no load) and -2.4 and +1.8 mV (new, no load).

- **The transient stopped at 47.7 us (timestep too small at the photodiode's node).** Cause: the
  photodiode's junction was a behavioural exponential, which ngspice does not limit between Newton
  steps. Fix: the junction is an ngspice diode with XTI = EG = 0 and the saturation current computed
  for the run's temperature (`benches/photodiode.inc`).
- **A stopped transient made the top bench loop for ever** on its stop-and-resume steps. Fix: the
  deck breaks out when time no longer advances and then writes no waveforms, so the run fails.
- **The first top runs started wrong from uic** (`signoff sim ... top --corner typical`, trial): with
  an all-zero start only VOUT was at 0.80 V, so the capacitive dividers of gb_div and gb_por began
  at 0 V (TAP 0, RAILOK high at once) and RSTN began released, with the logic's latches unresolved.
  Fix: the run starts from an operating point with VOUT held at 0.80 V by .ic (gmin stepping
  converges); TAP then starts at 0.533 V and RSTN low.

- **Device bypass gave a false operating point.** With `.option bypass=1` (tried for speed, since a
  40 us trial of `top` at typical took 68 CPU s with it and 107 s without), the operating point left
  gb_por's OVP sense node at 0.36 V instead of 2.4 mV at VOUT = 0.80 V, so OVP was high and held the
  pump, and TAP at 0.431 V instead of 0.533 V. Cause: bypass skips devices whose terminals moved
  less than the tolerances, and the picoampere nodes of the dividers and sense branches are never
  evaluated again. Fix: no bypass (scratch runs of the `top` deck at typical, schematic).
- **gb_osc did not start in `top`** (scratch runs at typical): with VIN rising from the photodiode
  under a low EN, gb_osc's release latch powered up set and its kick node sat at 0.2 V, so the kick
  lifted its internal rail to only 0.56 V. The osc bench had VIN present from the start and did not
  show it. Fix in gb_osc (every latch forced to its asleep state by EN), see "Clock generation and
  level shift".

- **The logic jumped state with no clock edge in `top`** (scratch run at typical, 20 ns largest
  step): at 171.15 us all three state flops and the SKIP flop went from 000 to 111 in one step
  while CKR sat low, and calibrations were cut short after one period. Cause: the same time-step
  artefact as in the seq bench (see "Logic and flow"), a kit flop's latch converging to its other
  state in a long step. Fix: `top` and `timing` keep their largest step at 3 ns.

- **VIN dipped 36.9 mV at a pump edge** (DR-19, limit 30 mV; `signoff sim signoff/gemboost.toml
  top --corner typical --at iload=1e-7`, schematic). Cause: a phase edge takes about 3.6 pC from
  VIN within about 90 ns, all of it through the photodiode's 1 kOhm, since the macro had no
  reservoir on VIN. Fix: 64 pF of MIM from VIN to VSS in gb_top; the same run then gives 17.0 mV,
  with 100 periods to the window.

### Run cost (DR-20), three attempts

The limit is 4 CPU s a CK period for a `top` run on an idle core. A 100 us scratch copy of the
typical `top` deck (`ngspice -b`, one thread, other runs on the machine) took 288.7 CPU s for
33408 time points, 33333 of which the 3 ns largest step alone would give: the step limit, not
the circuit's edges, sets the number of points, and each point costs about 8.6 ms (6069
equations, 3.2 iterations).
- Attempt 1, KLU in place of the sparse solver: about 5.0 CPU s a period at typical (from 7 to 16
  in the first landing, which had a larger logic and a faster ring).
- Attempt 2, device bypass: faster (68 against 107 CPU s for 40 us) but a false operating point
  (above), so rejected.
- Attempt 3, Gear integration in place of the trapezoidal rule: 307.2 CPU s for the same 100 us
  (576 rejected points against 46), so no gain.
The 3 ns step is kept because 5 ns let the kit flops jump state (see "Logic and flow"). The row
top_cpu is reported; the last figure is in the README.

### CI time on a slower machine (DR-11, DR-20)

Symptom: `.ci/run` on a6e91eb took 2 h 38 min on a 2 GHz EPYC with 8 cores, with two runs stopped
at their time-outs, and the CI of the next stop did not end within two hours. Cause, from the run
folders of that run: about 55,000 CPU s in all, of which `top` took 27,300 (nine runs at 8-13 CPU
s a simulated us with the 3 ns step, one stopped at its time-out), `offset` 16,100 (60 samples of
about 77 decisions), `timing` about 4,000 (two runs stopped at 30 minutes), `osc` 3,900 and `seq`
2,200. The two slow_cold runs at 0.38 V took 2,300-2,400 s each to show that no CK came by 300
us. `signoff` starts runs in the order of the rows, so the efficiency runs (slow_cold and fast_hot
at 0.45 V) started only after the 60 offset samples, at 67 minutes. Scratch runs (`ngspice -b`, or
`signoff sim -j 1` on a scratch copy), one thread each, five to seven at once on the machine:
- 10 ns largest step with the default tolerances: 116.7 CPU s for the first 40 us of the typical
  `top` deck (before CK) against 295.3 s at 3 ns, but the seq deck at fast_hot then gave 16
  mismatches against the RTL. In the first, nodes of the state flop alternated by about 10 mV from
  step to step, then its slave node fell from 0.94 to 0.01 V in one step of 3.8 ns with the clock
  low, and at the next point the node between its two feedback PMOS was at -0.44 V. The default
  charge tolerance (10 fC) is about ten times such a node's charge, so the truncation check does
  not see the jump. A damped trapezoidal rule (xmu = 0.3) still gave mismatches from the fourth
  edge.
- A charge tolerance of 0.1 fC (chgtol 1e-16, trtol 1) with steps up to 10-50 ns: no mismatch at
  any corner (seq at fast_hot with 10 and 20 ns, at typical and slow_cold with 50 ns; at slow_cold
  t_out 313.46 ns against 313.61), and half the time of the seq run at slow_cold (546 s against
  1,237 in the CI run), but no saving in `top` once CK runs: about 15 CPU s a simulated us at
  slow_cold, and at typical more than 1,110 CPU s for 100 us against 865 at 3 ns. Not taken.
- A square wave of XSPICE whose corners are breakpoints, to keep 3 ns only while RSTN is high: 1,238
  CPU s for the first 100 us at typical with 100 nA, against 865 with the plain 3 ns step and no
  load, since the circuit's own steps fall out of step with the breakpoints. Not taken.
- Kept: `top` first runs in steps of up to 50 ns until WAKE rises, and a run whose WAKE stays low
  for 300 us ends there, since gb_osc's EN is WAKE and no CK can come: 119.7 s of analysis at
  slow_cold, 0.38 V, no load, against 2,362 s in the CI run of a6e91eb. A run that wakes
  starts again from 0 with the 3 ns step, so its figures are those of the old bench.
  And the limit is 190 CK periods (150, the main rows' limit, and the window check's 40), with a
  stop once 149 have passed with CAL still high, since the window check's 41 periods no longer
  fit. CI run of 51bb455 on the same machine: `make test` 6,990 s; the runs at 0.38 V 162 and 135 s
  of analysis; the slow_cold run at 0.45 V started 50 minutes in (67 before) and stopped after 156
  CK periods with CAL still high.
- **The first cut wrote no waveforms for a run that woke** (CI run of 61136f8, stopped by hand
  once its first runs that woke had ended with no top.dat): `destroy all` before the second
  transient also took the vector `stuck`, made before it, so `if stuck = 0` failed and `wrdata`
  never ran. Fix: `stuck` is made after the second transient starts; a scratch run at fast_hot cut
  to three CK periods wrote top.dat and its post script read it, and in the CI run of 51bb455 the
  typical and fast_hot runs with no load printed the same figures as in that of a6e91eb.

### main_typical, attempt 1 (CI run of the first landing, schematic): missed

What ran: `top` at typical, 0 and 100 nA, and at slow_cold and fast_hot, from 0.80 V.
What was seen, in the waveforms the runs wrote:
- From light on, VOUT droops from 0.80 to 0.71 V (100 nA) during gb_osc's start (63 us) and soft
  start, then the pump lifts it back at about 0.85 mV/us (335 kHz, 366 nA of pump current at
  500 kHz in the stage bench): 0.80 V again only after about 190 us, 60 CK periods.
- About there, with TAP still 60 mV under VREF, SKIP goes high while CAL never rises, and stays
  high: the pump is held and VOUT falls to 0.56 V by 380 us. The same happens with no load at
  0.81 V. RAILOK does not fall at its 0.73 V threshold as VOUT passes it at 0.6-1.5 mV/us.
- At fast_hot the logic calibrates, more than once, and ends with TRIM = 00000; VOUT 206-249 mV off.
Likely causes, not yet shown by a run of their own:
- The logic's state registers disagree after one edge. gb_lvl's falling output edge is slow
  (172 ns typical, 85 ns fast_hot) and the synthesised logic clocks 14 flops from one clkinv_1, so
  the registering edge reaches them at different moments; a hold race can leave the one-hot state
  that Yosys encoded in an illegal code, whose default branch sets SKIP, and RUN never clears it.
  To try: a sharp, buffered CKR (a Schmitt or a regenerative last stage in gb_lvl), RUN writing
  CAL = SKIP = 0, and a bench of gb_logic driven by gb_lvl's real edge.
- gb_por's RAILOK branch runs on picoamps, so it cannot follow a droop of about 1 mV/us (its bench
  ramps at 65 mV/ms); a faster fall is needed for case 1 of the second review to hold in the
  whole circuit, not only on the por bench.
- The pump's net current at typical is low for a 335 kHz clock (gb_osc is below its 500 kHz
  target), which costs about 60 periods before the first trip.

### main_typical, attempt 2 (this landing, schematic): met

What changed: the repaired logic (state kept as written, one clock edge, synchronised reset),
gb_por's nanoampere RAILOK, the new gb_osc and gb_lvl on an internal 2 VIN rail, gb_comp's current
trim, and `top` at a 3 ns largest step with KLU and no device bypass. What ran: `signoff sim
signoff/gemboost.toml top --corner typical --at iload=1e-7` (and `iload=0`), schematic.
- 100 nA: CK from 38 us, first trip with TAP 1.8 mV above VREF, CAL for six periods (settle, then
  1 0 0 0 0), trim 10000, in the window after 98 CK periods; VOUT within 34.1 mV of 0.90 V after
  that; 1.99 uA from VIN; VIN dips 36.9 mV at a pump edge; 5.0 CPU s a period.
- 0 nA: in the window after 54 periods, 15.9 mV, trim 10000, 1.12 uA from VIN (R6's limit is
  0.6 uA; on their own benches gb_osc takes 123 nA awake, and gb_comp 51 nA from the rail, which
  costs about 0.3 uA at VIN).

### The whole circuit with the retimed gb_osc, gb_comp's lighter trim and the input reservoir

What ran: `signoff sim signoff/gemboost.toml top --corner typical --at iload=1e-7` (and `iload=0`),
and `--corner fast_hot --at iload=1e-7`, schematic, with the other runs of the machine beside them.
- Typical, 100 nA: CK later than before (gb_osc now waits for its ready ramp), first trip with TAP
  1.2 mV above VREF, decisions 1 0 0 0 0, trim 10000, in the window after 65 CK periods, within
  29.4 mV of 0.90 V, 1.59 uA from VIN, VIN dips 19.0 mV.
- Typical, 0 nA: 34 periods, 13.0 mV, 0.785 uA from VIN (R6 is 0.6 uA).
- Fast_hot, 0.50 V, 100 nA (with the comparator as it was before its lighter trim): the logic
  calibrated more than once (19 decisions with CAL high) and ended at trim 10000; in the window
  after 79 periods, but VOUT went 61.2 mV from 0.90 V, with 3.17 uA from VIN.
  At 0.45 V: trim 00111, 125 periods, 51.0 mV. Not traced yet.
- Slow_cold: gb_osc gives no CK (see "Clock generation and level shift"), so neither `top` nor
  the timing and seq benches have a value there.

### The CI run of 6c2c56e

What ran: `.ci/run` on a clean clone (schematic). Typical is as above (65 and 34 CK periods,
0.785 uA). At fast_hot, 0.50 V, 100 nA, CAL rose four times (72.0, 109.7, 194.8 and 222.7 us),
each time with VOUT at 0.93-0.94 V after a stretch of about six periods with SKIP low, and the last
calibration ended at trim 00000; VOUT then held 57 mV under 0.90 V. The logic must have left
REGH/REGL for RUN between the calibrations, but RAILOK never had cause to fall (VOUT stayed above
0.87 V), and the top bench writes neither RAILOK nor RSTN to its waveform file, so the cause is
not found yet. The no-load run at fast_hot met the bench's 60-minute limit after 184 periods with
VOUT at 0.81-0.83 V. The whole CI took 5,473 s.

Two scratch reruns of that fast_hot deck with the logic's clock, reset and next-state nets saved
(the same netlist, to 120 us) show what happens. With the deck's trapezoidal integration, at
110.08 us, as CKR rises, TRIM2-0 fall from 1 to 0 and SKIP rises with no edge on the gated clock
and with D at 0, so the calibrated 00111 becomes 00000 and VOUT settles 60-80 mV low. With
`method=gear` the first calibration ends elsewhere, and at 116.72 us, as CKR falls, rst_n (the
synchroniser's output) drops to 0.03 V for about 3 ns while RSTN stays at the rail, which resets
the state to RUN and starts a new calibration 3 us later. Both are flops changing state at a clock
edge with their inputs still; VOUT (their supply) moves by under 1 mV. Cause not found yet: a
flop model upset by the time step at the pump's and CK's edges (a 1 ns largest step was too slow
to finish), or a real disturbance the saved nets do not show. Open.

### The whole circuit with the drawn gb_comp, the fifth-pass gb_osc and the new gb_wake

What ran: `signoff sim -j 1 signoff/gemboost.toml top --corner typical --at iload=1e-7` on the
merged cells, gb_comp extracted. Decisions 0 0 1 1 1 1 (settle, then MSB first), trim 01111, in
the window after 61 CK periods, within 32.7 mV of 0.90 V, 1.73 uA from VIN
(1.59 uA before, as gb_osc awake now takes 172 nA against 124), TAP 2.28 mV above VREF at the first
trip, VIN dips 23.4 mV, 17.0 CPU s a CK period with five other simulations on the machine.
At slow_cold gb_osc now starts (169 us on its own bench), but gb_wake needs about 650 us to raise
WAKE at 0.38 V, 0 C (wake_delay), so the top runs there still reach the bench's 300 us with no CK.

## Comparator (gb_comp)

gb_comp is a StrongARM with an nfet_01v8_lvt pair on continuous-time gates and a 5-bit current
trim. The tail is an nfet_01v8_lvt 0.42/16 on VREF, switched at its drain. The trim units are
nfet_01v8_lvt 4/16 devices in weak inversion; an LSB is two devices. A replica of the tail
(sixteen 0.42/20 devices in series on VREF) feeds an lvt PMOS diode, whose four copies each
drive a diode of four 2/8 devices: VB for the 1 LSB group and the mid-code half unit, and VB1,
VB2 and VB3 for the 2, 4 and 8 LSB groups (the CAL half unit is on VB3). The units are larger
than the diode devices on purpose: in this kit a 4/16 device carries 1.29 times the current of a
2/8 one at slow_cold and 1.13 times at fast_hot, which takes most of the n Vt slope out of the
LSB. The trim is sign and magnitude about mid code: code 16 + m sinks m + 1/2 LSB from Y, code
15 - m sinks m + 1/2 LSB from X, and CAL = 1 adds half an LSB on X, so the SAR ends within half
an LSB. A unit in use
conducts all the time, into XS, YS or the rail, through switches whose gates swing to INN (0.6 V)
and so also act as the units' cascodes. XS and YS follow X and Y through lvt pass gates until the
latch has decided, and are then held at about VDD - 0.4 V by lvt followers until CLK falls.

In regulation after a calibration, the 2, 4 and 8 LSB groups and the CAL half unit are off
unless selected (their cascodes all off, so their drains fall to 0 V). A latch set by CAL and
cleared by RSTN keeps them on from a reset until CAL falls, so they are settled through the SAR.
Each group has a bias node of its own, so switching one off disturbs no unit in use.
From a rail ramp from 0 V (10 us, tt, scratch transient) the replica takes about 200 us to
start, and VB to VB3 are within 1 mV after 0.61-1.36 ms (0.49-0.58 ms with 2/8 units), as the
larger units load the nodes with four times the gate area. VB3, with the 8 LSB group, is the
slowest.

Figures from `signoff sim -j 2 signoff/gemboost.toml offset --corner CORNER` (20 samples,
schematic), `signoff sim ... comp --corner CORNER` (nominal, schematic; energy and idle current in
regulation after a CAL pulse) and `signoff sim ... noise --corner typical`:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| residual after the SAR, worst (R3, limit 3 mV) | 1.78 mV | 1.91 mV | 1.20 mV |
| raw offset sigma, mid code (limit 8 mV) | 5.89 mV | 5.80 mV | 5.81 mV |
| LSB at codes 15-16 (2.7-3.6 mV) | 2.77-3.17 mV | 2.77-3.17 mV | 3.08-3.55 mV |
| mid-code DNL (limit 0.25 LSB) | 0.052 LSB | 0.128 LSB | 0.098 LSB |
| range, smaller end (limit 40 mV) | 41.2 mV | 40.7 mV | 41.7 mV |
| decision at 1 mV (limit 660 ns at slow_cold) | 290 ns | 599 ns | 181 ns |
| energy a decision at 500 kHz | 75 fJ | 58 fJ | 139 fJ |
| idle current (CLK low) | 13.1 nA | 8.2 nA | 23.9 nA |
| charge into INP over the high phase | 3.4 fC | 2.6 fC | 4.1 fC |
| input noise (.noise estimate) | 500 uV | | |

Every sample at every corner gives its values (20 of 20). The table is for the sizes before the
layout. With the latch, precharge, pass gates and clock buffer changed for the drawn core (and no
wire estimates in either), the schematic at typical went from 240.9 to 180.4 ns for the decision
at 1 mV, 72.6 to 60.6 fJ a decision and 13.4 to 13.2 nA idle (`signoff sim -j 1
signoff/gemboost.toml comp --corner typical --schematic`), and, nominal, from 0.80 to 0.83 mV
residual, 2.13 to 2.00 mV raw offset, 2.92 to 2.83 mV LSB, 0.033 to 0.027 LSB DNL and 43.3 to
43.2 mV range (`signoff sim -j 1 signoff/gemboost.toml offset --corner typical --schematic
--samples 0`). The schematic's 20-sample runs have not been repeated with the new sizes. In the whole circuit (`signoff sim
signoff/gemboost.toml top --corner typical --at iload=1e-7 --at vdd=0.45`, schematic) it
calibrated to 10000 with TAP 2.54 mV above VREF at the first trip, and VOUT was in the window
after 100 CK periods and within 31.9 mV of 0.90 V after that (9.3 CPU s a period for the whole
run; 2.24 mV, 103 periods, 32.9 mV and 8.2 s with 2/8 units).

At typical the idle current is the replica and its four copies (about 8 nA), the 1 LSB group
(dumped at mid code) and the mid-code half unit; it costs about 80 nA at VIN. With the decisions,
75 fJ at 500 kHz is 42 nA from the rail on average, about 250 nA at VIN. The comparator has 247
MOSFETs; per CK period about 15 internal nodes switch (clock, S, F, X, Y, P, Q, XS, YS and the
done latch; the output latch only when the decision changes).

### Failures and fixes

- **A weak-inversion tail built from unit devices (88 um2) lost the integration** (scratch
  transients at tt). Switched at its source, it kicked S up by 0.26 V at each strobe and the pair
  did not conduct for 400 ns; switched at its drain, S fell to 0.02 V and the pair decided in the
  surge, with an LSB of 0.67 mV instead of 3.1 mV (offset bench, tt, nominal). Cause: the tail's
  junction and channel capacitance (about 85 fF) swings by 0.2-0.3 V every cycle, more charge
  than the pair integrates. Fix: a small tail on VREF, switched at its drain, and the units
  biased from a replica of it.
- **A trim unit switched on and off with the tail cannot be matched and fast at once**
  (analysis). A unit with the area for a few percent of current mismatch holds about ten times
  the charge that its nA current integrates in a decision. Fix: the units stay biased.
- **Deselected units turned the SAR's decisions wrong** (a scratch run of code changes between
  two strobes, tt). A unit whose drain falls to 0 V couples about 42 fF into VB (its gate-drain
  capacitance in the linear region), and VB, a diode at about 1 nA with 5 pF on it, holds the
  step for hundreds of microseconds: the first decision after 16 to 24 moved by 14 mV. Fix: every
  unit conducts all the time, into XS, YS or the rail, and XS and YS leave X and Y once the latch
  has decided, so no drain falls as X and Y collapse.
- **The mid-code step went backwards** (t16 - t15 = -3.5 mV, offset bench, tt, nominal). Cause:
  with lvt steering switches on rail-level gates the units' drains sat at 0.48 V; as X and Y fell
  past it the drain charge went into the selected node. Fix: select gates on INN and regular
  switches, W/L in proportion to the units' current (by L, to keep X and Y small), so the drains
  sit at 0.1-0.25 V at every corner. The half unit made of two devices in series came out at 0.68
  of a half for the same reason; the half units are now single devices and an LSB two of them.
- **The replica's mirror left it in triode** (0.3 nA instead of 0.9 nA at ss, 0 C, scratch
  operating point). A regular pfet at a few nA needs about 0.85 V. Fix: lvt PMOS mirror, 240 and
  80 um2, as its ratio scales the LSB of every sample.
- **XS lagged X by 0.4 V at ss, 0 C** (scratch transient), so the units discharged XS and not X.
  Fix: lvt pass gates.
- **EV oscillated at ff, 70 C** (scratch transient): the rail switch fed X and Y through the
  closing pass gate, Q rose again and EV with it. Fix: the decision is latched until CLK falls,
  and the rail switch closes two gates after the pass gates open.
- **The latch stalled at both ends of the corners** (scratch transients). lvt pull-ups leak tens
  of nA at ff, 70 C against a tail of about 100 nA; hvt pull-ups left P and Q at 0.5 V for 500 ns
  at ss, 0 C. With the latched done signal the lvt 0.84/0.5 pull-ups decide at both corners.
- **INN was softer than INP** (10 kOhm with 0.6 pF, against TAP's 3 pF): the falling node's
  Miller kick came back through GN and not GP, and trim groups on X acted about 20% stronger than
  on Y at ff, 70 C. Fix: 3 pF of MIM on INN. A smaller asymmetry is still seen at ff, 70 C: the
  1 LSB group steps 3.9 mV on X and 2.3 mV on Y (scratch threshold curve, nominal).
- **The trim range was lopsided at ss, 0 C** (code 0 beyond -100 mV, code 31 at +40 mV, scratch
  threshold curve): the trim's current held X and Y through hvt precharge devices, which dropped
  58 mV at 15 nA, so the loaded side started the decision low. Fix: regular-Vt precharge on X and
  Y (code 0 at -43.7 mV and code 31 at +45.0 mV after it, nominal).
- **The SR latch was slow at ss, 0 C**: P and Q fall only to about 0.3 V there, where an hvt
  pull-up gives 0.2 nA. Fix: regular-Vt pull-ups on the P and Q inputs.
- **Slow_cold sample 17 never flipped at code 0, down to -445 mV** (offset bench, slow_cold, 20
  samples). A transient of that sample at code 0 showed a tail current of 21 nA against 37 nA
  nominal: the minimum regular tail switch (0.42/0.15) had a threshold of 1.00 V against 0.88 V
  nominal, with 0.855 V on its gate, so F sat at 0.04 V and the tail was out of saturation. The
  kit scales the threshold mismatch of a minimum regular NMOS to a sigma of about 55 mV. With the
  tail starved, the 15.5 LSB of units on X outweighed the whole tail. Fix: a 0.84/0.5 switch
  (sigma about 8 mV), which gives that sample 41 nA.
- **Fast_hot samples 9 and 16 left the latch undecided at code 1** (OUTN at 0.24-0.32 V when
  read). A transient of sample 9 at -52.9 mV showed that once the done signal had opened the pass
  gates and pulled XS and YS to the rail, the lvt PMOS pass devices (gate at the rail, Vgs = 0)
  leaked 35-75 nA from XS and YS into X and Y; the losing side stayed at 0.54 V against the pair,
  and Q, fed by its latch PMOS's 11 nA off current through M4, stayed at 0.59 V. Fix: XS and YS
  are held by lvt followers to about VDD - 0.4 V, below the PMOS gate level; the units' cascodes
  stay in saturation there.
- **The trim's static current could not be cut by switching the units with the clock**
  (analysis and a scratch AC run). The kit's model gives a 2/8 unit 43 fF of gate-drain
  capacitance at Vds = 0 (5 fF at 0.1 V), so bringing a unit's drain from 0 V up to its cascode
  level takes about 3 fC, more than the 2.4 fC its 1.2 nA carries in a whole 2 us period, and
  the charge lands on the shared bias node, some 40 mV for all units at once, as the node has no
  more capacitance than the units' gates. Biasing the units only from before the strobe, with
  VB sampled or decoupled, meets the same charge. Fix: the groups that matter only for large
  offsets (4 and 8 LSB, 29 nA at tt) are switched off by code in regulation, each on its own
  bias node, so a group that switches off kicks only its own node (scratch transient at tt: VB
  unchanged to 10 uV while VB2 and VB3 fell 20 mV). A long scratch run at code 20, tt, gave the
  same threshold (13.56 mV) after 60 periods with the 8 LSB group off and with it on.
- **The 1 LSB group stepped 3.9 mV on X and 1.8 mV on Y at ff, 70 C** (scratch threshold curve,
  nominal; the first landing saw 3.9 and 2.3 mV). An ideal 4 nA sink on XS or YS moved the
  threshold by the same 3.0 mV either way, so the core was symmetric. INN sat at 0.5991 V with the
  group selected and at 0.6000 V with it dumped: the dump selects on INN took INN-level inputs,
  whose lvt PMOS then sat at Vgs = 0 and leaked about 90 nA out of INN at ff, 70 C, a 0.9 mV shift
  of the reference with each selected group. Fix: dump selects whose pull-ups take the rail-level
  trim signals; the steps are 2.77-3.01 mV after it.
- **The 8 LSB group lost 9% at ss, 0 C** (scratch operating point at code 31): its 0.42/0.5
  cascode switches left its drain at 47 mV, where the units are in triode. Fix: 0.84/0.3 switches
  (drain about 90 mV at ss, 0 C) and 0.42/0.5 for the 4 LSB group.
- **Device geometry moves the current in this kit**: at one VB a 4/16 device carries 1.21 (tt),
  1.29 (ss) and 1.13 (ff) times a 2/8 one, and a stack of two 2/8 devices 0.537 times (scratch
  operating points). So the diodes and the mid-code half unit are made of 2/8 devices, two over
  two, which carry 7% more than one device at every corner; the groups' steps are that much
  smaller than the mid-code step.
- **The comp bench's idle current read 28.6 nA at slow_cold**: its window began 100 ns after CLK
  fell, where XS and YS are still being pulled back up at ss, 0 C (the done latch resets about
  200 ns after CLK falls there). The window is now the last 450 ns of the period.
- **Smaller latch devices stalled the latch at fast_hot** (offset bench, fast_hot, 20 samples;
  sample 7 gave no decision at code 0, OUTN at 0.44 V). To save energy the latch had been cut
  to 0.42/0.5 and the precharge, pass gates and followers made smaller. A transient of that
  sample at code 0, 58.19 mV below VREF, showed X and Y at 0.33 and 0.30 V and P and Q at 0.75
  and 0.79 V for 200 ns before they parted; with the 0.84/0.5 latch put back (all else the same)
  every decision near that threshold was complete by the read. Fix: the latch stayed 0.84/0.5.
  The drawn wiring later made the smaller gates worth it again (see the layout's failures).
- **A smaller precharge, pass gates and followers cost R3 at fast_hot** (the same bench, with the
  0.84/0.5 latch): sample 20 ended at 3.05 mV, and its step from code 0 to 1 was 0.44 mV against
  3.56 mV with the larger devices; LSB 3.33-3.98 mV and energy 120 fJ at fast_hot (74 fJ
  typical). Fix: the precharge (0.84/0.15), pass gates (0.84) and followers (0.42/0.5) stayed.
  The drawn core has 0.42 precharge and pass gates again (see the layout's failures).
- **The LSB followed n Vt** (offset bench, 20 samples: 2.61-3.08 mV at slow_cold and 3.55-3.89
  mV at fast_hot against a window of 2.7-3.6 mV; nominal 2.86 and 3.61 mV in scratch threshold
  curves). Units and diodes were the same 2/8 device, so the units' share of the replica current
  was the same at every corner and the LSB rose with the temperature and the pair's inversion.
  Fix: 4/16 units on diodes of 2/8 devices, which the kit gives 1.29 times a 2/8 device's current
  at ss, 0 C and 1.13 times at ff, 70 C; the nominal LSB is then 3.23 mV at slow_cold and 3.38 mV at
  fast_hot (PD 11.9/20), and PD 12.5/20 centres the samples in the window.
- **The offset bench's bisection found false thresholds** (steps of exactly 2.98 mV): its first
  decision at each code followed a code change and was a transition decision. Fix: the
  bisection holds the code from the period before; the SAR's decisions keep their code changes,
  30 ns after CLK falls, as in the logic.

### Open

- Energy a decision is 75 fJ at typical (limit 40 fJ), about 24 fJ of it static (13.1 nA). The
  idle current is under the comparator's 20 nA budget, which must also cover the dynamic part.
  The drawn layout gives 92.0 fJ and 13.2 nA at typical (`signoff sim -j 1 signoff/gb_comp.toml
  comp --corner typical`, extracted).
- Kickback into INP is up to 4.1 fC over the high phase, as X and Y collapse (limit 2 fC).
- The bias nodes take up to 1.4 ms to settle after the rail first comes up (scratch transient
  at tt), over twice as long as with 2/8 units. The whole-circuit bench starts from an operating
  point, so it does not show whether they have settled by the first calibration after a start
  from 0 V.

### Layout

`layout/gb_comp.tcl` draws gb_comp in Magic (`make layout`, GDS and .mag in `build/layout/`;
`make layout-png` redraws `doc/gb_comp_layout.png`). It reads the devices and nets from
`cells/gb_comp.spice` and places them in rows of single devices by a table in the script. Each
terminal rises on a metal1 stub to its net's metal2 track in the channel above its row, and a net
that reaches more than one channel gets one metal3 column. The matched parts are placed as follows:

| Part | Placement |
|---|---|
| trim units (35 of 4/16) | five rows of seven in a common-centroid pattern of the 1, 2, 4 and 8 LSB groups, the mid-code and the CAL half units, one 4/16 dummy at each row end |
| bias diodes (16 of 2/8) | two rows, each group mirrored about the centre, 2/8 dummies at the ends |
| input pair | two 1/1 fingers each, ABBA, with 1/1 dummies; the fingers merge in LVS |
| StrongARM core: pair, tail, latch, precharge, pass gates, holds, steering switches | drawn by hand, mirrored about the block's centre line, X side left; X, Y, XS, YS, P and Q on li and metal1, CLKT on a metal3 spine up the centre line |
| clock buffer, done latch and output latch | drawn by hand in two rows above the latch, the PMOS of each row facing the other's NMOS |
| other gates and selects | NMOS and PMOS rows in turn, in netlist order; the PMOS on INN in a well of their own |

Body taps stand at most about 12 um apart in every row, so Magic's latch-up rules (LU.2, LU.3) hold.
INN's 3 pF is two cap_mim_m3_1 units of 30 x 25 um, since the kit's MIM is at most 30 um on a
side; the schematic has the same two units. The wire load estimates are gone from the schematic,
as gemboost.toml now simulates the extracted netlist.

`signoff run signoff/gb_comp.toml --only drc,lvs,pex` gives DRC clean (KLayout deck and Magic),
LVS matched and capacitance extracted; 180.5 x 267.6 um, 48,504 um2. The layout fault
(`tests/faults/layout_tap_no_mcon.patch`, taps without their mcon) applied to a copy of the
project fails LVS there (`--only lvs`: INN and VDD lose their well bodies), as it should.

The drawn wiring of the core's nodes (`signoff extract`, this layout):

| Net | X, Y | XS, YS | P, Q | CLKT | CLKB | EV, EVB | OUTP, OUTN | CAL |
|---|---|---|---|---|---|---|---|---|
| wiring | 1.1 fF | 2.4 fF | 4.0, 3.9 fF | 5.7 fF | 2.9 fF | 6.0, 5.6 fF | 4.0, 3.9 fF | 31 fF |

Decision time at 1 mV from `signoff sim -j 1 signoff/gb_comp.toml comp --corner C` (extracted;
the row comp_decision is at most 660 ns at slow_cold): 625.8 ns at slow_cold, 280.4 ns at
typical and 157.3 ns at fast_hot.

The offset bench on the extracted netlist (`signoff sim -j 1 signoff/gemboost.toml offset
--corner C`, gb_comp's layout key in gemboost.toml) gives the figures below. The 20-sample run
took 62 CPU minutes at typical, so slow_cold and fast_hot have nominal runs only (`--samples 0`);
their 20-sample runs have not been made yet.

| Figure | typical, 20 samples | typical, nominal (first pass of the shrink) | slow_cold, nominal | fast_hot, nominal |
|---|---|---|---|---|
| residual after the SAR, worst (R3, limit 3 mV) | 2.27 mV | 0.27 mV | 0.27 mV | 0.23 mV |
| raw offset at mid code | mean 1.46 mV, sigma 5.25 mV | 2.63 mV | 2.69 mV | 3.00 mV |
| LSB at codes 15-16 (2.7-3.6 mV) | 2.70-3.08 mV | 2.89 mV | 2.95 mV | 3.23 mV |
| LSB at codes 0-1 | 3.13-5.06 mV | 3.66 mV | 3.47 mV | 7.56 mV |
| mid-code DNL (limit 0.25 LSB) | 0.049 LSB | 0.017 LSB | 0.062 LSB | 0.030 LSB |
| range, smaller end (limit 40 mV) | 42.5 mV | 45.5 mV | 41.9 mV | 44.9 mV |

The second column is the layout with only the narrower latch NMOS, precharge and pass gates
(before the 0.42/0.5 latch PMOS and the two-finger clock buffer). The smallest LSB at typical
(2.703 mV, sample 17) is close to the window's lower end, and the step from code 0 to 1 at
fast_hot (7.56 mV nominal) is over twice the mid-code LSB; both want the 20-sample runs at
slow_cold and fast_hot.

Ten samples at fast_hot (`signoff sim -j 1 signoff/gemboost.toml offset --corner fast_hot
--samples 10`, extracted, 19 CPU minutes) all decided: residual 0.19-1.05 mV, raw offset mean
1.21 mV and sigma 4.96 mV, LSB 2.98-3.52 mV, DNL at most 0.122 LSB, range at least 43.1 mV, and
steps from code 0 to 1 of 3.0-7.3 mV.

### Extracted offset over 20 samples at each corner

What ran: the offset bench in the CI run of 900514b, gb_comp extracted, 20 fixed-seed samples a
corner.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| residual (R3, <= 3 mV) | 0.11-2.27 mV | 0.11-**14.39** mV | 0.19-2.89 mV |
| raw offset, mean and sigma | 1.46, 5.25 mV | 1.19, 4.92 mV | 1.66, 5.31 mV |
| schematic (CI of 6c2c56e), mean and sigma | 2.19, 5.89 mV | 2.01, 5.80 mV | 2.49, 5.81 mV |
| LSB at codes 15-16 | 2.70-3.08 mV | 2.83-3.36 mV | 2.98-3.52 mV |
| DNL | <= 0.049 LSB | <= 0.114 LSB | <= 0.145 LSB |
| range | >= 42.5 mV | >= **35.9** mV | >= 43.1 mV |

The layout's own asymmetry moves the mean by -0.7 to -0.8 mV at every corner. At slow_cold two
samples miss R3: sample 15 (raw -5.59 mV) ends at code 24 and sample 1 (raw +11.3 mV) at code
9, 14.4 and 6.7 mV off, so the SAR took a wrong decision at least once in each. The extracted
decision at slow_cold takes 626 ns of the 660 ns the clock contract gives, and a decision near
the threshold takes longer still, so the likely cause is a decision not finished by the strobe's
end. Five samples at slow_cold have under 40 mV of range. Not fixed.

### Failures and fixes of the layout

- **The extracted comparator does not decide within a strobe** (`signoff sim
  signoff/gb_comp.toml comp --corner C`, extracted). At fast_hot the decision at 1 mV takes 699 ns
  (181 ns on the schematic with the 1 fF estimates), and at typical and slow_cold the threshold
  search runs into its +20 mV end, as no decision completes in the 1 us high phase. The offset
  bench stops at its first strobe at every corner (`signoff sim signoff/gemboost.toml offset
  --corner C --samples 0`: "no decision" at typical and slow_cold, "no threshold found near 53.7
  mV" at fast_hot), so no extracted R3 figure exists yet. A scratch transient at slow_cold, +5 mV,
  showed CLKT taking 300 ns to rise and X falling only to 0.55 V in the 1 us phase. Cause: the
  drawn wiring is far above the 1 fF estimates. Extracted wiring capacitance per net (`signoff extract
  signoff/gb_comp.toml`, this layout): X 14.8 fF, Y 12.7 fF, XS 19.7 fF, YS 18.9 fF, P 24.8 fF,
  Q 26.2 fF, CLKT 23.6 fF, CLKB 13.1 fF. XS and YS integrate with X and Y, so the integrating node has about
  four times the schematic's capacitance, at the same tail current. The junctions alone cost
  part of it: the same netlist without its wiring capacitors decided in 757 ns at slow_cold (501
  ns on the schematic without estimates), with 0.85 um source and drain diffusions. Tried: the
  clock and latch gates moved next to the core and the auto rows made NMOS and PMOS in turn (CLKB
  38.3 to 13.5 fF; P and Q unchanged at 26-29 fF); a wider track pitch of 0.7 um (no gain,
  dropped); 0.5 um diffusions contacted at their outer edge (fast_hot 772 to 699 ns). Not fixed.
  What is left is a core drawn by hand with shared diffusions and local li and metal1 between the
  pair, latch, pass gates and steering switches (X, XS, P and Q each on a few um of wire), or a
  faster integration (tail and replica scaled up together, which keeps the LSB but raises the
  energy a decision, already 75 fJ on the schematic against 40 fJ). Fixed by the hand-drawn
  core and smaller gates on X, Y, P and Q, below.
- **comp_decision with the hand-drawn core, three attempts** (`signoff sim -j 1
  signoff/gb_comp.toml comp --corner C`, extracted):

  | Attempt | slow_cold | typical | fast_hot |
  |---|---|---|---|
  | hand-drawn core (X 1.2 fF, XS 2.5 fF, P 4.3 fF and CLKT 5.7 fF of wiring) | 759.7 ns | | |
  | latch NMOS 0.84/0.5 to 0.42/0.25, precharge of X and Y and the pass gates 0.42 wide | 666.8 ns | 291.5 ns | 176.8 ns |
  | latch PMOS 0.84/0.5 to 0.42/0.5, clock buffer two fingers, core rows closed up over the narrower devices | 625.8 ns | 280.4 ns | 157.3 ns |

  The third meets the row. Scratch runs of the extracted slow_cold deck with the wiring
  capacitors of one group of nets removed at a time showed where the time went (second
  attempt): P and Q 135 ns, X, Y, XS and YS 96 ns, CLKT 55 ns, OUTP and OUTN 29 ns. At ss, 0 C
  the tail's few tens of nA discharge X and then P, so each fF there costs tens of ns. The
  CLKT buffer (PMOS 1.68/0.25, NMOS 0.84/0.15) gave 12 ns of it and leaks 16 pA at ff, 70 C.
- **A 0.42/0.35 latch PMOS stalled the latch at fast_hot** (comp bench, extracted: threshold
  11.9 mV and no decision 1 mV below it, 606.1 ns at slow_cold). A transient 1 mV below the
  threshold showed P stopped at 0.7 V with Q at 0.94 V and X at 0.47 V for over 1 us: the off
  pull-up, short and lvt, fed P about as fast as the pair drained X through the latch NMOS. Fix:
  0.42/0.5, which leaks half as much as the old 0.84/0.5 (623 ns at slow_cold and 157 ns at
  fast_hot in scratch runs of the same netlist).
- **The comp bench's energy and idle current at slow_cold are not figures of regulation with
  the drawn CAL** (extracted: 113 fJ and 56 nA, against 45 fJ and 8 nA on the schematic). CAL
  carries 31 fF of wiring, and the bench's kit inverter at ss, 0 C and 0.855 V takes about 130 ns
  to lift 30 fF to half the rail, so CAL reached only 0.43 V in its 150 ns pulse, the calibrated
  latch never set and the 2, 4 and 8 LSB groups stayed on. The logic holds CAL for whole CK
  periods, so the whole circuit does not see this; the bench needs a longer CAL pulse for these
  two figures. Not changed here.
- **The comp bench's energy at fast_hot is ringing** (extracted: 300 fJ and 85 nA idle).
  i(vddc) swings by about 2 uA from one time point to the next at the bench's 20 ns step while
  every node stands still; a scratch run of the same deck at a 2 ns step gives 134 fJ and
  23.9 nA. The decision times are not affected.
- **The threshold moved with the first layout** (fast_hot, nominal: 9.1 mV extracted against
  about 2 mV on the schematic): X carried 2.1 fF more wiring than Y, and XS 0.8 fF more than YS.
  The hand-drawn core is mirrored (X and Y within 0.02 fF, XS and YS equal), and the nominal raw
  offset at fast_hot is 3.0 mV extracted.
