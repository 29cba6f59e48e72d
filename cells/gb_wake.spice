* gb_wake: wake-up detector, supplied from VIN, hand-written.
* Ports: VIN (photodiode input, also the supply), WAKE (high above the wake threshold, swings
* 0..VIN; drives gb_osc's EN and gb_por), VSS.
*
* How it decides. A divider of three equal diode-connected pfet_01v8_lvt (body at source) gives
* T2 = 2/3 VIN and T1 = 1/3 VIN. Two branches of the same nfet_01v8_lvt unit (4 um / 1 um)
* compare their subthreshold currents through a PMOS mirror: M1 (gate T2, a series stack, weak)
* feeds the mirror, M2 (gate T1, units in parallel, strong) pulls its output Y down. With
* I = k beta exp((VG - Vth)/(n Vt)), Y rises where
*     (2/3 - 1/3) VIN = n Vt ln(beta2/beta1)   ->   VIN* = 3 n Vt ln(beta2/beta1),
* so the units' threshold cancels and the trip follows n Vt (PTAT) instead of the process.
* Asleep: beta1 = unit/2 (two in series), beta2 = 7 units: ratio 14, VIN* about 0.28 V typical.
* Awake (Schmitt action through YB): M1 becomes an 8-unit stack and M2 keeps 1 unit, ratio 8,
* so the falling trip is 3 n Vt ln(14/8) = 50-65 mV lower (47-126 mV on the bench's ramp, the
* slow corner's comparator lagging), and the awake branch current is a quarter of what it
* would be (it grows as exp(2/3 VIN / n Vt) above the trip).
* Every node of the comparator carries pA to nA: the divider is made capacitive with MIM units
* across its diodes (sized with the gate loads of the taps), and the threshold is measured on
* a slow ramp.
.subckt gb_wake VIN WAKE VSS
* Divider: W/L = 2/20 each, 40 um2 (sigma(VSG) 1.7 mV), each in its own n-well, body at source.
* It carries well under 1 nA at 0.5 V, ff, 70 C.
XD1 T2 T2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=5.16 ps=5.16
XD2 T1 T1 T2 T2 sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=5.16 ps=5.16
XD3 VSS VSS T1 T1 sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=5.16 ps=5.16
* Divider capacitors: at slow_cold the diodes carry fA at VIN/3 each, so the taps follow VIN
* through these. Unequal to balance the taps' gate loads (T1: 7 units, T2: 8 units): top
* plates on the taps.
XC1 T2 VIN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2 T1 T2 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC3 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* M1: eight units in series, gate T2. Asleep SB1 (gate YB) shorts the lower six: beta = unit/2.
XM1a G T2 S1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM1b S1 T2 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM1c S2 T2 S3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM1d S3 T2 S4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM1e S4 T2 S5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM1f S5 T2 S6 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM1g S6 T2 S7 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM1h S7 T2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* SB1, SB2: switches at VGS = VIN, against units at VGS = VIN/3..2VIN/3: 2 um / 0.5 um.
XSB1 S2 YB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
* M2: one unit always, six more through SB2 while asleep.
XM2a Y T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XSB2 Y YB H VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM2b H T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM2c H T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM2d H T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM2e H T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM2f H T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM2g H T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* Mirror: W/L = 2/8, 16 um2 each: its mismatch enters the trip times 3.
XM3 G G VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM4 Y G VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
* Output: two inverters from VIN. The lvt PMOS leaks 0.3 nA/um at VSG = 0, ff, 70 C, so each
* pull-up is long (L = 2) and each pull-down wide, to hold WAKE low down to VIN = 0.1 V; the
* first one is small to keep Y's capacitance low.
XI1P YB Y VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=2.16 ps=2.16
XI1N YB Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XI2P WAKE YB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
XI2N WAKE YB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
* wire load estimate: C2's bottom plate and wiring on T2; wiring on T1, G, Y, YB
CWT2 T2 VSS 25f
CWT1 T1 VSS 5f
CWG G VSS 3f
CWY Y VSS 3f
CWYB YB VSS 3f
.ends gb_wake
