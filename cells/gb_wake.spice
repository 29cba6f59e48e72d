* gb_wake: wake-up detector from VIN
*
* The comparator is nfet_01v8_lvt only: the lvt PMOS moves 0.3 V against the NMOS between sf and
* fs, and any PMOS mirror is then either too weak to keep its NMOS saturated at sf, 0 C or leaks
* more than the NMOS carries at fs, 70 C. MD, gate on VIN, works against MU, whose gate, source
* and body are Y (its own p-well in deep n-well), so MU sources its VGS = 0 current with a high
* output resistance. Y falls where
*     VIN* = n Vt ln(beta_u/beta_d) + (Vth_d - Vth_u),
* about 0.27 V typical on the bench's ramp. MD's gate is on VIN, not on a VIN/3 tap as before,
* because its current then grows e-fold every n Vt of VIN above the trip and Y falls three times
* more steeply after a light step (WAKE 13 us after VIN passes 0.37 V at typical, 151 us with
* the tap).
* Once awake, WAKE adds MH (four times MD) beside it, so the falling threshold is n Vt ln 5
* lower (60-70 mV at 27 and 70 C).
.subckt gb_wake VIN WAKE VSS

* comparator
* One wide device per side, not parallel units: each device adds the simulator's gmin
* (1e-12 S) from drain to bulk, which at slow_cold is as large as a unit's current. MD is long
* so that its beta is 1/1700 of MU's at the narrowest width.
XMU VIN Y Y Y sky130_fd_pr__nfet_01v8_lvt w=196 l=0.5 ad=28.4 as=28.4 pd=216 ps=216
XMD Y VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hysteresis: MH beside MD through the switch SH while awake
XSH Y WAKE H VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH H VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=6 ad=0.49 as=0.49 pd=3.94 ps=3.94

* output stage
* Two pairs, each of one device type, so that each switches at a ratio and not at PMOS against
* NMOS (the lvt PMOS leaks 5.7 nA per square at VSG = 0 at fs, 70 C, yet passes under 5 pA per
* square at VSG = 0.2 V at sf, 0 C). The NMOS pair (XM2U at VGS = 0 in its own p-well, 12 times
* XM2D) switches at n Vt ln 12 (about 75 mV) of Y and rules where the NMOS is fast. The PMOS pair
* (XM2S at VGS = 0 in its own n-well, 20 times XM2P) switches at n Vt ln 20 (about 90 mV) under
* VIN and rules where the PMOS is fast; XM2P also lifts WAKE once Y has fallen, where XM2U alone
* takes a millisecond at typical.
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
CWY Y VSS 3f
.ends gb_wake
