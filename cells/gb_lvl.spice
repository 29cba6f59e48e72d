* gb_lvl: clock up-shift, IN (0..VIN) to OUT (0..VDDH)
* Cross-coupled latch on the rail whose loads are long-channel lvt PMOS, so the lvt input NMOS
* (driven only by VIN) can pull a node down against them; each latch node is static in both
* states, so there is no current at rest beyond leakage. OUT is buffered from qb.
.subckt gb_lvl VIN VDDH IN OUT VSS
* complement of IN in the VIN domain (PMOS lvt for a fast rising edge, NMOS L=0.5 strongest at VIN)
XMIVP ckb IN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.290 as=0.290 pd=3.160 ps=3.160
XMIVN ckb IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.580 as=0.580 pd=5.160 ps=5.160
* input NMOS: lvt, L=0.5 (most current per um at 0.38-0.5 V), W=10 to beat the loads
XMN1 qb IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.900 as=2.900 pd=21.160 ps=21.160
XMN2 q ckb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.900 as=2.900 pd=21.160 ps=21.160
* current-limited cross-coupled loads: lvt W=0.42 L=10 (about 70 nA at ss, VSG = VDDH)
XMPA qb q VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPB q qb VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=2.000 ps=2.000
* output chain on the rail (regular devices: low leakage at 0.9 V); last stage drives about 35 fF
XMO1P o1 qb VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.840 ps=2.840
XMO1N o1 qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMO2P ob o1 VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.840 ps=2.840
XMO2N ob o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMO3P OUT ob VDDH VDDH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.520 ps=4.520
XMO3N OUT ob VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.840 ps=2.840
* wire load estimate
Cwq q VSS 2f
Cwqb qb VSS 2f
.ends gb_lvl
