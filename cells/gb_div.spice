* gb_div: compensated output divider

* Each diode sits in its own n-well with its body at its source, so the three share VOUT/3 with
* no body effect, and its equal 2 pF MIM makes TAP = 2/3 VOUT on steps and ramps (DR-1).
* lvt, because a regular pfet diode at VSG = 0.30 V carries 0.07-3 fA, below its own junction
* leakage, and leakage would then set the ratio.
* Each diode is two 4.8/20 in series under one gate (L = 20 is the kit's longest bin): 24 nA at
* fs, 70 C (one 4/20 took 41 nA), and sigma(Vth) 0.79 mV over 192 um2.
.subckt gb_div VOUT TAP VSS
XM1a K1 TAP VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4.8 l=20 ad=1.392 as=1.392 pd=10.38 ps=10.38
XM1b TAP TAP K1 VOUT sky130_fd_pr__pfet_01v8_lvt w=4.8 l=20 ad=1.392 as=1.392 pd=10.38 ps=10.38
XM2a K2 X TAP TAP sky130_fd_pr__pfet_01v8_lvt w=4.8 l=20 ad=1.392 as=1.392 pd=10.38 ps=10.38
XM2b X X K2 TAP sky130_fd_pr__pfet_01v8_lvt w=4.8 l=20 ad=1.392 as=1.392 pd=10.38 ps=10.38
XM3a K3 VSS X X sky130_fd_pr__pfet_01v8_lvt w=4.8 l=20 ad=1.392 as=1.392 pd=10.38 ps=10.38
XM3b VSS VSS K3 X sky130_fd_pr__pfet_01v8_lvt w=4.8 l=20 ad=1.392 as=1.392 pd=10.38 ps=10.38
* 31.5 um x 31.5 um = 992 um2, 2.0 pF each. Top plate first: C1 and C2 put their top plates on
* TAP, so TAP carries no bottom-plate parasitic; C3 puts its bottom plate on VSS.
XC1 TAP VOUT sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC2 TAP X sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC3 X VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* n-well to substrate junctions of M2 (well at TAP) and M3 (well at X), about 8 um x 26 um
* each: capacitance estimate only. The kit's continuous models carry no n-well diode, and its
* leakage (well under 1 pA at 70 C) is small against the diode current.
CJW2 TAP VSS 20f
CJW3 X VSS 20f
* wire load estimate: C2's bottom plate to substrate lands on X; wiring on TAP and X
CWX X VSS 35f
CWT TAP VSS 5f
.ends gb_div
