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

* toggle flop on the rising edge of C, Q cleared while R is high
.subckt gb_osc_toggle C CB R Q QB VH VSS
Xt1 QB m CB C VH VSS gb_osc_tg
Xi1 m mb VH VSS gb_osc_inv
Xi2 mb mf VH VSS gb_osc_inv
Xt2 mf m C CB VH VSS gb_osc_tg
Xt3 mb s C CB VH VSS gb_osc_tg
Xn1 s R Q VH VSS gb_osc_nor2
Xi3 Q QB VH VSS gb_osc_inv
Xt4 QB s CB C VH VSS gb_osc_tg
.ends gb_osc_toggle

* phase driver: NMOS pull-down, bootstrapped NMOS pull-up; SB high pulls P low
.subckt gb_osc_drive VIN P SB VH VSS
XMd P SB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.87 as=0.87 pd=7.16 ps=7.16
XMu VIN gu P VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=17.16 ps=17.16
* bootstrap, ten times the pull-up gate
XCb bt P sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XMc bt gu VH bt sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMs gu SB bt bt sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMz gu SB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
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

* release the ring and the reference once v2 is about VIN + 0.25 V (ss) or VIN + 0.05 V (ff); latched
XMd1 vok VIN v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMd2 vok VIN vd VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMd3 vd mainb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
Xd4 vok mainb v2 VSS gb_osc_inv
Xd5 mainb main v2 VSS gb_osc_inv
* clear the release latch while asleep: it powered up set when VIN rose under a low EN
XMrst main enb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16

* PTAT reference on v2, I = n Vt ln 2 / R
XMr1 vn vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMr2a vp vn rs VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMr2b vp vn rs VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XRr rs VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=1400
XMr3 vp vp v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMr4 vn vp v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98

* clear the reference while asleep
XMrc1 vp main v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMrc2 vn mainb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98

* start-up leg, on from the release until the reference's NMOS side carries a quarter of its PMOS side; once only
XMs1 st main v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMs2 st vp s2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMs2b s2 stb v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMs3 st vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1 ad=0.487 as=0.487 pd=4.52 ps=4.52
XMleg vp st lgm VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMlgm lgm main VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
Xs4 st stb v2 VSS gb_osc_inv
Xs5 main stb cntrst v2 VSS gb_osc_nand2

* soft start: the NMOS bias and with it the ring's frequency ramp up over tens of us
XCss vn VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ring
Xs0 r4 r0 vp vn v2 VSS gb_osc_stage
Xs1 r0 r1 vp vn v2 VSS gb_osc_stage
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
Xb2 r2 t2 vp vn v2 VSS gb_osc_stage
Xb4 r4 t4 vp vn v2 VSS gb_osc_stage
Xa0 t0 a0 v2 VSS gb_osc_inv
Xa0b a0 a0b v2 VSS gb_osc_inv
Xa2 t2 a2 v2 VSS gb_osc_inv
Xa2b a2 a2b v2 VSS gb_osc_inv

* count ring periods on CK's falling edge once the leg is off: P1 and CK after twelve, pump after thirteen
Xg1 a0b gob gclkb v2 VSS gb_osc_nand2
Xg2 gclkb gclk v2 VSS gb_osc_inv
Xc1 gclk gclkb cntrst q1 q1b v2 VSS gb_osc_toggle
Xc2 q1b q1 cntrst q2 q2b v2 VSS gb_osc_toggle
Xc3 q2b q2 cntrst q3 q3b v2 VSS gb_osc_toggle
Xc4 q3b q3 cntrst q4 q4b v2 VSS gb_osc_toggle
Xr1 q3 q4 readyb v2 VSS gb_osc_nand2
Xr2 readyb ready v2 VSS gb_osc_inv
Xr3 q1 q3 q4 gob v2 VSS gb_osc_nand3

* CK at v2 swing, from the first ring edge after ready
Xk1 a0 ready ckb v2 VSS gb_osc_nand2
XMkp CK ckb v2 v2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMkn CK ckb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98

* RAILOK and OVP up to v2; the long PMOS is nearly off at VSG = v2 - VIN and its NMOS wins
XMup1 rokb RAILOK v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMun1 rokb RAILOK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMup2 ovpb OVP v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMun2 ovpb OVP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMup3 skipb SKIP v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMun3 skipb SKIP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98

* hold = OVP or (RAILOK and SKIP)
XMh1 hold rokb hm v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMh2 hm skipb v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMh3 hold ovpb v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMh4 hold rokb hn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMh5 hold skipb hn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMh6 hn ovpb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
Xh7 hold gob runok v2 VSS gb_osc_nor2

* run latch, transparent while r2 is high, closes as r2 falls (0.2 T after CK)
XMl1 l1 runok v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMl2 lb a2b l1 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMl3 lb a2 l2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMl4 l2 runok VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
Xl5 lb lf v2 VSS gb_osc_inv
XMl6 l3 lf v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMl7 lb a2 l3 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMl8 lb a2b l4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMl9 l4 lf VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98

* pump window, r2 low and r4 high: 0.2 T to 0.4 T after CK falls
Xw1 a2 t4 lb win v2 VSS gb_osc_nor3

* non-overlap gap: the window delayed by a slow inverter into 40 fF
XMd1p wdm win v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMd1n wdm win VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.98 ps=1.98
XCd wdm VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
Xd2 wdm wind v2 VSS gb_osc_inv

* phase commands: P1 falls with the window and rises after the gap; P2 the reverse
Xp1 win wind readyb h1 v2 VSS gb_osc_nor3
Xp2 h1 sb1 v2 VSS gb_osc_inv
Xp3 win wind sb2 v2 VSS gb_osc_nand2

* phase drivers
Xdr1 VIN P1 sb1 v2 VSS gb_osc_drive
Xdr2 VIN P2 sb2 v2 VSS gb_osc_drive

* v2 from a doubler clocked by the ring; its plates rest high while asleep
Xq1 a0b enb da v2 VSS gb_osc_nor2
Xq2 a0 enb db v2 VSS gb_osc_nor2
XMqap pa da VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMqan pa da VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMqbp pb db VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMqbn pb db VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=3.16 ps=3.16

Xq3 VIN pa pb v2 gb_osc_doubler c=16 wn=10

* second doubler on the phases, refills v2 while the pump runs
Xq4 VIN P1 P2 v2 gb_osc_doubler


.ends gb_osc
