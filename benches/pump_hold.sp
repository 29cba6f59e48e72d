* pump_hold: gb_pump held at rest (P1 high, P2 low) for 100 periods, VOUT on 100 pF (DR-3)
*
* VOUT is preset to 0.90 V on 100 pF with no load. One pump cycle (toggle 1 at T, toggle 2 at
* 1.25 T) puts every stage into the state the pump really rests in; the phases are then held
* at rest from 1.25 T to the end. T is the corner's clock (3.3 us at slow_cold, 2 us typical,
* 0.667 us fast_hot, picked from {vrail}).
* Figures:
*  droop_mv    VOUT at 2.25 T (one period into the hold, the last transfer landed) minus VOUT
*              100 periods later, mV; positive is a fall.
*  qrev_fc     reverse charge per period, 100 pF times the fall over the last 50 of those
*              periods, divided by 50 (the part that the off devices alone carry).
*  vhold_v     VOUT where the hold is measured from.
* Phases come from a PWL source with 20 ns edges through an inverter of kit lvt transistors
* supplied from {vdd}, standing for gb_osc's phase driver (sky130_fd_sc_hd inverters cannot
* switch 8 pF at 0.38 V), sized for edges of about 5% of T at slow_cold.

.include ../cells/gb_pump.spice

.param tclk = {vrail < 0.87 ? 3.3u : (vrail < 0.92 ? 2u : 0.667u)}
.param tr = 20n

.subckt bdrv8 A Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 ad=174 as=174 pd=1201 ps=1201
XP2 Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 ad=174 as=174 pd=1201 ps=1201
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 ad=290 as=290 pd=2001 ps=2001
XN2 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 ad=290 as=290 pd=2001 ps=2001
XN3 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 ad=290 as=290 pd=2001 ps=2001
XN4 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.5 ad=290 as=290 pd=2001 ps=2001
.ends bdrv8

Vpar_t pt 0 {tclk}

Vdrv vdrv 0 {vdd}
* driver inputs: P1 = not c1, P2 = not c2; at rest c1 low, c2 high
Vc1 c1 0 PWL(0 0 {tclk} 0 {tclk+tr} {vdd} {1.25*tclk} {vdd} {1.25*tclk+tr} 0)
Vc2 c2 0 PWL(0 {vdd} {tclk} {vdd} {tclk+tr} 0 {1.25*tclk} 0 {1.25*tclk+tr} {vdd})
Xd1 c1 p1 vdrv 0 bdrv8
Xd2 c2 p2 vdrv 0 bdrv8
* input from a stiff {vdd} through 100 Ohm
Vin vins 0 {vdd}
Rin vins vin 100
XP vin vout p1 p2 0 gb_pump
Cl vout 0 100p
.ic v(vout)=0.9

.control
set num_threads=1
save v(pt) v(vout)
* the corner's period, read from an operating point, sets the run's length
op
let tc = v(pt)
let tend = 102.5*tc
let tmax = tc/100
tran $&tmax $&tend
let tc = v(pt)[0]
let t0 = 2.25*tc
let t1 = 52.25*tc
let t2 = 102.25*tc
meas tran v0 find v(vout) at=$&t0
meas tran v1 find v(vout) at=$&t1
meas tran v2 find v(vout) at=$&t2
let droop_mv = (v0 - v2)*1000
let qrev_fc = 100e-12*(v1 - v2)/50*1e15
let vhold_v = v0
echo "vhold_v = $&vhold_v"
echo "droop_mv = $&droop_mv"
echo "qrev_fc = $&qrev_fc"
.endc
.end
