* timing: gb_osc, gb_lvl, gb_comp and gb_logic through a slow threshold crossing (DR-2)
* VIN {vdd} through 100 Ohm and the rail {vrail} through 10 Ohm are stiff, so the pump's output
* sits at the rail and only the clocking is under test. TAP falls through VREF at 0.05 mV a
* nominal period (3.3 us at slow_cold, 1.8 us at the others, near gb_osc's) from 2 mV above it: the logic trips
* at once, calibrates, and then decides ever closer to its threshold. The largest step is 3 ns,
* since kit flops jumped state in longer steps (see doc/design-notes.md). benches/timingmeas.py reads
* the waveforms.
.include ../cells/gb_pump.spice

.param tnom = {vrail < 0.87 ? 3.3u : 1.8u}
.param tend = {100*tnom}

* supplies
Vsup vs 0 {vdd}
Rsup vs vin 100
Vrs vrs 0 {vrail}
Rrs vrs vrail 10

* EN at 1 us, RAILOK high, OVP low, from VIN-level sources through 1 kOhm
Ven enr 0 PWL(0 0 1u 0 1.02u {vdd})
Ren enr en 1k
Vrok rokr 0 {vdd}
Rrok rokr rok 1k
Rovp 0 ovp 1k

* RSTV rises at 25 nominal periods, when the ring runs
Vrv rvr 0 PWL(0 0 {25*tnom} 0 {25*tnom+20n} {vdd})
Rrv rvr rstv 1k

* TAP from 2 mV above VREF, falling 0.05 mV a nominal period, through 1 MOhm into 3 pF
Vtap vtap 0 PWL(0 0.602 {tend} {0.602-100*0.05m})
Rtap vtap tap 1meg
XCT tap 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=50
Vref vrr 0 0.6
Rref vrr vref 10k

* the blocks; the pump is the phase load and delivers into the rail
XOSC vin en skip rok ovp p1 p2 ck 0 gb_osc
XPUMP vin vrail p1 p2 0 gb_pump
XLVL vin vrail ck ckr 0 gb_lvl
XRST vin vrail rstv rstn 0 gb_rstup
XCMP tap vref cal ckr rstn t4 t3 t2 t1 t0 cmp cmpn vrail 0 gb_comp
XLOG ckr rstn cmp t4 t3 t2 t1 t0 cal skip vrail 0 gb_logic

* wire loads as in gb_top
Cw_skip skip 0 5f
Cw_ck ck 0 3f
Cw_ckr ckr 0 5f
Cw_rstn rstn 0 5f
Cw_cmp cmp 0 3f
Cw_cal cal 0 3f
Cw_p1 p1 0 40f
Cw_p2 p2 0 40f

.save v(vin) v(vrail) v(ck) v(p1) v(p2) v(skip) v(cmp) v(cal) v(rstn) v(tap) v(vref)
.option klu
.tran 20n {tend} 0 3n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let vin = v(vin)
let vrail = v(vrail)
let ck = v(ck)
let p1 = v(p1)
let p2 = v(p2)
let skip = v(skip)
let cmp = v(cmp)
let cal = v(cal)
let rstn = v(rstn)
wrdata timing.dat vin vrail ck p1 p2 skip cmp cal rstn
.endc
.end
