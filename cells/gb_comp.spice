* gb_comp: clocked comparator of gemboost (hand-written).
*
* Ports: INP INN CAL CLK RSTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VDD VSS
*   INP   TAP from gb_div (3 pF, MOhm source)      INN   VREF, 0.60 V through 10 kOhm (also biases
*                                                        the tail, no DC current)
*   CAL   1: the positive input samples INN and INP is isolated (calibration)
*   CLK   rail-swing clock from gb_lvl: rising edge strobes, low precharges
*   RSTN  0: the StrongARM is held in precharge and the output latch is cleared (OUTP 0, OUTN 1)
*   TRIM4..TRIM0  trim code, TRIM4 the MSB; a higher code raises the input-referred threshold
*   OUTP  1 when INP > INN + threshold, held through precharge until the next strobe; OUTN = not OUTP
*   VDD   the rail (0.855-0.945 V)                 VSS   ground
*
* How it works
* - Sampled inputs. While CLK is low the pair's gates GP and GN are sampled onto equal MIM
*   capacitors (about 110 fF each) through lvt transmission gates: GP from INP (CAL = 0) or from
*   INN (CAL = 1: the CAL mux, a static pair of gates in front of the sampling gate), GN from INN.
*   The sampling gates open before the strobe and close again only after the StrongARM, the trim
*   DAC and the pair's gate charge are back in their precharge state, so the pair's kickback lands
*   on the sampling capacitors, not on TAP (0.3-0.7 fC peak-to-peak into INP).
* - Trim in the voltage domain (a charge-redistribution DAC on each gate, sign and magnitude about
*   mid code). On the strobe the selected unit capacitors' plates fall and pull their DAC node
*   (MP or MN) down, which kicks its gate down through Cb: for code >= 16 GP by (code - 16) units,
*   for code < 16 GN by (16 - code) units; in regulation (CAL = 0) GP also by a half unit. The
*   threshold is then (code - 15.5) LSB in regulation and (code - 16) LSB in calibration (plus the
*   pair's own offset): the built-in half-LSB shift between the two makes the SAR (keep a trial bit
*   when OUTP = 1) end within +-LSB/2. LSB = VDD * Cu / C(M) * Cb / C(G), a ratio of MIM
*   capacitors times the rail: 3.05 mV at tt, 0.90 V; 2.9 (ff, 0.945 V) to 3.2 mV (ss, 0.855 V),
*   whatever the pair's gm. Only |code - 16| units switch on a strobe, so near mid code, where the
*   loop lives, the DAC costs almost nothing.
*   Why not a current trim: the pair runs at a few hundred nA, so a unit trim current of a few nA
*   needs weak-inversion units whose mismatch (sigma Vt / nVt, 20% and more for small devices) makes
*   the mid-code step non-monotonic; and a current trim's LSB follows the pair's I/gm, which moves
*   1.3 to 1.5 times from ss, 0 C to ff, 70 C. Unit MIM capacitors (1 x 1 um, 0.47% mismatch) keep
*   the mid-code DNL near 0.03 LSB.
* - Timing inside: see the clock chain below (sampling gates open, then the DAC plates fall, then
*   the tail switch closes; the reverse after the strobe).
* - StrongARM: nfet_01v8_lvt pair (integrating nodes X, Y) with a clocked tail switch over a
*   replica of the pair's bias (an lvt device on VREF), lvt cross-coupled latch (outputs P, Q),
*   precharge PMOS on X, Y, P, Q; then a NAND3 SR latch that holds the decision while P and Q are
*   precharged high; RSTN on one NAND3 clears it (and holds the StrongARM in precharge through
*   the clock gate). P falls when GP > GN, so OUTP = 1 means INP > INN.
* Device rules: every MOSFET has ad, as, pd, ps (ad = as = 0.29 W, pd = ps = 2 (W + 0.58)).

* ---- small gates, minimum devices: nfet_01v8 and pfet_01v8_hvt (as the kit's cells): a regular
* pfet_01v8 leaks 1.4 nA off at ff, 70 C, 0.945 V, the hvt one 5 pA -------------------------------
.subckt gb_comp_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=2.26 ps=2.26
.ends gb_comp_inv

* inverters of the strobe path whose output rises on the strobe (n2, n4, n6, n8, CLKT) and EB: a
* regular-Vt PMOS, since the hvt one is too slow at ss, 0 C, 0.855 V (about 25 ns a stage);
* L = 0.25, as the L = 0.15 one leaks 1.4 nA at ff, 70 C, 0.945 V and this one 8 pA
.subckt gb_comp_invf A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
.ends gb_comp_invf

* the same, twice the PMOS, for n4 (it drives the ten plate drivers)
.subckt gb_comp_invf2 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
.ends gb_comp_invf2

.subckt gb_comp_nand2 A B Y VDD VSS
XN1 Y A n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN2 n B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
.ends gb_comp_nand2

* SR latch gate: input A is the StrongARM output (the same pin on both sides, so P and Q see
* equal loads), B the cross-coupled output, C the clear (RSTN) or tied high
.subckt gb_comp_nand3 A B C Y VDD VSS
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
.ends gb_comp_nand3

* SR latch gate: as gb_comp_nand3 with 0.84 um hvt PMOS, for its rising output at ss, 0 C
.subckt gb_comp_nand3w A B C Y VDD VSS
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XP3 Y C VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
.ends gb_comp_nand3w

* DAC plate drivers: NAND(n4, select), the select computed statically. The PMOS (regular Vt,
* L = 0.25: 8 pA off at ff, 70 C) on the select input hold the plates that are not selected at
* VDD; they and the NMOS are sized to the plate (NMOS 0.42 / 0.84 / 1.68 um and select PMOS
* 0.84 / 1.68 / 3.36 um for up to 2, 4 and 8 units; the clocked PMOS, which only restores the
* plates in precharge, is 0.42 um, to keep the clock's load small), so every selected plate is down, and every unselected one back up after the DAC node's
* drop has dragged it, before the tail switch closes, at ss, 0 C too. (With hvt PMOS the unselected
* plates were dragged down with their DAC node and recovered during the integration; with
* NAND3 drivers the 8-unit plate fell so slowly at ss, 0 C that code 7 -> 8 stepped backwards.)
.subckt gb_comp_pd1 A B Y VDD VSS
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
XN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2.0 ps=2.0
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=2 ps=2
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
.ends gb_comp_pd1

.subckt gb_comp_pd4 A B Y VDD VSS
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=2 ps=2
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
.ends gb_comp_pd4

.subckt gb_comp_pd8 A B Y VDD VSS
XN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XN2 n1 B VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=2 ps=2
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.88 ps=7.88
.ends gb_comp_pd8

* sampling-gate enable: Y = NOR(A, B)
.subckt gb_comp_nor2 A B Y VDD VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP1 p1 A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=2.26 ps=2.26
XP2 Y B p1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=2.26 ps=2.26
.ends gb_comp_nor2

* sampling transmission gate at 0.6 V from a 0.9 V rail: the lvt PMOS (VSG = 0.6 V) carries it,
* the lvt NMOS (VGS = 0.3 V) helps near the top of the range; E high = on
.subckt gb_comp_tg A B E EB VDD VSS
XN A E B VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XP A EB B VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=2 ps=2
.ends gb_comp_tg

* one DAC unit: 1 x 1 um MIM, 2 fF (top plate to the summing node first)
.subckt gb_comp_cu T B
XC T B sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends gb_comp_cu

.subckt gb_comp INP INN CAL CLK RSTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN VDD VSS

* ---- clock chain -------------------------------------------------------------------------------
* On the strobe: n1 falls (stage 1); E falls and EB rises (stages 3, 4): the sampling gates open;
* the DAC plates fall (stage 5, from n4); CLKT rises (stage 10) and starts the StrongARM. Every
* edge of that path is an NMOS pull-down, or a pull-up by a regular-Vt PMOS (gb_comp_invf), so
* the order holds at ss, 0 C, 0.855 V. After the strobe CLKT falls first (precharge), the plates
* rise again, and the sampling gates close only once CLKT is low.
XG1 CLK RSTN n1 VDD VSS gb_comp_nand2
XG2 n1 n2 VDD VSS gb_comp_invf
XG3 n2 n3 VDD VSS gb_comp_inv
XG4 n3 n4 VDD VSS gb_comp_invf2
XG5 n4 n5 VDD VSS gb_comp_inv
XG6 n5 n6 VDD VSS gb_comp_invf
XG6B n6 n7 VDD VSS gb_comp_inv
XG6C n7 n8 VDD VSS gb_comp_invf
XG7 n8 CLKTB VDD VSS gb_comp_inv
XG8 CLKTB CLKT VDD VSS gb_comp_invf
XG9 CAL CALB VDD VSS gb_comp_inv
* wire load estimate
C_n4 n4 VSS 1f
* wire load estimate
C_clkt CLKT VSS 1f

* ---- sampling gates and the CAL mux ------------------------------------------------------------
* E = NOR(n2, CLKT), EB = not E
XE1 n2 CLKT E VDD VSS gb_comp_nor2
XE2 E EB VDD VSS gb_comp_invf
* static CAL mux in front of the GP sampling gate: INP (CAL = 0) or INN (CAL = 1)
XT1 INP AP CALB CAL VDD VSS gb_comp_tg
XT2 INN AP CAL CALB VDD VSS gb_comp_tg
* the same two gates in front of GN (one always on, one always off), so both sides match
XT3 INN AN VDD VSS VDD VSS gb_comp_tg
XT4 INN AN VSS VDD VDD VSS gb_comp_tg
* clocked sampling gates
XTSP AP GP E EB VDD VSS gb_comp_tg
XTSN AN GN E EB VDD VSS gb_comp_tg

* ---- sampling capacitors (MIM, top plate first) ------------------------------------------------
* each gate: 50 um2 = 100 fF to VSS plus Cb (7.1 fF) to its DAC node, about 110 fF in all with the
* pair and the switches. Both sides are built alike. kT/C is 0.19 mV a side, and the pair's kick
* (about 1 fC as S falls) moves both gates alike
XCSN GN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=10
XCSP GP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=10
* wire load estimate
C_gp GP VSS 2f
* wire load estimate
C_gn GN VSS 2f

* ---- trim DAC: sign and magnitude about mid code ----------------------------------------------
* The plates sit at VDD and fall on the strobe where selected, pulling their DAC node down:
* code >= 16 (TRIM4 = 1): GP is kicked down by (code - 16) units through MP;
* code < 16  (TRIM4 = 0): GN is kicked down by (16 - code) = (15 - TRIM3..0) + 1 units through MN.
* Either way the threshold moves by (code - 16) LSB, and only |code - 16| units switch a strobe, so
* the DAC costs little near mid code, where the loop spends its life. The mid-code step (15 -> 16)
* is one unit on MN against none on MP: its DNL is the mismatch of one unit and of the two
* (equal) attenuators, a few hundredths of an LSB. In regulation (CAL = 0) a half unit also
* kicks GP down: the built-in half-LSB shift of the threshold.
* static complements of the code
XB0 TRIM0 TRIM0B VDD VSS gb_comp_inv
XB1 TRIM1 TRIM1B VDD VSS gb_comp_inv
XB2 TRIM2 TRIM2B VDD VSS gb_comp_inv
XB3 TRIM3 TRIM3B VDD VSS gb_comp_inv
XB4 TRIM4 TRIM4B VDD VSS gb_comp_inv
* static selects: P side when TRIM4 = 1, N side (complemented bits) when TRIM4 = 0
XSP0 TRIM0B TRIM4B sp0 VDD VSS gb_comp_nor2
XSP1 TRIM1B TRIM4B sp1 VDD VSS gb_comp_nor2
XSP2 TRIM2B TRIM4B sp2 VDD VSS gb_comp_nor2
XSP3 TRIM3B TRIM4B sp3 VDD VSS gb_comp_nor2
XSN0 TRIM0 TRIM4 sn0 VDD VSS gb_comp_nor2
XSN1 TRIM1 TRIM4 sn1 VDD VSS gb_comp_nor2
XSN2 TRIM2 TRIM4 sn2 VDD VSS gb_comp_nor2
XSN3 TRIM3 TRIM4 sn3 VDD VSS gb_comp_nor2
* plate drivers: NAND(n4, select), so a plate falls (by its NMOS) on the strobe where selected
XDP0 n4 sp0 dp0 VDD VSS gb_comp_pd1
XDP1 n4 sp1 dp1 VDD VSS gb_comp_pd1
XDP2 n4 sp2 dp2 VDD VSS gb_comp_pd4
XDP3 n4 sp3 dp3 VDD VSS gb_comp_pd8
XDN0 n4 sn0 dn0 VDD VSS gb_comp_pd1
XDN1 n4 sn1 dn1 VDD VSS gb_comp_pd1
XDN2 n4 sn2 dn2 VDD VSS gb_comp_pd4
XDN3 n4 sn3 dn3 VDD VSS gb_comp_pd8
* the +1 unit on MN (code < 16)
XDNU n4 TRIM4B dnu VDD VSS gb_comp_pd1
* half unit on MP, in regulation only (CAL = 0)
XDPH n4 CALB dph VDD VSS gb_comp_pd1
* MP: 15 units of 2 fF for TRIM3..0, each unit its own instance (own mismatch draw)
XUP0a MP dp0 gb_comp_cu
XUP1a MP dp1 gb_comp_cu
XUP1b MP dp1 gb_comp_cu
XUP2a MP dp2 gb_comp_cu
XUP2b MP dp2 gb_comp_cu
XUP2c MP dp2 gb_comp_cu
XUP2d MP dp2 gb_comp_cu
XUP3a MP dp3 gb_comp_cu
XUP3b MP dp3 gb_comp_cu
XUP3c MP dp3 gb_comp_cu
XUP3d MP dp3 gb_comp_cu
XUP3e MP dp3 gb_comp_cu
XUP3f MP dp3 gb_comp_cu
XUP3g MP dp3 gb_comp_cu
XUP3h MP dp3 gb_comp_cu
* half unit on MP: two units in series (1 fF); their middle node HP is reset with MP
XUPHa MP HP gb_comp_cu
XUPHb HP dph gb_comp_cu
* MN: 15 units for the complement of TRIM3..0 and the +1 unit
XUN0a MN dn0 gb_comp_cu
XUN1a MN dn1 gb_comp_cu
XUN1b MN dn1 gb_comp_cu
XUN2a MN dn2 gb_comp_cu
XUN2b MN dn2 gb_comp_cu
XUN2c MN dn2 gb_comp_cu
XUN2d MN dn2 gb_comp_cu
XUN3a MN dn3 gb_comp_cu
XUN3b MN dn3 gb_comp_cu
XUN3c MN dn3 gb_comp_cu
XUN3d MN dn3 gb_comp_cu
XUN3e MN dn3 gb_comp_cu
XUN3f MN dn3 gb_comp_cu
XUN3g MN dn3 gb_comp_cu
XUN3h MN dn3 gb_comp_cu
XUNU MN dnu gb_comp_cu
* dummy half unit on MN (its plate on VDD), so MN and MP carry the same capacitance
XUNHa MN HN gb_comp_cu
XUNHb HN VDD gb_comp_cu
* coupling from each DAC node to its gate: 3.55 um2 = 7.1 fF
XCBN GN MN sky130_fd_pr__cap_mim_m3_1 w=1.42 l=2.5
XCBP GP MP sky130_fd_pr__cap_mim_m3_1 w=1.42 l=2.5
* DAC nodes and half-unit middles reset to VDD (hvt PMOS) while the sampling gates are on
XRMN MN EB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XRMP MP EB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XRHN HN EB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XRHP HP EB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
* wire load estimate
C_mn MN VSS 2f
* wire load estimate
C_mp MP VSS 2f

* ---- StrongARM --------------------------------------------------------------------------------
* input pair: nfet_01v8_lvt W = 2, L = 1 (2 um2 a device: sigma Vt 3.9 mV, 5.5 mV for the pair);
* in weak to moderate inversion at the 0.6 V common mode
XM1 X GP S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM2 Y GN S VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
* tail: a clocked switch, then a replica of the pair's bias: an nfet_01v8_lvt with its gate on
* INN (VREF, the pair's common mode), W = 0.42, L = 2, about 0.4 uA at tt. The small tail current
* keeps the pair near weak inversion (high gm/I) and makes the integration (about 10 ns at tt,
* 60 ns at ss, 0 C) slow against the DAC's plate edges, which are in place before it starts
XMT S CLKT F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XMB F INN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=2 ps=2
* latch: lvt NMOS and PMOS 0.84/0.5 (0.42 um2: sigma Vt 8 and 17 mV): its metastable point sits
* near VDD/2, where regular-Vt devices at ss, 0 C, 0.855 V are below threshold and the latch took
* 700 ns to resolve 0.01 mV; with 0.42/0.15 devices it gave more of the raw offset than the pair; with 0.42/0.15 devices the
* latch gave about 8 mV of the raw offset, more than the pair, since the integration gain is low
XM3 P Q X VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XM4 Q P Y VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XM5 P Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XM6 Q P VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
* precharge of X, Y, P, Q while CLKT is low (hvt: little leakage while they are off)
XM7 X CLKT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XM8 Y CLKT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XM9 P CLKT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XM10 Q CLKT VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
* wire load estimate
C_x X VSS 1f
* wire load estimate
C_y Y VSS 1f
* wire load estimate
C_p P VSS 1f
* wire load estimate
C_q Q VSS 1f
* wire load estimate
C_s S VSS 1f

* ---- SR latch: holds the decision through precharge; RSTN low clears it --------------------------
XL1 P OUTN VDD OUTP VDD VSS gb_comp_nand3w
XL2 Q OUTP RSTN OUTN VDD VSS gb_comp_nand3w
* wire load estimate
C_op OUTP VSS 1f
* wire load estimate
C_on OUTN VSS 1f

.ends gb_comp
