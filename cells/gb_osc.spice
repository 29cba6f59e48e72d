* gb_osc: self-powered clock generator and phase drivers of the gemboost pump (first cut)
* Supplied from VIN. A 5-stage current-starved ring at 4 f_CK (VIN domain) clocks a 2-bit
* Johnson counter whose states give four equal quarters: 10 = Q0 (active window if the latched
* run bit is 1), 11 = Q1 (rest), 01 = Q2 (CK high), 00 = Q3 (run latch transparent). A
* non-overlap pair turns the window into P1-low/P2-high commands. The phase drivers are NMOS
* only (pull-down with gate at an internal 2*VIN rail v2, pull-up a bootstrapped follower), so no
* lvt PMOS holds a phase against its own leakage. v2 comes from a ring-clocked cross-coupled
* doubler plus a doubler clocked by P1/P2. EN low: logic footered, header off, v2 tied to VIN,
* both phases pulled low (VIN is then too low to matter).
* Status: works at typical only; see the design notes (ss: VIN-domain logic and level shift too
* slow at 0.38 V; ff: lvt PMOS leakage; bias not corner-compensated).
.subckt gb_osc VIN EN SKIP RAILOK OVP P1 P2 CK VSS
* ENB: EN inverter (VIN), lvt L=1 limits leakage at ff
XMe1p enb EN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2.000 ps=2.000
* ENB pull-down
XMe1n enb EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* footer of the VIN-domain logic, gate EN: asleep all logic nodes float to VIN, so no lvt PMOS sees drain-source voltage; W=20 L=0.5 passes the logic peaks
XMft vsl EN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.800 as=5.800 pd=41.160 ps=41.160
* bias source: long lvt PMOS fully on; about 7 nA at tt into the NMOS diode
XMb1 vn VSS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=2.000 ps=2.000
* NMOS diode, sets vn (the ring NMOS starving gate); L=4 for matching
XMb2 vn vn vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=2.160 ps=2.160
* mirror of vn into the PMOS diode
XMb3 vp vn vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=2.160 ps=2.160
* PMOS diode, sets vp (the ring PMOS starving gate)
XMb4 vp vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.145 as=0.145 pd=2.160 ps=2.160
* ring stage 0: PMOS starving source (mirror of vp)
XMR0ps R0a vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.580 as=0.580 pd=5.160 ps=5.160
* stage switch PMOS
XMR0pw n1 n0 R0a VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* stage switch NMOS
XMR0nw n1 n0 R0b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* NMOS starving source (mirror of vn)
XMR0ns R0b vn vsl VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.580 as=0.580 pd=5.160 ps=5.160
* wire load estimate
CrR0 n1 VSS 0.5f
* ring stage 1: PMOS starving source (mirror of vp)
XMR1ps R1a vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.580 as=0.580 pd=5.160 ps=5.160
* stage switch PMOS
XMR1pw n2 n1 R1a VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* stage switch NMOS
XMR1nw n2 n1 R1b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* NMOS starving source (mirror of vn)
XMR1ns R1b vn vsl VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.580 as=0.580 pd=5.160 ps=5.160
* wire load estimate
CrR1 n2 VSS 0.5f
* ring stage 2: PMOS starving source (mirror of vp)
XMR2ps R2a vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.580 as=0.580 pd=5.160 ps=5.160
* stage switch PMOS
XMR2pw n3 n2 R2a VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* stage switch NMOS
XMR2nw n3 n2 R2b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* NMOS starving source (mirror of vn)
XMR2ns R2b vn vsl VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.580 as=0.580 pd=5.160 ps=5.160
* wire load estimate
CrR2 n3 VSS 0.5f
* ring stage 3: PMOS starving source (mirror of vp)
XMR3ps R3a vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.580 as=0.580 pd=5.160 ps=5.160
* stage switch PMOS
XMR3pw n4 n3 R3a VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* stage switch NMOS
XMR3nw n4 n3 R3b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* NMOS starving source (mirror of vn)
XMR3ns R3b vn vsl VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.580 as=0.580 pd=5.160 ps=5.160
* wire load estimate
CrR3 n4 VSS 0.5f
* ring stage 4: PMOS starving source (mirror of vp)
XMR4ps R4a vp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.580 as=0.580 pd=5.160 ps=5.160
* stage switch PMOS
XMR4pw n0 n4 R4a VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* stage switch NMOS
XMR4nw n0 n4 R4b VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* NMOS starving source (mirror of vn)
XMR4ns R4b vn vsl VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.580 as=0.580 pd=5.160 ps=5.160
* wire load estimate
CrR4 n0 VSS 0.5f
* ring tap buffer 1 (sharpens the slow starved node)
XMrb1p rc1 n0 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMrb1n rc1 n0 vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* buffer 2 -> rck, counter clock
XMrb2p rck rc1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMrb2n rck rc1 vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* buffer 3 -> rckb
XMrb3p rckb rck VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMrb3n rckb rck vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* dummy gate load (matches the tap buffer on n0)
XMrd1 VSS n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* dummy gate load on a ring node, equal to the tap buffer on n0
XMre1 VIN n1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* dummy gate load on a ring node, equal to the tap buffer on n0
XMrd2 VSS n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* dummy gate load on a ring node, equal to the tap buffer on n0
XMre2 VIN n2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* dummy gate load on a ring node, equal to the tap buffer on n0
XMrd3 VSS n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* dummy gate load on a ring node, equal to the tap buffer on n0
XMre3 VIN n3 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* dummy gate load on a ring node, equal to the tap buffer on n0
XMrd4 VSS n4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* dummy gate load on a ring node, equal to the tap buffer on n0
XMre4 VIN n4 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop A (master-slave, pass gates): master input
XMfat1n fam rckb bqb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfat1p fam rck bqb VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfai1p famb fam VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfai1n famb fam vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfai2p famf famb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfai2n famf famb vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfat2n fam rck famf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfat2p fam rckb famf VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfat3n fas rck famb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfat3p fas rckb famb VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfai3p aq fas VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfai3n aq fas vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfai4p aqb aq VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfai4n aqb aq vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfat4n fas rckb aqb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfat4p fas rck aqb VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop B (master-slave, pass gates): master input
XMfbt1n fbm rckb aq VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbt1p fbm rck aq VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbi1p fbmb fbm VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbi1n fbmb fbm vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbi2p fbmf fbmb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbi2n fbmf fbmb vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbt2n fbm rck fbmf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbt2p fbm rckb fbmf VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbt3n fbs rck fbmb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbt3p fbs rckb fbmb VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbi3p bq fbs VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbi3n bq fbs vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbi4p bqb bq VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbi4n bqb bq vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbt4n fbs rckb bqb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.000 ps=2.000
* flip-flop pass gate / inverter: minimum logic sizes (PMOS lvt 0.42/0.35, NMOS lvt 0.84/0.5, L=0.5 is the strongest NMOS length at VIN)
XMfbt4p fbs rck bqb VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* CK = NOR(A, not B): state 01 (Q2)
XMckpa ckm aq VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMckpb ckq bqb ckm VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMckna ckq aq vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMcknb ckq bqb vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* LE = NOR(A, B): state 00 (Q3), latch transparent
XMlepa lem aq VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMlepb le bq lem VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMlena le aq vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMlenb le bq vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* LE complement
XMlebp leb le VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMlebn leb le vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* y1 = NAND(RAILOK, SKIP); SKIP arrives at rail swing, fine on a gate
XMy1pa y1 RAILOK VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMy1pb y1 SKIP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMy1na y1 RAILOK y1m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMy1nb y1m SKIP vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* not OVP
XMovbp ovb OVP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMovbn ovb OVP vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* db = NAND(not OVP, y1)
XMy2pa db ovb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMy2pb db y1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMy2na db ovb y2m VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMy2nb y2m y1 vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* dd = run bit = not(OVP or (RAILOK and SKIP))
XMy3p dd db VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMy3n dd db vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* run latch: pass gate, transparent in Q3
XML1n L le dd VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XML1p L leb dd VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* latch inverters
XML2p Lb L VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XML2n Lb L vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XML3p Lf Lb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XML3n Lf Lb vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* latch feedback pass gate, closed outside Q3
XML4n L leb Lf VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XML4p L le Lf VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* xb = NAND(run latched, A, not B): active window, state 10 (Q0)
XMxpa xb L VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMxpb xb aq VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMxpc xb bqb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMxna xb L xm1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMxnb xm1 aq xm2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMxnc xm2 bqb vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* X = active window
XMxip X xb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMxin X xb vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* h1 = NOR(X, d2): P1-high command; rises only after h2 has fallen (non-overlap)
XMh1pa h1m X VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMh1pb h1 d2 h1m VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMh1na h1 X vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMh1nb h1 d2 vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* h2 = NOR(not X, d1): P2-high command; rises only after h1 has fallen
XMh2pa h2m xb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMh2pb h2 d1 h2m VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMh2na h2 xb vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMh2nb h2 d1 vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* non-overlap delay: long L=1 inverter
XMd1ap d1m h1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMd1an d1m h1 vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMd1bp d1 d1m VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMd1bn d1 d1m vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* non-overlap delay: long L=1 inverter
XMd2ap d2m h2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMd2an d2m h2 vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMd2bp d2 d2m VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMd2bn d2 d2m vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* CK output: predriver
XMco1p ckb1 ckq VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMco1n ckb1 ckq vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* CK output stage (VIN swing), drives gb_lvl input
XMco2p CK ckb1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=3.160 ps=3.160
* logic gate device, minimum logic sizes (see the first gate of this group)
XMco2n CK ckb1 vsl VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.580 as=0.580 pd=5.160 ps=5.160
* ties the 2*VIN rail v2 to VIN while EN is low (gate en2); off when awake
XMpre v2 en2 VIN v2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.290 as=0.290 pd=3.160 ps=3.160
* en2: EN at v2 level (lvt L=2 works while v2 is still near VIN)
XMe2p en2 enb v2 v2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMe2n en2 enb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* bottom-plate driver of flying cap fa (clock rck), VIN domain so it runs before v2 exists
XMdap rabot rck VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMdan rabot rck vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* bottom-plate driver of flying cap fb (clock rckb)
XMdbp rbbot rckb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=2.000 ps=2.000
* logic gate device, minimum logic sizes (see the first gate of this group)
XMdbn rbbot rckb vsl VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* flying cap, 256 um2 (about 0.5 pF): v2 supply per ring period
XCfra fa rabot sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCfrb fb rbbot sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* cross-coupled precharge of the flying node to VIN; body at VIN (deep n-well), L=0.15 for low gate load
XMdna fa fb VIN VIN sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.800 as=5.800 pd=41.160 ps=41.160
* logic gate device, minimum logic sizes (see the first gate of this group)
XMdnb fb fa VIN VIN sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.800 as=5.800 pd=41.160 ps=41.160
* cross-coupled transfer to v2; L=0.75 keeps reverse leakage small
XMdpa fa fb v2 v2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 ad=0.580 as=0.580 pd=5.160 ps=5.160
* logic gate device, minimum logic sizes (see the first gate of this group)
XMdpb fb fa v2 v2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 ad=0.580 as=0.580 pd=5.160 ps=5.160
* second doubler clocked by the phases themselves: refills v2 whenever the pump runs
XCfpa ga P1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCfpb gb P2 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* its precharge switches
XMgna ga gb VIN VIN sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.800 as=5.800 pd=41.160 ps=41.160
* logic gate device, minimum logic sizes (see the first gate of this group)
XMgnb gb ga VIN VIN sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.800 as=5.800 pd=41.160 ps=41.160
* its transfer switches
XMgpa ga gb v2 v2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 ad=0.580 as=0.580 pd=5.160 ps=5.160
* logic gate device, minimum logic sizes (see the first gate of this group)
XMgpb gb ga v2 v2 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 ad=0.580 as=0.580 pd=5.160 ps=5.160
* v2 reservoir, 400 um2 (about 0.8 pF): driver gate charge per toggle is a few tens of fC
XCv2 v2 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* sb1 = not h1 at v2 swing: regular pfet is off at VSG = v2 - VIN and on at VSG = v2
XMs1p sb1 h1 v2 v2 sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMs1n sb1 h1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* sb2 = not h2 at v2 swing
XMs2p sb2 h2 v2 v2 sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.840 ps=2.840
* logic gate device, minimum logic sizes (see the first gate of this group)
XMs2n sb2 h2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.840 ps=2.840
* P1 pull-down: lvt NMOS with gate at v2 (VGS about 2 VIN), W=3 gives >10 uA where VIN alone gives nA
XMMDP1 P1 sb1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.870 as=0.870 pd=7.160 ps=7.160
* P1 pull-up: lvt NMOS source follower from vdrv, gate bootstrapped above P1 so VGS stays near v2
XMMUP1 vdrv guP1 P1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.320 as=2.320 pd=17.160 ps=17.160
* bootstrap cap, 196 um2 (about 0.4 pF), ten times the pull-up gate
XCbP1 btP1 P1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* charges the bootstrap cap to v2 while P1 is low; its gate is gup1, so it closes when the boost is applied
XMMCP1 btP1 guP1 v2 btP1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.290 as=0.290 pd=3.160 ps=3.160
* connects the boosted node to the pull-up gate when sb1 is low (P1 high); L=2 for low leakage
XMMSP1 guP1 sb1 btP1 btP1 sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.290 as=0.290 pd=3.160 ps=3.160
* discharges the pull-up gate when sb1 is high (P1 low)
XMMZP1 guP1 sb1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.290 as=0.290 pd=3.160 ps=3.160
* P2 pull-down, as for P1
XMMDP2 P2 sb2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.25 ad=0.870 as=0.870 pd=7.160 ps=7.160
* P2 pull-up, as for P1
XMMUP2 vdrv guP2 P2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.320 as=2.320 pd=17.160 ps=17.160
* P2 bootstrap cap
XCbP2 btP2 P2 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* as for the P1 bootstrap
XMMCP2 btP2 guP2 v2 btP2 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.290 as=0.290 pd=3.160 ps=3.160
* as for the P1 bootstrap
XMMSP2 guP2 sb2 btP2 btP2 sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.290 as=0.290 pd=3.160 ps=3.160
* as for the P1 bootstrap
XMMZP2 guP2 sb2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.290 as=0.290 pd=3.160 ps=3.160
* header of the phase drivers, gate ENB: off asleep; W=60 so the 8 pF edges are not limited at tt
XMhd vdrv enb VIN VIN sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.400 as=17.400 pd=121.160 ps=121.160
* local decoupling of the driver supply, 1600 um2 (about 3 pF)
XCdec vdrv VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends gb_osc

