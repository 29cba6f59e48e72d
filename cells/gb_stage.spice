* gb_stage: cross-coupled charge-pump stage

* At rest (P1 high, P2 low) A sits at OUT and B at IN. The PMOS gates are on their own coupled
* nodes AX and BX, which swing from IN to about IN + 0.9 VIN and are never clamped at OUT, so the
* off PMOS has VSG = step - 0.9 VIN, not 0. With its gate on A (at OUT) MP2 leaked about 0.4 uA
* at ff, 70 C against MN2's VGS of one step, and filled B to OUT within a CK period.
* The NMOS is the starving switch at ss, 0 C (about 4 nA/um at VGS = 0.38 V against 25 nA/um for
* the lvt PMOS) and leaks little at ff, 70 C (11 pA/um against 15-17 nA/um), so it is wide and
* the PMOS only wide enough for R_on C <= T/10 at ss, 0 C (DR-9).
* L = 0.35 for both: shorter lvt NMOS has a higher threshold, and a PMOS at L = 0.5 lost 35 % of
* the pump current at slow_cold.
* Fingers: ad = as = 0.29 W, pd = ps = 2 (W + 0.58).
.subckt gb_stage IN OUT P1 P2 VSS
* MN1: IN -> A, gate B. 5 fingers x 13 um = 65 um: R_on C <= T/10 at ss, 0 C, VGS = 0.38 V.
XMN1a A B IN IN sky130_fd_pr__nfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=27.16 ps=27.16
XMN1b A B IN IN sky130_fd_pr__nfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=27.16 ps=27.16
XMN1c A B IN IN sky130_fd_pr__nfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=27.16 ps=27.16
XMN1d A B IN IN sky130_fd_pr__nfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=27.16 ps=27.16
XMN1e A B IN IN sky130_fd_pr__nfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=27.16 ps=27.16
* MN2: IN -> B, gate A; equal to MN1.
XMN2a B A IN IN sky130_fd_pr__nfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=27.16 ps=27.16
XMN2b B A IN IN sky130_fd_pr__nfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=27.16 ps=27.16
XMN2c B A IN IN sky130_fd_pr__nfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=27.16 ps=27.16
XMN2d B A IN IN sky130_fd_pr__nfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=27.16 ps=27.16
XMN2e B A IN IN sky130_fd_pr__nfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=27.16 ps=27.16
* MP1: A -> OUT, gate BX. 4 fingers x 7 um = 28 um: R_on C <= T/10 at ss, 0 C, VSG = 0.38 V
* (wider gave no more current at ss, 0 C).
XMP1a A BX OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMP1b A BX OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMP1c A BX OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMP1d A BX OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
* MP2: B -> OUT, gate AX; equal to MP1.
XMP2a B AX OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMP2b B AX OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMP2c B AX OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMP2d B AX OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
* Pump capacitors: 31.5 um x 31.5 um = 992 um2, 2.0 pF at 2 fF/um2. Top plate (first) on the
* flying node so that the bottom plate's parasitic loads the phase driver, not the pump.
XCA A P1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCB B P2 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* PMOS gate nodes: 16 um x 16 um, 0.5 pF, about ten times the PMOS gates and wiring on them
XCAX AX P1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCBX BX P2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* their low level at IN; minimum-size, as they only make up leakage (the charge on AX and BX
* goes back and forth to the PMOS gates)
XMNAX AX BX IN IN sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNBX BX AX IN IN sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Well junctions. The stage sits in one deep n-well island (about 30 um x 20 um) tied to OUT
* through the n-well ring that also holds the PMOS pair.
* Deep n-well to substrate: kit diode, 600 um2, 100 um perimeter.
XDDNW VSS OUT sky130_fd_pr__model__parasitic__diode_ps2dn area=600 perim=100
* P-well (IN) to deep n-well (OUT): about 240 um2 and 64 um of perimeter, 0.38 fF/um2 and
* 0.37 fF/um at zero bias. The kit diode (diode_pw2dn) stalls ngspice's Newton iteration when
* both of its terminals are signal nodes (its 0.9 pOhm series resistance), so its capacitance
* is kept as an estimate and its leakage (fA) is left out.
CJPW IN OUT 100f
* wire load estimate: flying nodes
CWA A VSS 5f
CWB B VSS 5f
CWAX AX VSS 3f
CWBX BX VSS 3f
* wire load estimate: MIM bottom plates and phase wiring to substrate (loads the driver)
CWP1 P1 VSS 30f
CWP2 P2 VSS 30f
.ends gb_stage
