* gb_div: compensated output divider, TAP = 2/3 VOUT at every frequency (DR-1), hand-written.
* Ports: VOUT (the rail, top of the string), TAP (2/3 VOUT, to gb_comp's INP), VSS.
* Three equal diode-connected PMOS in series, VOUT - M1 - TAP - M2 - X - M3 - VSS, each in its
* own n-well with body at its source, so each carries the same VSG = VOUT/3 with no body effect
* and TAP sits one diode below VOUT. Each diode is shunted by an equal 2 pF MIM unit, so the
* step and ramp response is the capacitive 2/3 and the diodes only hold the DC ratio.
*
* Device type. pfet_01v8_lvt, not pfet_01v8: at VSG = 0.30 V a pfet_01v8 diode of W/L = 2/10
* carries 3 fA (tt, 27 C) and 0.07 fA (ss, 0 C), below its own junction leakage, so its DC ratio
* would be set by leakage and not by the matched channels. The lvt string carries 8 pA at
* slow_cold, 0.46 nA typical and 11.5 nA at fast_hot.
* Size. Each diode is two 4.8/20 devices in series with one gate (W/L 4.8/40, L = 20 is the
* longest of the kit's model bins), both in the diode's n-well: 24 nA at fs, 70 C, 0.945 V and
* 12 nA at ff, 70 C (budget 30 nA; one 4/20 device took 41 nA at fs, 70 C). 192 um2 per diode
* gives sigma(Vth) = 10.89 mV um / sqrt(192 um2) = 0.79 mV, and TAP's error is
* (d2 + d3 - 2 d1)/3, sigma 0.82 x 0.79 = 0.64 mV (budget +-3 mV over 20 runs).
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
