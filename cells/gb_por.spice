* gb_por: rail-ready and over-voltage detector
.subckt gb_por VIN VOUT WAKE RAILOK OVP RSTV VSS

* divider: VOUT/2 and VOUT/4 from four lvt diodes 0.42/20 (0.2 pA at slow_cold, 1.2 nA at fast_hot);
* the MIM units set the ratio while VOUT moves
XDA1 DA1 DA1 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XDA2 HR HR DA1 DA1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XDA3 DA3 DA3 HR HR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XDA4 VSS VSS DA3 DA3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
* divider capacitors, top plates on the lower node
XCA1 DA1 VOUT sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCA2 HR DA1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XCA3 DA3 HR sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCA4 DA3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* the eight stack gates on DA3 couple about 0.56 pF to their channels, which follow VOUT; these units
* from DA3 to VSS keep the tap near VOUT/4 while VOUT moves. Sized on OVP's rise at slow_cold, where
* the diodes take about a second to correct the tap: from an empty rail the capacitors alone set it.
XCA5 DA3 VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCA6 DA3 VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* RAILOK compares an hvt PMOS with VSG = VOUT (the logic's pull-up type, in weak inversion here)
* against a sink mirrored from a long lvt PMOS stack in strong inversion. The sink spreads about 9
* times over the corners where the hvt current spreads hundreds of times, so the sense branch runs
* on nA at every corner and follows a 1.5 mV/us droop within a few us.
* reference: 40 lvt PMOS 0.42/20 in series; with the sink it is most of the detector's 3.3 nA at
* 0.90 V typical (2.1 nA slow_cold, 9.4 nA fast_hot). The top eight have their gates on DA3: their
* current falls more at ss, 0 C, which pulls the slow corner's threshold down. The stack's channel
* charge follows VOUT, so on a droop it adds to the reference and RAILOK falls a few mV early.
XMST00 S1 DA3 VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST01 S2 DA3 S1 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST02 S3 DA3 S2 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST03 S4 DA3 S3 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST04 S5 DA3 S4 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST05 S6 DA3 S5 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST06 S7 DA3 S6 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST07 S8 DA3 S7 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST08 S9 VSS S8 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST09 S10 VSS S9 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST10 S11 VSS S10 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST11 S12 VSS S11 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST12 S13 VSS S12 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST13 S14 VSS S13 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST14 S15 VSS S14 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST15 S16 VSS S15 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST16 S17 VSS S16 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST17 S18 VSS S17 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST18 S19 VSS S18 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST19 S20 VSS S19 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST20 S21 VSS S20 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST21 S22 VSS S21 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST22 S23 VSS S22 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST23 S24 VSS S23 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST24 S25 VSS S24 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST25 S26 VSS S25 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST26 S27 VSS S26 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST27 S28 VSS S27 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST28 S29 VSS S28 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST29 S30 VSS S29 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST30 S31 VSS S30 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST31 S32 VSS S31 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST32 S33 VSS S32 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST33 S34 VSS S33 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST34 S35 VSS S34 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST35 S36 VSS S35 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST36 S37 VSS S36 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST37 S38 VSS S37 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST38 S39 VSS S38 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMST39 RF VSS S39 VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.00 ps=2.00
* reference diode and the sink mirror, L = 4 for matching
XMNRF RF RF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMNK XR RF VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38
* hysteresis sink, 3.2 times MNK, on while RAILOK is low: RAILOK falls 76-87 mV below its rise.
* FB drives the switch, so the hysteresis is also the positive feedback that snaps XR.
XMNK2 XR RF SH VSS sky130_fd_pr__nfet_01v8 w=2.9 l=4 ad=0.841 as=0.841 pd=6.38 ps=6.38
XMSW SH FB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16
* sense: hvt 9/1 places the rise at 0.81 V typical; L = 1 spreads less over the corners than 0.5
XMPR XR VSS VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* FB = not XR on VOUT. Its threshold is high (lvt pull-up against a 0.42/0.5 NMOS), so it moves as
* soon as XR leaves VOUT; small gates keep XR's capacitance to a few fF. Two pull-ups in series
* leak 0.3 nA at fast_hot, where one leaked 0.9 nA.
XMFP FP XR VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMFP2 FB XR FP VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=2.00 ps=2.00
XMFN FB XR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.00 ps=2.00

* OVP sense: MPO W/L = 2/4 against MNO W/L = 3.2/2, both gates on DA3
* At ss, 0 C this branch runs on pA, and XO fell so slowly that OVP released at 0.80 V. The
* W/L are four times larger at about the same gate area (DA3's load), and XIO1N is small, so
* OVP falls inside the regulation window there; the branch costs 0.2 nA more at fast_hot.
XMPO XO DA3 VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=2 l=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMNO XO DA3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=7.56 ps=7.56

* RAILOK = not FB, on VOUT so that a dead rail reads low. Standard-threshold pull-up: an lvt one
* leaked RAILOK to 40 % of VIN at a 0.25 V rail at fast_hot.
XFBP RAILOK FB VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=2.00 ps=2.00
XFBN RAILOK FB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.00 ps=2.00
* OVP: two inverters on VOUT, for the same reason; the first light on XO, the second with an hvt
* pull-up (OVPB sits at VOUT) and an lvt NMOS that holds OVP low at a low rail
XIO1P OVPB XO VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=2.00 ps=2.00
XIO1N OVPB XO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.00 ps=2.00
XIO2P OVP OVPB VOUT VOUT sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.00 ps=2.00
XIO2N OVP OVPB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.00 ps=2.00

* dead-rail clamp: DEAD, on VIN, holds XR and XO low until VOUT nears VIN (0.30 / 0.38 / 0.48 V at
* the three corners). Below about 0.5 V the sense currents are femtoamperes at ss, 0 C, and a
* rising VOUT couples both nodes up through their junctions. The PMOS gate sits above VIN in
* operation, so it is hard off.
* strong lvt pull-up against a long NMOS, so DEAD falls only as VOUT nears VIN
XDP DEAD VOUT VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
XDN DEAD VOUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=2.00 ps=2.00
* clamps long, for a few pA off at fast_hot
XCR XR DEAD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=2.00 ps=2.00
XCO XO DEAD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=2.00 ps=2.00

* RSTV = WAKE AND RAILOK: NAND (series NMOS twice as wide) and an inverter; a small output
* inverter keeps RSTVB light for the weak pull-ups
XNAP1 RSTVB WAKE VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2.00 ps=2.00
XNAP2 RSTVB RAILOK VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2.00 ps=2.00
XNAN1 RSTVB WAKE NA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XNAN2 NA RAILOK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XISP RSTV RSTVB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2.00 ps=2.00
XISN RSTV RSTVB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.84 ps=2.84

* wire load estimate: DA1 and HR carry the bottom plates of XCA2 and XCA3
CWHR HR VSS 30f
CWD3 DA3 VSS 5f
CWD1 DA1 VSS 30f
CWXR XR VSS 1f
CWRF RF VSS 1f
CWFB FB VSS 2f
CWXO XO VSS 3f
CWOB OVPB VSS 3f
CWSB RSTVB VSS 3f
CWDD DEAD VSS 2f
.ends gb_por
