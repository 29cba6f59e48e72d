* gb_stage: one cross-coupled (Pelliconi-type) charge-pump stage, hand-written.
* Ports: IN (stage input, p-well of the NMOS pair), OUT (stage output, n-well of the PMOS pair
* and the deep n-well), P1, P2 (the two pump phases, 0..VIN), VSS (substrate).
* Flying nodes A (on P1) and B (on P2). With P1 low / P2 high, A is charged from IN by MN1
* (gate B) and B delivers to OUT through MP2 (gate A); the other half-cycle mirrors it. At
* rest (P1 high, P2 low) A sits at OUT and B at IN, so only MN1 and MP2 leak, each with
* VGS = 0 and |VDS| = the stage step.
*
* Sizing (DR-9). The NMOS is the starving switch: at ss, 0 C, VGS = 0.38 V nfet_01v8_lvt gives
* only about 4 nA/um (pfet_01v8_lvt about 25 nA/um), and the fully-off current at ff, 70 C is
* 11 pA/um for the NMOS against 15-17 nA/um for the PMOS. So the NMOS is made wide (its
* leakage is cheap) and the PMOS just wide enough for R_on C <= T/10 at ss, 0 C.
* L = 0.35 um for both: for the NMOS it is the best current per gate area (shorter lvt NMOS
* has a higher threshold); for the PMOS, L = 0.5 um loses 4x of on current at ss for only a
* slightly better on/off ratio, which cost 35% of the pump current at slow_cold.
* Result (benches/stage.sp): R_on C = 301 ns (NMOS) and 301 ns (PMOS), 9.1% of T = 3.3 us at
* slow_cold; reverse charge at rest 14 fC per 0.667 us period at fast_hot (30 fC at ff, 70 C,
* 0.38 V). The pump's current at slow_cold is limited by the gate drive collapsing to the stage
* step at the end of each transfer, not by R_on C: a stage of 4 x 12 / 2 x 5 um (R_on C 22%)
* gave the same current there, 11% more at typical, and 28% less reverse charge at fast_hot.
* Devices are drawn as parallel fingers (one finger: ad = as = 0.29 W, pd = ps = 2 (W + 0.58)).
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
* MP1: A -> OUT, gate B. 4 fingers x 7 um = 28 um: R_on C <= T/10 at ss, 0 C, VSG = 0.38 V;
* at rest it is the leaking device of the pair in the other half, 15 nA/um at ff, 70 C.
XMP1a A B OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMP1b A B OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMP1c A B OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMP1d A B OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
* MP2: B -> OUT, gate A; equal to MP1.
XMP2a B A OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMP2b B A OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMP2c B A OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
XMP2d B A OUT OUT sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=15.16 ps=15.16
* Pump capacitors: 31.5 um x 31.5 um = 992 um2, 2.0 pF at 2 fF/um2. Top plate (first) on the
* flying node so that the bottom plate's parasitic loads the phase driver, not the pump.
XCA A P1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCB B P2 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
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
* wire load estimate: MIM bottom plates and phase wiring to substrate (loads the driver)
CWP1 P1 VSS 30f
CWP2 P2 VSS 30f
.ends gb_stage
