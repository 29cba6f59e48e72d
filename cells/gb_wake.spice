* gb_wake: wake-up detector from VIN
*
* The comparator is nfet_01v8_lvt only: the lvt PMOS moves 0.3 V against the NMOS between sf and
* fs, and any PMOS mirror is then either too weak to keep its NMOS saturated at sf, 0 C or leaks
* more than the NMOS carries at fs, 70 C. MD, gate on T1 = VIN/3, works against MU, whose gate,
* source and body are Y (its own p-well in deep n-well), so MU sources its VGS = 0 current with a
* high output resistance. Both share one Vth, and Y falls where
*     VIN/3 = n Vt ln(beta_u/beta_d)   ->   VIN* = 3 n Vt ln(beta_u/beta_d),
* a PTAT threshold (beta_u/beta_d = 12: about 0.28 V typical on the bench's ramp).
* Once awake, WAKE adds MH (3/4 of MD) beside it, so the falling threshold is 3 n Vt ln 1.75
* lower (50-70 mV on the bench at 27 and 70 C); more hysteresis left WAKE high to the end of the
* bench's falling ramp in some mismatch samples at slow_cold.
.subckt gb_wake VIN WAKE VSS

* divider: three diode pfet_01v8_lvt, each in its own n-well, body at source
XD1 T2 T2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=5.16 ps=5.16
XD2 T1 T1 T2 T2 sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=5.16 ps=5.16
XD3 VSS VSS T1 T1 sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=5.16 ps=5.16

* divider capacitors
* The diodes carry fA at slow_cold, so the taps follow a ramp through these. C1 is larger by
* twice T2's load and C3 smaller by T1's (MD and MH gates), so that the taps sit at 1/3.
XC1 T2 VIN sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XC2 T1 T2 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XC3 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2

* comparator
* One wide device per side, not parallel units: each device adds the simulator's gmin
* (1e-12 S) from drain to bulk, which at slow_cold is as large as a unit's current.
XMU VIN Y Y Y sky130_fd_pr__nfet_01v8_lvt w=196 l=0.5 ad=28.4 as=28.4 pd=216 ps=216
XMD Y T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16.3 l=0.5 ad=4.73 as=4.73 pd=33.18 ps=33.18

* hysteresis: MH beside MD through the switch SH while awake
XSH Y WAKE H VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH H T1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12.2 l=0.5 ad=3.54 as=3.54 pd=24.98 ps=24.98

* output stage
* Two pairs, each of one device type, so that each switches at a ratio and not at PMOS against
* NMOS (the lvt PMOS leaks 5.7 nA per square at VSG = 0 at fs, 70 C, yet passes under 5 pA per
* square at VSG = 0.2 V at sf, 0 C). The NMOS pair (XM2U at VGS = 0 in its own p-well, 12 times
* XM2D) switches at n Vt ln 12 (about 75 mV) of Y and rules where the NMOS is fast. The PMOS pair
* (XM2S at VGS = 0 in its own n-well, 20 times XM2P) switches at n Vt ln 20 (about 90 mV) under
* VIN and rules where the PMOS is fast; XM2P also lifts WAKE in microseconds once Y has fallen,
* where XM2U alone takes a millisecond at typical.
XM2U VIN WAKE WAKE WAKE sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=29 as=29 pd=220 ps=220
XM2D WAKE Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2P WAKE Y VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2S VSS WAKE WAKE WAKE sky130_fd_pr__pfet_01v8_lvt w=8.4 l=4 ad=2.436 as=2.436 pd=17.38 ps=17.38

* wells of the pull-ups
* MU's deep n-well is at VIN, so the p-well junction (about 300 um2, 140 fF) holds Y up with VIN
* on a fast rise of the input, where MU alone (pA) would leave Y behind and WAKE would pulse.
* XM2U's deep n-well is tied to its p-well (WAKE), so that this junction does not load WAKE's
* slow rise at sf, 0 C. The kit diode pw2dn stalls ngspice with both terminals on signal
* nodes, so only its capacitance is kept (its leakage is fA). Deep n-well to substrate: kit
* diodes, about 20 x 20 um each.
XDDY VSS VIN sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80
CJPY Y VIN 140f
XDDW VSS WAKE sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80

* wire load estimate
CWT2 T2 VSS 25f
CWT1 T1 VSS 5f
CWY Y VSS 3f
.ends gb_wake
