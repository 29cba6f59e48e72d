* gb_por: rail-ready and over-voltage detector, hand-written.
* Ports: VIN (supply of the outputs), VOUT (the rail, sensed; it also feeds the two sense
* branches), WAKE (from gb_wake, 0..VIN), RAILOK (high once the logic can run on VOUT), OVP
* (high while VOUT is too high), RSTV (= WAKE AND RAILOK, to gb_rstup), VSS. Outputs swing 0..VIN.
*
* RAILOK sense (DR-5): the logic's own device types fight at node XR. A pfet_01v8_hvt with
* VSG = VOUT pulls XR up against a weak nfet_01v8 whose gate sits at HR = VOUT/2. Below the trip
* both are in weak inversion and the NMOS wins; the PMOS gains faster with VOUT (its gate drive
* is all of VOUT), so XR rises where
*     VOUT/2 = |Vtp,hvt| - Vtn + n Vt ln(beta_n/beta_p)    (one slope factor for both),
* a threshold set by the hvt PMOS against the NMOS: it sits higher on a slow, cold die, where the
* hd cells' hvt pull-ups are weakest (0.86 V at ss, 0 C; 0.81 V tt; 0.75 V at ff, 70 C).
* Hysteresis: once RAILOK is high, MSH adds MPH (twice MPR) to the pull-up, so RAILOK falls
* 2 n Vt ln 3 = 75-110 mV lower (the droop while the pump is held for calibration is about
* 40 mV). Above the trip MPR is in triode and the branch carries only the NMOS's current.
* OVP sense: the same fight with both gates on DA3 = VOUT/4 (VSG = 3/4 VOUT against VGS = 1/4
* VOUT): at about 1.0 V the NMOS's weak-inversion gain and the PMOS's moderate inversion roughly
* cancel their corner shifts, 1.08 V at ss, 0 C to 1.01 V at ff, 70 C.
* VOUT/2 and VOUT/4 come from four equal diode-connected pfet_01v8_lvt, body at source; at
* slow_cold they carry under 1 pA, so MIM units across them set the ratio while VOUT moves,
* the upper two a little larger to carry the taps' gate loads.
* VIN side: XR and XO (0..VOUT) go straight into inverters supplied from VIN (their PMOS is off
* whenever the gate is at or above VIN), then a NAND and an inverter give RSTV. Without VIN
* every output is low.
.subckt gb_por VIN VOUT WAKE RAILOK OVP RSTV VSS
* divider: W/L = 1/20 each (20 um2): 36 pA at 0.9 V typical, 1.5 nA at 1.0 V ff, 70 C
XDA1 DA1 DA1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16
XDA2 HR HR DA1 DA1 sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16
XDA3 DA3 DA3 HR HR sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16
XDA4 VSS VSS DA3 DA3 sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=3.16 ps=3.16
* divider capacitors, top plates on the lower node: 23 um squares (1.06 pF) above HR, 22 um
* squares (0.97 pF) below it; taps within 2.5 mV during the bench's ramps at slow_cold
XCA1 DA1 VOUT sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCA2 HR DA1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCA3 DA3 HR sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCA4 DA3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* RAILOK sense. MPR W/L = 1/8 and the NMOS stack (3 x 0.42/10, 0.014 squares) place the trip.
XMPR XR VSS VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=1 l=8 ad=0.29 as=0.29 pd=3.16 ps=3.16
* MPH: hysteresis pull-up, W/L = 2/8, switched in by MSH once RAILOKB is low
XMPH PH VSS VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=2 l=8 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMSH XR RAILOKB PH VOUT sky130_fd_pr__pfet_01v8_hvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
* nfet_01v8 W = 0.42, L = 10 (W = 0.42, L = 20 fails the kit's model check at ss)
XMNR1 XR HR R1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMNR2 R1 HR R2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMNR3 R2 HR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=2.00 ps=2.00
* OVP sense: MPO W/L = 1/8 against MNO W/L = 2/4, both gates on DA3
XMPO XO DA3 VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=1 l=8 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMNO XO DA3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
* VIN side, lvt devices (they switch at 0.2 V): first inverters with a long, narrow pull-up
XIR1P RAILOKB XR VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=2.00 ps=2.00
XIR1N RAILOKB XR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XIR2P RAILOK RAILOKB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XIR2N RAILOK RAILOKB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XIO1P OVPB XO VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=2.00 ps=2.00
XIO1N OVPB XO VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XIO2P OVP OVPB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XIO2N OVP OVPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
* RSTV = WAKE AND RAILOK: NAND (series NMOS twice as wide) and an inverter
XNAP1 RSTVB WAKE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2.00 ps=2.00
XNAP2 RSTVB RAILOK VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2.00 ps=2.00
XNAN1 RSTVB WAKE NA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XNAN2 NA RAILOK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XISP RSTV RSTVB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XISN RSTV RSTVB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
* wire load estimate: DA1 and HR carry the bottom plates of XCA2 and XCA3; sense and VIN-side nodes
CWHR HR VSS 30f
CWD3 DA3 VSS 5f
CWD1 DA1 VSS 30f
CWXR XR VSS 3f
CWXO XO VSS 3f
CWRB RAILOKB VSS 3f
CWOB OVPB VSS 3f
CWSB RSTVB VSS 3f
.ends gb_por
