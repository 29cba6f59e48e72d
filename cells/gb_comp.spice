* gb_comp: StrongARM comparator with current trim

* small gates: nfet_01v8 with pfet_01v8_hvt pull-ups, since a regular pfet at L = 0.15 leaks
* 1.4 nA off at ff, 70 C, 0.945 V and the hvt one 5 pA
.subckt gb_comp_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=2.26 ps=2.26
.ends gb_comp_inv

.subckt gb_comp_nand2 A B Y VDD VSS
XN1 Y A n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN2 n B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
.ends gb_comp_nand2

.subckt gb_comp_nor2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP1 p A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=2.26 ps=2.26
XP2 Y B p VDD sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=2.26 ps=2.26
.ends gb_comp_nor2

* select gates on a low supply (INN, 0.6 V): lvt pull-ups, which turn fully off with a rail-level
* input above their source
.subckt gb_comp_invl A Y VL VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP Y A VL VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
.ends gb_comp_invl

.subckt gb_comp_norl A B Y VL VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP1 p A VL VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
XP2 Y B p VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
.ends gb_comp_norl

* dump select on INN: high when the bit and TRIM4 differ. The pull-ups take rail-level inputs,
* which turn the lvt PMOS fully off; fed from SX and SY (at INN) they sat at Vgs = 0 and leaked
* up to 90 nA out of INN at ff, 70 C, which moved INN by 0.9 mV with each selected group.
.subckt gb_comp_selz A AB S SB SX SY Z VL VSS
XN1 Z SX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN2 Z SY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP1 p1 AB VL VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
XP2 Z S p1 VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
XP3 p2 A VL VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
XP4 Z SB p2 VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
.ends gb_comp_selz

* the same, held low while OFF is high
.subckt gb_comp_selzo A AB S SB SX SY OFF Z VL VSS
XN1 Z SX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN2 Z SY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN3 Z OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP0 p0 OFF VL VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
XP1 p1 AB p0 VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
XP2 Z S p1 VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
XP3 p2 A p0 VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
XP4 Z SB p2 VL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
.ends gb_comp_selzo

* SR latch gate: A from the StrongARM (the same pin on both sides, for equal loads on P and Q),
* B cross-coupled, C the clear; 0.84 um pull-ups for the rising edge at ss, 0 C, the one on A
* regular Vt, since P and Q fall only to about 0.3 V there, where an hvt device gives 0.2 nA.
* The clear's pull-up is a regular pfet at L = 0.25 (8 pA off at ff, 70 C): an hvt one left OUTN
* at 0.58 V after a 100 ns RSTN pulse at ss, 0 C with the drawn wiring on OUTN, and the latch
* did not clear.
.subckt gb_comp_nand3 A B C Y VDD VSS
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
.ends gb_comp_nand3

* transmission gate at 0.6 V from a 0.9 V rail, E high = on
.subckt gb_comp_tg A B E EB VDD VSS
XN A E B VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP A EB B VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
.ends gb_comp_tg

* trim half unit: nfet_01v8_lvt 4/16 in weak inversion; an LSB is two of them (128 um2)
.subckt gb_comp_half D VB S VSS
XU D VB S VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends gb_comp_half

* bias diode device: 2/8, not the units' 4/16. The kit gives a 4/16 device 1.29 times the
* current of a 2/8 one at ss, 0 C and 1.13 times at ff, 70 C, so the units' share falls from
* slow_cold to fast_hot and takes out most of the LSB's n Vt slope (nominal LSB 2.86 and 3.61 mV
* with 2/8 units, 3.23 and 3.38 mV with these at PD 11.9/20).
.subckt gb_comp_diode D VB S VSS
XU D VB S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
.ends gb_comp_diode

.subckt gb_comp INP INN CAL CLK RSTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VDD VSS

* ---- clock ----
XG1 CLK RSTN CLKB VDD VSS gb_comp_nand2
* regular pfet at L = 0.25 for the strobe edge at ss, 0 C (8 pA off at ff, 70 C); two fingers,
* since CLKT carries 5.7 fF of drawn wiring and its rise started the integration 40 ns late there
XG2N CLKT CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XG2P CLKT CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=4.52 ps=4.52

* ---- input mux ----
* INN gets TAP's 3 pF, so both gates see the same source in a decision (and in CAL, where both
* hang on INN). With INN only through 10 kOhm, the falling node's Miller kick came back through
* GN and not through GP: trim units on X acted 20% stronger than on Y at ff, 70 C.
* two 30 x 25 units, as the kit's MIM is at most 30 um on a side
XCN1 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XCN2 INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=25
XG3 CAL CALB VDD VSS gb_comp_inv
XT1 INP GP CALB CAL VDD VSS gb_comp_tg
XT2 INN GP CAL CALB VDD VSS gb_comp_tg
* the same two gates on GN, one always on and one always off, so both sides match
XT3 INN GN VDD VSS VDD VSS gb_comp_tg
XT4 INN GN VSS VDD VDD VSS gb_comp_tg

* ---- bias ----
* replica of the tail: sixteen nfet_01v8_lvt 0.42/20 in series on VREF (about 3.5 nA at tt),
* copied at 0.32 into each diode; the replica and the tail match, so the mirror ratio and the
* units' share of the diode current set the LSB (PD 12.5/20 centres it in its window)
XR1 RP INN R1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR2 R1 INN R2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR3 R2 INN R3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR4 R3 INN R4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR5 R4 INN R5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR6 R5 INN R6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR7 R6 INN R7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR8 R7 INN R8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR9 R8 INN R9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR10 R9 INN R10 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR11 R10 INN R11 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR12 R11 INN R12 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR13 R12 INN R13 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR14 R13 INN R14 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR15 R14 INN R15 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
XR16 R15 INN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=2 ps=2
* mirror: lvt, since a regular pfet at a few nA needs about 0.85 V and leaves the replica in
* triode. One copy and one diode for the 1 LSB group and the mid-code half unit (VB) and one each
* for the 2, 4 and 8 LSB groups (VB1, VB2, VB3; the CAL half unit is on VB3), which are switched
* off in regulation when not selected: a group that switches off kicks its own gate node (its
* drains fall to 0 V, where their gate-drain capacitance is largest), and that node takes
* hundreds of microseconds to recover. Copies 8/40 and
* diodes of four devices, as their ratios set the LSB and the group weights of every sample.
XPD RP RP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=20 ad=3.625 as=3.625 pd=25.58 ps=25.58
XPM1 PM1 RP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPM2 VB RP PM1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPM3 PM3 RP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPM4 VB2 RP PM3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPM5 PM5 RP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPM6 VB3 RP PM5 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPM7 PM7 RP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPM8 VB1 RP PM7 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* diodes: two 2/8 devices in parallel over two
XDB1 VB VB DM VSS gb_comp_diode
XDB2 VB VB DM VSS gb_comp_diode
XDB3 DM VB VSS VSS gb_comp_diode
XDB4 DM VB VSS VSS gb_comp_diode
XDC1 VB2 VB2 DM2 VSS gb_comp_diode
XDC2 VB2 VB2 DM2 VSS gb_comp_diode
XDC3 DM2 VB2 VSS VSS gb_comp_diode
XDC4 DM2 VB2 VSS VSS gb_comp_diode
XDD1 VB3 VB3 DM3 VSS gb_comp_diode
XDD2 VB3 VB3 DM3 VSS gb_comp_diode
XDD3 DM3 VB3 VSS VSS gb_comp_diode
XDD4 DM3 VB3 VSS VSS gb_comp_diode
XDE1 VB1 VB1 DM1 VSS gb_comp_diode
XDE2 VB1 VB1 DM1 VSS gb_comp_diode
XDE3 DM1 VB1 VSS VSS gb_comp_diode
XDE4 DM1 VB1 VSS VSS gb_comp_diode

* ---- StrongARM ----
* input pair: 2/1 (sigma Vt 3.9 mV a device), weak inversion at about 35 nA a side at tt
XM1 X GP S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM2 Y GN S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
* tail: nfet_01v8_lvt 0.42/16 on VREF (about 70 nA at tt, 38 nA at ss, 0 C), against the
* replica's 0.42/20 devices; the shorter device gains less with temperature, which flattens the
* LSB's n Vt slope a little. Switched at its drain, whose charge then about matches what S needs
* to fall to its level in the decision. The switch is 0.84/0.5: a minimum regular device (sigma Vt
* about 55 mV in the kit) took the tail out of saturation at ss, 0 C in one sample of 20.
XMT S CLKT F VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XMB F INN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=2 ps=2
* latch: lvt, since regular devices at ss, 0 C sit below threshold at the metastable point (hvt
* pull-ups left P and Q at 0.5 V for 500 ns there). NMOS 0.42/0.25, the W/L of 0.84/0.5 at a
* quarter of the gate on X, Y, P and Q (about 60 ns faster at ss, 0 C). PMOS 0.42/0.5, half the
* gate on P and Q; at 0.42/0.35 their off current at ff, 70 C held P at 0.7 V and the latch stalled
XM3 P Q X VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=2 ps=2
XM4 Q P Y VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=2 ps=2
XM5 P Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=2 ps=2
XM6 Q P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=2 ps=2
* precharge: X and Y carry the trim's current while CLK is low, up to 15 nA at ss, 0 C, which
* an hvt device there dropped by 58 mV and the loaded side started the decision low; 0.42 wide,
* as its junction and overlap load X and Y through the decision
XM7 X CLKT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XM8 Y CLKT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XM9 P CLKT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XM10 Q CLKT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2

* ---- trim ----
* Sign and magnitude about mid code: code 16 + m sinks m + 1/2 LSB units from Y, code 15 - m
* sinks m + 1/2 from X, and CAL = 1 adds half a unit on X, so the threshold is (code - 15.5) LSB
* in regulation and half an LSB lower in calibration. A unit in use conducts all the time, into
* XS, YS or the rail, so its drain never leaves its 0.1-0.3 V cascode level: a unit whose drain
* falls to 0 V kicks its bias node, which then holds for hundreds of microseconds (a code change
* during the SAR moved the threshold by up to 14 mV). The 2, 4 and 8 LSB groups sit on bias nodes
* of their own and, with the CAL half unit, are switched off in regulation after a calibration
* when not selected, which saves most of the trim's current; they are on from a reset until CAL
* falls, so their nodes have settled by the SAR.

* calibrated: set by CAL, cleared by RSTN low
XK1 CALB KR KS VDD VSS gb_comp_nand2
XK2 RSTN KS KR VDD VSS gb_comp_nand2
* OFFC: regulation after a calibration
XK3 KR CAL OFFC VDD VSS gb_comp_nor2
XB0 TRIM0 TRIM0B VDD VSS gb_comp_inv
XB1 TRIM1 TRIM1B VDD VSS gb_comp_inv
XB2 TRIM2 TRIM2B VDD VSS gb_comp_inv
XB3 TRIM3 TRIM3B VDD VSS gb_comp_inv
XB4 TRIM4 TRIM4B VDD VSS gb_comp_inv
* selects on INN (0.6 V), so the switches are also the units' cascodes: Y side when TRIM4 and the
* bit are 1, X side when both are 0, the rail otherwise
XSY0 TRIM0B TRIM4B SY0 INN VSS gb_comp_norl
XSY1 TRIM1B TRIM4B SY1 INN VSS gb_comp_norl
XSY2 TRIM2B TRIM4B SY2 INN VSS gb_comp_norl
XSY3 TRIM3B TRIM4B SY3 INN VSS gb_comp_norl
XSX0 TRIM0 TRIM4 SX0 INN VSS gb_comp_norl
XSX1 TRIM1 TRIM4 SX1 INN VSS gb_comp_norl
XSX2 TRIM2 TRIM4 SX2 INN VSS gb_comp_norl
XSX3 TRIM3 TRIM4 SX3 INN VSS gb_comp_norl
XSZ0 TRIM0 TRIM0B TRIM4 TRIM4B SX0 SY0 SZ0 INN VSS gb_comp_selz
XSZ1 TRIM1 TRIM1B TRIM4 TRIM4B SX1 SY1 OFFC SZ1 INN VSS gb_comp_selzo
XSZ2 TRIM2 TRIM2B TRIM4 TRIM4B SX2 SY2 OFFC SZ2 INN VSS gb_comp_selzo
XSZ3 TRIM3 TRIM3B TRIM4 TRIM4B SX3 SY3 OFFC SZ3 INN VSS gb_comp_selzo
XSYH TRIM4B SYH INN VSS gb_comp_invl
XSXH TRIM4 SXH INN VSS gb_comp_invl
XSXC CALB SXC INN VSS gb_comp_invl
XSZC CAL OFFC SZC INN VSS gb_comp_norl
* steering switches: regular Vt, W/L in proportion to their units' current (by L, to keep the
* drains on X and Y small), so every selected drain sits at 0.1-0.25 V; with lvt switches at
* L = 0.15 it reached 0.35 V at ff, 70 C, the cascodes left saturation as Y fell to its trip
* level, and a 1 LSB group on Y acted as 0.6 LSB. The 8 LSB switches are 0.84/0.3, since at
* 0.42/0.5 their drain fell to 47 mV at ss, 0 C and the group lost 9% in triode.
XWX0 XS SX0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=2 ps=2
XWY0 YS SY0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=2 ps=2
XWZ0 VDD SZ0 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=2 ps=2
XWX1 XS SX1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=2 ps=2
XWY1 YS SY1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=2 ps=2
XWZ1 VDD SZ1 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=2 ps=2
XWX2 XS SX2 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=2 ps=2
XWY2 YS SY2 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=2 ps=2
XWZ2 VDD SZ2 D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=2 ps=2
XWX3 XS SX3 D3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XWY3 YS SY3 D3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XWZ3 VDD SZ3 D3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XWXH XS SXH DH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=2 ps=2
XWYH YS SYH DH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=2 ps=2
XWXC XS SXC DC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=2 ps=2
XWZC VDD SZC DC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=2 ps=2
* dummy, so XS and YS carry the same switch drains
XWYC YS VSS DC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=2 ps=2
* XS and YS follow X and Y until the latch has decided, then are held up, so the units never see
* X and Y fall to ground. The decision is latched until CLK falls (EV low): with EV straight from
* P and Q, the hold fed X and Y through the closing pass gate, Q rose again and EV oscillated at
* ff, 70 C.
XEN P Q DN VDD VSS gb_comp_nand2
XEL1 DN DONE EV VDD VSS gb_comp_nor2
XEL2 CLKB EV DONE VDD VSS gb_comp_nor2
XEI EV EVB VDD VSS gb_comp_inv
* pass gates 0.42 wide: their channels sit on X and XS through the integration, and at 0.84 they
* held about a third of that node's capacitance
XXN X EV XS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XXP X EVB XS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
XYN Y EV YS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XYP Y EVB YS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
* hold: lvt followers to about VDD - 0.4 V, below the pass gates' PMOS gate level. Rail switches
* here left those PMOS at Vgs = 0, leaking up to 75 nA into X and Y at ff, 70 C, which held the
* losing side at 0.5 V and the latch undecided.
XXR VDD EVB XS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=2 ps=2
XYR VDD EVB YS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=2 ps=2
* units: 1, 2, 4 and 8 LSB, each half unit its own instance (own mismatch draw)
XU0a D0 VB VSS VSS gb_comp_half
XU0b D0 VB VSS VSS gb_comp_half
XU1a D1 VB1 VSS VSS gb_comp_half
XU1b D1 VB1 VSS VSS gb_comp_half
XU1c D1 VB1 VSS VSS gb_comp_half
XU1d D1 VB1 VSS VSS gb_comp_half
XU2a D2 VB2 VSS VSS gb_comp_half
XU2b D2 VB2 VSS VSS gb_comp_half
XU2c D2 VB2 VSS VSS gb_comp_half
XU2d D2 VB2 VSS VSS gb_comp_half
XU2e D2 VB2 VSS VSS gb_comp_half
XU2f D2 VB2 VSS VSS gb_comp_half
XU2g D2 VB2 VSS VSS gb_comp_half
XU2h D2 VB2 VSS VSS gb_comp_half
XU3a D3 VB3 VSS VSS gb_comp_half
XU3b D3 VB3 VSS VSS gb_comp_half
XU3c D3 VB3 VSS VSS gb_comp_half
XU3d D3 VB3 VSS VSS gb_comp_half
XU3e D3 VB3 VSS VSS gb_comp_half
XU3f D3 VB3 VSS VSS gb_comp_half
XU3g D3 VB3 VSS VSS gb_comp_half
XU3h D3 VB3 VSS VSS gb_comp_half
XU3i D3 VB3 VSS VSS gb_comp_half
XU3j D3 VB3 VSS VSS gb_comp_half
XU3k D3 VB3 VSS VSS gb_comp_half
XU3l D3 VB3 VSS VSS gb_comp_half
XU3m D3 VB3 VSS VSS gb_comp_half
XU3n D3 VB3 VSS VSS gb_comp_half
XU3o D3 VB3 VSS VSS gb_comp_half
XU3p D3 VB3 VSS VSS gb_comp_half
* half units: mid code (four devices two over two, which halve the mismatch of the mid-code
* step) and CAL
XUH1 DH VB HM VSS gb_comp_half
XUH2 DH VB HM VSS gb_comp_half
XUH3 HM VB VSS VSS gb_comp_half
XUH4 HM VB VSS VSS gb_comp_half
XUC DC VB3 VSS VSS gb_comp_half

* ---- output latch ----
XL1 P OUTN VDD OUTP VDD VSS gb_comp_nand3
XL2 Q OUTP RSTN OUTN VDD VSS gb_comp_nand3

.ends gb_comp
