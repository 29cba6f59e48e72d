* gb_rstup: fail-safe reset up-shift

* RSTN rises only while RSTV and VIN both drive the input stack; without either, the nA pull-up
* lifts rb and RSTN falls (DR-4).
.subckt gb_rstup VIN VDDH RSTV RSTN VSS
* nA pull of rb towards reset: 20 series pfet_01v8_lvt W=0.42 L=20 with gates at VSS, one strongly
* inverted 400 um long channel; current 1.4 nA (ss, 0 C) to 8.5 nA (ff, 70 C), spread about 6,
* enough to lift rb (about 10 fF) within 10 us at ss and small enough for the 10 nA budget at ff
XMPU00 pu1 VSS VDDH VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU01 pu2 VSS pu1 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU02 pu3 VSS pu2 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU03 pu4 VSS pu3 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU04 pu5 VSS pu4 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU05 pu6 VSS pu5 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU06 pu7 VSS pu6 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU07 pu8 VSS pu7 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU08 pu9 VSS pu8 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU09 pu10 VSS pu9 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU10 pu11 VSS pu10 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU11 pu12 VSS pu11 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU12 pu13 VSS pu12 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU13 pu14 VSS pu13 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU14 pu15 VSS pu14 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU15 pu16 VSS pu15 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU16 pu17 VSS pu16 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU17 pu18 VSS pu17 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU18 pu19 VSS pu18 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
XMPU19 rb VSS pu19 VDDH sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=2.000 ps=2.000
* release stack: both must conduct. lvt L=0.5 is the strongest length at 0.38 V, ss, 0 C (about
* 4.5 nA/um); W=10 gives about 25 nA in series there, several times the pull at every corner
XMN1 rb RSTV rm VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.900 as=2.900 pd=21.160 ps=21.160
XMN2 rm VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.900 as=2.900 pd=21.160 ps=21.160
* hysteresis: while RSTN is low a second weak pull keeps rb up (regular pfet L=8: about 1 nA at ss);
* it is off once RSTN is high, so it adds no static current in the released state
XMFB rb RSTN VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=2.000 ps=2.000
* output inverter on the rail, regular devices (low leakage at 0.9 V); PMOS 2x for a balanced edge
XMIP RSTN rb VDDH VDDH sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.840 ps=2.840
XMIN RSTN rb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2.000 ps=2.000
* wire load estimate
Cwrb rb VSS 3f
.ends gb_rstup
