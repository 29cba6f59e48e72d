* gb_lvl: clock up-shift to the rail
.subckt gb_lvl VIN VDDH IN OUT VSS

* input inverter: IN swings to gb_osc's v2, at most 0.3 V under VDDH, so this regular
* PMOS (L=0.35) stays off when IN is high, even at ff, 70 C; VIN is unused
XMIP mid IN VDDH VDDH sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=3.16 ps=3.16
XMIN mid IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.98 ps=1.98
* wire load estimate
Cwm mid VSS 1f

* sharpen the slow rise of mid
XMAP sh mid VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
XMAN sh mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMBP shb sh VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.98 ps=1.98
XMBN shb sh VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* output into two small rail gates
* At sf, 0 C the regular PMOS has about 0.1 V of overdrive at 0.855 V, so the pull-ups are wide;
* each um of them leaks about 3 nA at fs and ff, 70 C, which the rail-charge row pays.
XMOP OUT shb VDDH VDDH sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=4.52 ps=4.52
XMON OUT shb VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=2.84 ps=2.84
.ends gb_lvl
