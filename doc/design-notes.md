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

## Clock generation, level shift and reset (gb_osc, gb_lvl, gb_rstup)

Figures from `signoff sim` of the benches named, on the schematic.

- **The phase pull-down could not run from VIN.** At 0.38 V, ss, 0 C, nfet_01v8_lvt gives 0.5 nA/um
  at L = 0.15 um and 4-7 nA/um at L = 0.5-1 um, so 8 pF edges of 5% of T would need about 3000 um
  of gate. Fix: the phase drivers' gates swing to an internal rail v2 of about 2 VIN (6-13 uA/um).
- **No lvt PMOS works across the corners.** pfet_01v8_lvt on at ss (VSG = 0.38 V) against off at ff
  (VSG = 0) differs only 1.4-2.7 times (off current 20-130 nA/um at ff). No lvt PMOS can hold a
  phase low, bias a mirror from VIN, or act as a sleep header at both corners (the architecture's
  EN header of DR-10 does not set the asleep current by itself). Fix: NMOS-only phase drivers (a
  pull-down with its gate on v2 and a bootstrapped NMOS follower as pull-up), so that the asleep
  leakage is that of NMOS that are off: 0.59 nA asleep at 0.20 V, ff, 70 C (a scratch run of gb_osc
  alone).
- **The ring is slower at ff than at tt.** With strong switches at ff each starved stage waits for
  a full input swing; per unit of starving current it is 2.4 times slower than at tt (with an ideal
  bias: 343, 495 and 242 kHz at ss, tt and ff). Open: a sharpening stage or a retuned bias.
- **The v2 doubler did not start.** Its cross-coupled precharge NMOS saw only about VIN of gate
  drive, with body effect, and once v2 fell below VIN the v2-gated stages could not turn their PMOS
  off. Fix: precharge NMOS with body at VIN, L = 0.15 um and wide; the doubler driven from the VIN
  domain; v2 held at VIN while EN is low.
- **A core wholly on v2 deadlocked at start-up.** The whole core on v2 with a MOS-resistor beta
  multiplier (resistor gated from v2) gave corner-tolerant ring frequencies with v2 forced, but its
  resistor is off while v2 is near VIN, so the bias never starts. Open: this is the route to the
  slow and fast corners; gb_osc has for now a fixed bias (a fully-on long lvt PMOS) with no start-up
  path and no deliberate soft start (the v2 build-up of about 50 us acts as one).
- **Shorted nodes in a trial netlist.** SPICE node names are case-insensitive (A = a): distinct names.
- **pfet_01v8 W = 0.42 um, L = 20 um stops BSIM4's parameter check at ss**; and a regular pfet of
  L >= 0.35 um has |Vth| near 0.9 V, almost off at VSG <= 0.76 V.
- **gb_lvl's falling output edge is slow** (172 ns at typical): one edge of the level latch waits for
  the current-limited recharge of its long-L loads; an SR output latch did not help, since both
  nodes are low at each switch. At slow_cold the loads beat a 0.38 V input and it fails (open).

Status of the first cut: gb_osc works at typical only (335 kHz, `osc` t_start_us 62.9), not at
slow_cold (its ring runs at about 5 kHz: the fixed bias falls about 100 times) and at fast_hot runs
at 1.73 MHz, over the 1.5 MHz budget; awake with no pump cycles it takes 151 nA at typical, three
times its 50 nA budget. gb_lvl works at typical and fast_hot, not at slow_cold. gb_rstup works at
every corner (t_fall_us 2.2, 5.6 and 2.8 us at typical, slow_cold and fast_hot).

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
  expected about 300 nA; the load and the rail's overhead need about 155 nA. Open.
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
- **gb_wake awake takes 21-24 nA at fast_hot**, over its 20 nA budget (about 4 nA typical). Open.
- **gb_por's models failed at slow_cold:** nfet_01v8 0.42/20 um failed gmin stepping (fix: L = 10);
  pfet_01v8_hvt 0.42/20 um stops at a model check (fix: W = 1).
- **gb_por's OVP never switched** with its NMOS gate at 0.4-0.5 VOUT: near 1 V the hvt PMOS is in
  moderate inversion and the NMOS gains faster, so the detector was not monotonic. Fix: both gates
  at VOUT/4.
- **gb_por's OVP releases late at slow_cold** (at 0.87 V on a 65 mV/ms fall): its sense branch runs on
  picoamps there. Open; it matters only if OVP fires at slow_cold.

## The whole circuit (top)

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

## Comparator (gb_comp)

gb_comp is a StrongARM with an nfet_01v8_lvt pair on continuous-time gates and a 5-bit current
trim. The tail is an nfet_01v8_lvt 0.42/16 on VREF, switched at its drain. The trim units are
nfet_01v8_lvt 2/8 devices in weak inversion; an LSB is two devices. A replica of the tail
(sixteen 0.42/20 devices in series on VREF) feeds an lvt PMOS diode, whose three copies each
drive a diode of four unit devices: VB for the 1 and 2 LSB groups, the mid-code half unit and the
CAL half unit, VB2 for the 4 LSB group and VB3 for the 8 LSB group. The trim is sign and
magnitude about mid code: code 16 + m sinks m + 1/2 LSB from Y, code 15 - m sinks m + 1/2 LSB
from X, and CAL = 1 adds half an LSB on X, so the SAR ends within half an LSB. A unit in use
conducts all the time, into XS, YS or the rail, through switches whose gates swing to INN (0.6 V)
and so also act as the units' cascodes. XS and YS follow X and Y through lvt pass gates until the
latch has decided, and are then held at about VDD - 0.4 V by lvt followers until CLK falls.

In regulation after a calibration, the 4 and 8 LSB groups are off unless selected (their cascodes
all off, so their drains fall to 0 V). A latch set by CAL and cleared by RSTN keeps them on from a
reset until CAL falls, so they are settled through the SAR, and each sits on its own bias node, so
switching one off disturbs no unit in use. After a reset their nodes take about 100 us to settle
(a scratch transient at tt: VB2 and VB3 5-10 mV high 20 us after the reset, within 1 mV after
100 us); in the start-up sequence RSTN is low far longer than that.

Figures from `signoff sim signoff/gemboost.toml offset --corner CORNER` (20 samples, schematic)
and `signoff sim ... comp --corner CORNER` (nominal, schematic; energy and idle current in
regulation after a CAL pulse):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| residual after the SAR, worst (R3, limit 3 mV) | 1.64 mV | 2.30 mV | 2.27 mV |
| raw offset sigma, mid code (limit 8 mV) | 5.65 mV | 5.56 mV | 5.56 mV |
| LSB at codes 15-16 (2.7-3.6 mV) | 2.98-3.45 mV | 2.70-3.39 mV | 3.52-4.14 mV |
| LSB at codes 0-1 | 4.09-5.31 mV | 1.75-4.81 mV | 1.69-8.59 mV |
| mid-code DNL (limit 0.25 LSB) | 0.083 LSB | 0.167 LSB | 0.137 LSB |
| range, smaller end (limit 40 mV) | 45.8 mV | 41.0 mV | 46.9 mV |
| decision at 1 mV (limit 660 ns at slow_cold) | 290 ns | 599 ns | 180 ns |
| energy a decision at 500 kHz | 97 fJ | 64 fJ | 162 fJ |
| idle current (CLK low) | 20.4 nA | 12.2 nA | 36.0 nA |
| charge into INP, decision (0.3 us) / high phase | 1.1 / 3.4 fC | 0.7 / 2.6 fC | 2.6 / 4.1 fC |

At typical the idle current is the replica and its copies (8.4 nA), the 1 and 2 LSB groups and
the CAL half unit (10.2 nA, dumped at mid code) and the mid-code half unit (1.9 nA); it costs
about 120 nA at VIN. The comparator has 237 MOSFETs; per CK period about 15 internal nodes switch
(clock, S, F, X, Y, P, Q, XS, YS and the done latch; the output latch only when the decision
changes).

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
- **The offset bench's bisection found false thresholds** (steps of exactly 2.98 mV): its first
  decision at each code followed a code change and was a transition decision. Fix: the
  bisection holds the code from the period before; the SAR's decisions keep their code changes,
  30 ns after CLK falls, as in the logic.

### Open

- Energy a decision is 97 fJ at typical (limit 40 fJ), about 37 fJ of it static (20.4 nA) and
  60 fJ the charging of X, Y, XS, YS, P or Q (30 fJ), the done latch and its pass gates (12 fJ),
  the clock (8 fJ) and the followers (5 fJ). The idle current is 20.4 nA against the comparator's
  20 nA budget, which must also cover the dynamic part.
- The mid-code LSB follows n Vt: the nominal LSB is 2.95 mV at slow_cold, 3.10 mV at typical and
  3.80 mV at fast_hot (scratch threshold curves), 1.29 times as large at fast_hot as at slow_cold,
  while the window is 1.33 wide, so with a sample scatter of about 4.5% (sigma) the 20 samples at
  fast_hot lie at 3.52-4.14 mV. The units and the tail are matched devices at one gate voltage,
  so their ratio does not change with temperature; a ratio falling as 1/T would need a second
  bias regime.
- Kickback into INP is 0.7-2.6 fC in the decision but up to 4.1 fC over the high phase, as X and
  Y collapse (limit 2 fC).
