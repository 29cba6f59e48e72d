* gb_osc: clock generator and phase drivers

* starved ring stage on the 2 VIN rail
.subckt gb_osc_stage IN OUT VP VN VH VSS wp=1.8 wn=2.6
XMps a VP VH VH sky130_fd_pr__pfet_01v8_lvt w={wp} l=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+1.16} ps={2*wp+1.16}
* lvt switches trip near mid-rail at ss; L=1 keeps the off PMOS below the starving current at ff
XMpw OUT IN a VH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMnw OUT IN b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMns b VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+1.16} ps={2*wn+1.16}
* wire load estimate
Cw OUT VSS 0.5f
.ends gb_osc_stage

* logic on the 2 VIN rail, lvt so that it runs from v2 = 0.5 V at ss during the start
.subckt gb_osc_inv A Y VH VSS
XMp Y A VH VH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMn Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
.ends gb_osc_inv

.subckt gb_osc_nand2 A B Y VH VSS
XMpa Y A VH VH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMpb Y B VH VH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMna Y A m VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMnb m B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
.ends gb_osc_nand2

.subckt gb_osc_nand3 A B C Y VH VSS
XMpa Y A VH VH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMpb Y B VH VH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMpc Y C VH VH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMna Y A m1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMnb m1 B m2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMnc m2 C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
.ends gb_osc_nand3

.subckt gb_osc_nor2 A B Y VH VSS
XMpa m A VH VH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMpb Y B m VH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMna Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMnb Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
.ends gb_osc_nor2

.subckt gb_osc_nor3 A B C Y VH VSS
XMpa m1 A VH VH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMpb m2 B m1 VH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMpc Y C m2 VH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMna Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMnb Y B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMnc Y C VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
.ends gb_osc_nor3

* transmission gate
.subckt gb_osc_tg A Y N P VH VSS
XMn A N Y VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMp A P Y VH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
.ends gb_osc_tg

* D flop on the rising edge of C, both latches cleared while R is high (RB its complement)
.subckt gb_osc_dff D C CB R RB Q VH VSS
Xt1 D m CB C VH VSS gb_osc_tg
Xn1 m RB mb VH VSS gb_osc_nand2
Xi2 mb mf VH VSS gb_osc_inv
Xt2 mf m C CB VH VSS gb_osc_tg
Xt3 mb s C CB VH VSS gb_osc_tg
Xn2 s R Q VH VSS gb_osc_nor2
Xi3 Q qb VH VSS gb_osc_inv
Xt4 qb s CB C VH VSS gb_osc_tg
.ends gb_osc_dff

* phase driver: bootstrapped NMOS pull-down and pull-up; SB high pulls P low
.subckt gb_osc_drive VIN P SB VH VSS
Xi SB sbb VH VSS gb_osc_inv
* pull-down: its gate is charged to v2 and then lifted by VIN through the cap
XMd P gd VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=7.16 ps=7.16
XMkp kd sbb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMkn kd sbb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCd bd kd sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMcd bd gd VH bd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsd gd sbb bd bd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMzd gd sbb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-up, bootstrapped by P itself; p-well at P in deep n-well, since the body effect at
* P = VIN cost 3-5 times its current at ss, 0 C
XMu VIN gu P P sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=33.16 ps=33.16
XCb bt P sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XMc bt gu VH bt sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMs gu SB bt bt sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMz gu SB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gb_osc_drive

* cross-coupled doubler cell: flying nodes FA, FB on plates PA, PB, output VH
.subckt gb_osc_doubler VIN PA PB VH c=16 wn=3
XCa fa PA sky130_fd_pr__cap_mim_m3_1 w={c} l={c}
XCb fb PB sky130_fd_pr__cap_mim_m3_1 w={c} l={c}
* precharge, p-well at VIN in deep n-well; L=0.5 is the strongest lvt length at VGS = VIN
XMna fa fb VIN VIN sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+1.16} ps={2*wn+1.16}
XMnb fb fa VIN VIN sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+1.16} ps={2*wn+1.16}
* transfer; L=0.5 trades on current at ss against reverse leakage at ff
XMpa fa fb VH VH sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=7.16 ps=7.16
XMpb fb fa VH VH sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=7.16 ps=7.16
.ends gb_osc_doubler

* doubler with boosted precharge gates: GA rides on KA (v2 level, high only while PA is low),
* so the precharge NMOS gets about v2 of gate drive over VIN, not v2 - VIN
.subckt gb_osc_boost VIN PA PB KA KB KAB KBB VH c=16
XCa fa PA sky130_fd_pr__cap_mim_m3_1 w={c} l={c}
XCb fb PB sky130_fd_pr__cap_mim_m3_1 w={c} l={c}
* precharge, p-well at VIN in deep n-well
XMna fa ga VIN VIN sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnb fb gb VIN VIN sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* transfer, on in the other side's precharge window with a full v2 of gate drive
XMpa fa KBB VH VH sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb fb KAB VH VH sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate boost, rests at VIN
XCga ga KA sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XCgb gb KB sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
XMga ga gb VIN VIN sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgb gb ga VIN VIN sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends gb_osc_boost

* level-up of a slow VIN-level signal to v2, no static current once switched
.subckt gb_osc_up A Y YB VIN VH VSS
XMip ab A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMin ab A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the pull-ups are starved by the input itself, so the VIN-gated NMOS wins at ss
XMna YB A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb Y ab VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa ma A VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMxa YB Y ma VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsb mb ab VH VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMxb Y YB mb VH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends gb_osc_up

.subckt gb_osc VIN EN SKIP RAILOK OVP P1 P2 CK VSS

* enable, at VIN and at v2
XMe1p enb EN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMe1n enb EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xe2 enb en2 v2 VSS gb_osc_inv

* hold v2 at VIN while asleep, and never far below it
XMtie v2 en2 VIN v2 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16

* kick v2 up by about 0.8 VIN on EN, before the ring runs; the kick cap is then the v2 reservoir
XMk1p k1 enb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMk2p kick enb k1 VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
* wide pull-down, so the kick node stays at 0 against its series PMOS while VIN comes up asleep
XMk1n kick enb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
XCk v2 kick sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* release the ring and the reference once the kick node is past about half VIN, so that v2 is
* near its top: the kick node ends at VIN at every corner, so the release always comes (a
* ratio of v2 - VIN against a VIN-gated NMOS never tripped at ss, 0.50 V, 0 C)
* minimum width; L=0.5, so that it outpulls the NMOS below until the kick node is well up
XMd1 ks kick VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
* longer than the PMOS: threshold 0.54-0.68 VIN at ss, tt and ff (0.38 VIN at sf, 0.94 VIN at fs)
XMd2 ks kick VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
* up to v2, no static current once switched
Xd3 ks ks2 vok VIN v2 VSS gb_osc_up
* held off while EN is low
Xd4 vok en2 mainb v2 VSS gb_osc_nand2
Xd5 mainb main v2 VSS gb_osc_inv
* main low while asleep, beside en2 on the NAND
XMrst main enb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16

* PTAT reference on v2, I = n Vt ln 2 / R
XMr1 vn vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMr2a vp vn rs VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMr2b vp vn rs VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XRr rs VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=1900
XMr3 vp vp v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMr4 vn vp v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98

* clear the reference while asleep
XMrc1 vp main v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMrc2 vn mainb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98

* start-up leg, on from the release until the reference's NMOS side carries about 1/700 of its
* PMOS side; once only. Ended that early, the reference overshoots little, so the first CK pulses
* are near the final ones
XMs1 st main v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
* ratio set by the PMOS length, so the sense NMOS adds only 7.2 um of gate to vn
XMs2 st vp s2e v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMs2e s2e vp s2d v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMs2d s2d vp s2c v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMs2c s2c vp s2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMs2b s2 stb v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMs3 st vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7.2 l=1 ad=2.09 as=2.09 pd=15.6 ps=15.6
XMleg vp st lgm VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMlgm lgm main lgv VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
* VIN on the long gate keeps the leg near the reference's own current, so the reference
* overshoots little (L = 40 um in two devices left the reference unstarted at ss, 0 C)
XMlgv lgv VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.98 ps=1.98
* a v2-gated limiter beside it starts the reference at ss, 0 C, where the VIN-gated one passes
* about 0.1 nA; it is far stronger at typical, so the leg now ends at a lower current (sense below)
XMlgx lgv v2 lg2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMlgy lg2 v2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.122 as=0.122 pd=1.98 ps=1.98
Xs4 st stb v2 VSS gb_osc_inv
Xs5 main stb cntrst v2 VSS gb_osc_nand2
Xs6 cntrst cntrstb v2 VSS gb_osc_inv

* soft start: the NMOS bias, and with it the ring's frequency, settles over a few us
XCss vn VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ring; stages 0 and 1 carry the taps, so they get more current, and stage 1 is the fastest so
* that the window and CK high (four transitions of stages 2, 3, 4 and 0 each) both exceed 0.4 T
Xs0 r4 r0 vp vn v2 VSS gb_osc_stage wp=2.2 wn=2.6
Xs1 r0 r1 vp vn v2 VSS gb_osc_stage wp=3.6 wn=5
Xs2 r1 r2 vp vn v2 VSS gb_osc_stage
Xs3 r2 r3 vp vn v2 VSS gb_osc_stage
Xs4 r3 r4 vp vn v2 VSS gb_osc_stage

* hold the ring at 1 0 1 0 1 while asleep; stage 0 launches the first edge
XMf0 r0 main v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMf2 r2 main v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMf4 r4 main v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMf1 r1 mainb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMf3 r3 mainb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98

* tap buffers, starved so a slow ring edge draws no crowbar current
Xb0 r0 t0 vp vn v2 VSS gb_osc_stage
Xb1 r1 t1 vp vn v2 VSS gb_osc_stage
Xa0 t0 a0 v2 VSS gb_osc_inv
Xa0b a0 a0b v2 VSS gb_osc_inv
Xa1 t1 a1 v2 VSS gb_osc_inv
Xa1b a1 a1b v2 VSS gb_osc_inv

* wait once the leg is off, until v2 and the ring have settled: a mirror
* of the reference charges 130 fF to an inverter's threshold, then ready is taken as r1 falls, so
* the first CK pulse is whole. A smooth ramp, not a count of ring edges, so the wait does not
* depend on how finely the simulator resolves the ring
XMt1 tm vp v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMt2 tm cntrst VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XCt tm VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xt1 tm tmb v2 VSS gb_osc_inv
* snap the ramp through the threshold: a slow D input let the flop take ready early in long steps
XMtf tm tmb v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
Xt2 tmb tmh v2 VSS gb_osc_inv
Xg1 a1b gclkb v2 VSS gb_osc_inv
Xc1 tmh a1b gclkb cntrst cntrstb q0 v2 VSS gb_osc_dff
* keep ready once taken: a fast v2 step at a clock edge flipped the flop's master and dropped a CK pulse
Xr3 q0 ready rsb v2 VSS gb_osc_nor2
Xr4 rsb cntrst ready v2 VSS gb_osc_nor2
Xr2 ready readyb v2 VSS gb_osc_inv

* CK high while r1 is high and r0 low (0.6 T to T after CK falls); ready rises at 0.1 T, so the first CK pulse is whole
Xk1 a1 a0b ready ckb v2 VSS gb_osc_nand3
XMkp CK ckb v2 v2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMkn CK ckb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98

* RAILOK and OVP up to v2, no static current once switched; SKIP comes at the rail
Xu1 RAILOK rok2 rokb VIN v2 VSS gb_osc_up
Xu2 OVP ovp2 ovpb VIN v2 VSS gb_osc_up
XMup3 skipb SKIP v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMun3 skipb SKIP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98

* hold = OVP or (RAILOK and SKIP)
XMh1 hold rokb hm v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMh2 hm skipb v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMh3 hold ovpb v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMh4 hold rokb hn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMh5 hold skipb hn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMh6 hn ovpb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
Xh7 hold readyb runok v2 VSS gb_osc_nor2

* SKIP latch, transparent while r1 is high, closes as r1 falls (0.1 T after CK falls); cleared until ready
XMl1 l1 runok v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMl2 lb a1b l1 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMl3 lb a1 l2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMl4 l2 runok VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
Xl5 lb readyb lf v2 VSS gb_osc_nor2
XMl6 l3 lf v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMl7 lb a1 l3 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMl8 lb a1b l4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMl9 l4 lf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98

* pump window while r1 is low and r0 high (0.1 T to 0.5 T)
Xw1 a1b a0 lf pcb v2 VSS gb_osc_nand3
Xw2 pcb pc v2 VSS gb_osc_inv

* P2 high from pc rising plus a short starved fall to pc falling plus a longer starved rise, so
* that it outlasts the window; P1 rises a short starved fall after P2 falls
Xx1 pc x1 vp vn v2 VSS gb_osc_stage wp=8 wn=12
Xx2 x1 x2 v2 VSS gb_osc_inv
Xp1 x2 sb2 v2 VSS gb_osc_inv
Xx3 sb2 x3 vp vn v2 VSS gb_osc_stage wp=8 wn=14
Xp2 pc x3 mainb sb1b v2 VSS gb_osc_nor3
Xp3 sb1b sb1 v2 VSS gb_osc_inv

* hold the gap stages until the reference runs
XMf5 x1 main v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMf6 x3 mainb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98

* phase drivers
Xdr1 VIN P1 sb1 v2 VSS gb_osc_drive
Xdr2 VIN P2 sb2 v2 VSS gb_osc_drive

* v2 from a doubler clocked by the ring; its plates rest high while asleep
Xq1 a0b enb da v2 VSS gb_osc_nor2
Xq2 a0 enb db v2 VSS gb_osc_nor2
* plate supply, throttled once v2 is full (vf rising)
XMql vq vf VIN VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMqap pa da vq VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMqan pa da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMqbp pb db vq VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMqbn pb db VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=5.16 ps=5.16

* precharge windows: A while r0 high and r1 low (0.08 T to 0.5 T), B while r1 high and r0 low;
* own copies of r1: more load on a1b skewed the D flop's clocks and it dropped ready, and more
* load on t1 shortened CK high
Xq10 a1 c1b v2 VSS gb_osc_inv
Xq11 c1b c1 v2 VSS gb_osc_inv
Xq4 a0b c1 enb ka v2 VSS gb_osc_nor3
Xq5 a0 c1b enb kb v2 VSS gb_osc_nor3
Xq6 ka kab v2 VSS gb_osc_inv
Xq7 kb kbb v2 VSS gb_osc_inv
Xq3 VIN pa pb ka kb kab kbb v2 gb_osc_boost c=24

* full: v2 above VIN by about an lvt PMOS threshold
XMv1 vf VIN v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMv2 vf vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
* open the plate supply fully until the release
XMv3 vf mainb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98

* second doubler on the phases, refills v2 while the pump runs
Xq8 VIN P1 P2 v2 gb_osc_doubler

.ends gb_osc
