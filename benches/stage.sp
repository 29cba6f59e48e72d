* stage: gb_stage switch settling (R_on C) and reverse charge at rest; gb_pump delivered current
*
* Figures:
*  ron_c_pct  worst R_on C of the stage's switches as % of T, T the corner's clock (3.3 us at
*             slow_cold, 2 us typical, 0.667 us fast_hot, picked from {vrail}). R_on C is the
*             time constant with which a flying node follows a 10 mV step of the node its
*             conducting switch ties it to, at rest with OUT = 2 VIN, where the conducting NMOS
*             and PMOS both have |VGS| = VIN and body at source (DR-9's condition). Also
*             printed per device: tau_n_ns, tau_p_ns.
*  qrev_fc    charge drawn back from OUT into the stage over one period T at rest (P1 high,
*             P2 low), OUT - IN = the regulated stage step ({vrail} - {vdd})/4, after 16 periods
*             at rest; positive is reverse (OUT to IN).
*  iout_na    gb_pump from {vdd}, clocked at 500 kHz with the gb_osc timing (P1 low for T/4,
*             then rest), VOUT from a 0.80 V preset on 100 pF with a 100 nA sink: delivered
*             current at VOUT = 0.90 V, 100 nA + C dV/dt between 0.89 and 0.91 V.
*
* Phases come from PWL sources with 20 ns edges through inverters of kit lvt transistors supplied
* from {vdd}; they stand for gb_osc's phase drivers (sky130_fd_sc_hd inverters, pfet_01v8_hvt
* pull-up, pass under 1 pA/um at 0.38 V, ss, 0 C, and cannot move 2 pF). Each is sized for edges
* of about 5% of T into its load at slow_cold. The bench drivers have their own supply, so their
* current is not counted.

.include ../cells/gb_pump.spice

.param tclk = {vrail < 0.87 ? 3.3u : (vrail < 0.92 ? 2u : 0.667u)}
.param tr = 20n
.param vstep = {(vrail - vdd)/4}

* bench phase driver for the two stages of this bench (4 pF a phase)
.subckt bdrv4 A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 ad=174 as=174 pd=1201 ps=1201
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 ad=290 as=290 pd=2001 ps=2001
XN2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 ad=290 as=290 pd=2001 ps=2001
.ends bdrv4
* bench phase driver for gb_pump (8 pF a phase plus the switches' gates)
.subckt bdrv8 A Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 ad=174 as=174 pd=1201 ps=1201
XP2 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 ad=174 as=174 pd=1201 ps=1201
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 ad=290 as=290 pd=2001 ps=2001
XN2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 ad=290 as=290 pd=2001 ps=2001
XN3 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 ad=290 as=290 pd=2001 ps=2001
XN4 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 ad=290 as=290 pd=2001 ps=2001
.ends bdrv8

* parameters brought into .control
Vpar_t pt 0 {tclk}
Vpar_vdd pvdd 0 {vdd}

Vdrv vdrv 0 {vdd}

* ---- stage part: four pump cycles (toggle 1 at k T, toggle 2 at k T + T/4, k = 1..4), then rest.
* c1/c2 are the driver inputs (P1 = not c1, P2 = not c2); at rest c1 low, c2 high.
Vc1 c1 0 PWL(0 0
+ {1*tclk} 0 {1*tclk+tr} {vdd} {1.25*tclk} {vdd} {1.25*tclk+tr} 0
+ {2*tclk} 0 {2*tclk+tr} {vdd} {2.25*tclk} {vdd} {2.25*tclk+tr} 0
+ {3*tclk} 0 {3*tclk+tr} {vdd} {3.25*tclk} {vdd} {3.25*tclk+tr} 0
+ {4*tclk} 0 {4*tclk+tr} {vdd} {4.25*tclk} {vdd} {4.25*tclk+tr} 0)
Vc2 c2 0 PWL(0 {vdd}
+ {1*tclk} {vdd} {1*tclk+tr} 0 {1.25*tclk} 0 {1.25*tclk+tr} {vdd}
+ {2*tclk} {vdd} {2*tclk+tr} 0 {2.25*tclk} 0 {2.25*tclk+tr} {vdd}
+ {3*tclk} {vdd} {3*tclk+tr} 0 {3.25*tclk} 0 {3.25*tclk+tr} {vdd}
+ {4*tclk} {vdd} {4*tclk+tr} 0 {4.25*tclk} 0 {4.25*tclk+tr} {vdd})
Xd1 c1 p1 vdrv 0 bdrv4
Xd2 c2 p2 vdrv 0 bdrv4

* R_on C stage: IN = VIN (+10 mV at 8 T), OUT = 2 VIN (-10 mV at 10 T), 10 ns edges, 100 Ohm.
Vin1 in1s 0 PWL(0 {vdd} {8*tclk} {vdd} {8*tclk+10n} {vdd+0.01})
Rin1 in1s in1 100
Vout1 out1s 0 PWL(0 {2*vdd} {10*tclk} {2*vdd} {10*tclk+10n} {2*vdd-0.01})
Rout1 out1s out1 100
XS1 in1 out1 p1 p2 0 gb_stage

* reverse-charge stage: IN = VIN, OUT = VIN + the regulated stage step, 100 Ohm each.
Vin2 in2s 0 {vdd}
Rin2 in2s in2 100
Vout2 out2s 0 {vdd+vstep}
Rout2 out2s out2 100
XS2 in2 out2 p1 p2 0 gb_stage

* ---- pump part: 500 kHz, P1 low for the first quarter of every period.
Vc3 c3 0 PULSE(0 {vdd} 2u {tr} {tr} {0.5u-tr} 2u)
Vc4 c4 0 PULSE({vdd} 0 2u {tr} {tr} {0.5u-tr} 2u)
Xd3 c3 p3 vdrv 0 bdrv8
Xd4 c4 p4 vdrv 0 bdrv8
Vinp vinps 0 {vdd}
Rinp vinps vinp 100
XP vinp vout p3 p4 0 gb_pump
Cl vout 0 100p
Il vout 0 100n
.ic v(vout)=0.8

.control
set num_threads=1
save v(pt) v(pvdd) v(in1) v(out1) v(xs1.a) v(xs1.b) i(vout2) v(vout)
tran 5n 400u
let tc = v(pt)[0]
* --- NMOS: B follows the IN step through MN2
let en = v(in1) - v(xs1.b)
let ts = 8*tc
let te = 10*tc
meas tran en0 find en at=$&ts
meas tran enpk max en from=$&ts to=$&te
let enpk_rel = enpk - en0
let en_hi = en0 + 0.98*enpk_rel
let en_1e = en0 + enpk_rel*exp(-1)
meas tran tnpk when en=$&en_hi rise=1 td=$&ts
meas tran tn1e when en=$&en_1e fall=1 td=$&tnpk
let tau_n = tn1e - tnpk
* --- PMOS: A follows the OUT step through MP1
let ep = v(xs1.a) - v(out1)
let ts = 10*tc
let te = 12*tc
meas tran ep0 find ep at=$&ts
meas tran eppk max ep from=$&ts to=$&te
let eppk_rel = eppk - ep0
let ep_hi = ep0 + 0.98*eppk_rel
let ep_1e = ep0 + eppk_rel*exp(-1)
meas tran tppk when ep=$&ep_hi rise=1 td=$&ts
meas tran tp1e when ep=$&ep_1e fall=1 td=$&tppk
let tau_p = tp1e - tppk
let tau_w = tau_n
if tau_p > tau_n
  let tau_w = tau_p
end
let ron_c_pct = 100*tau_w/tc
let tau_n_ns = tau_n*1e9
let tau_p_ns = tau_p*1e9
* --- reverse charge over one period at rest (16 periods after toggle 2 of cycle 4)
let ta = 20.25*tc
let tb = 21.25*tc
meas tran qo2 integ i(vout2) from=$&ta to=$&tb
let qrev_fc = -qo2*1e15
* --- pump current at 0.9 V
meas tran tv1 when v(vout)=0.89 rise=1
meas tran tv2 when v(vout)=0.91 rise=1
let iout_na = 100 + 100e-12*0.02/(tv2 - tv1)*1e9
echo "tau_n_ns = $&tau_n_ns"
echo "tau_p_ns = $&tau_p_ns"
echo "ron_c_pct = $&ron_c_pct"
echo "qrev_fc = $&qrev_fc"
echo "iout_na = $&iout_na"
.endc
.end
