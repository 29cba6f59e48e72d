* startup: the whole gemboost on transistors from zero (DR-5, DR-8), a recorded run outside CI
* The photodiode's open-circuit voltage ramps 0 to 0.38 V in 0.5 ms; VOUT starts at 0 on the 100 pF
* load with 100 nA. Prints when WAKE, RAILOK, CAL rise, the lowest VIN after wake, the highest VOUT,
* and the VOUT at the end (2 ms).
.include photodiode.inc
.include ../cells/gb_pump.spice
.include ../cells/gb_top.spice

XPD   pd 0 photodiode_ramp voc=0.38 tlight=1u tramp=0.5m
Vpin  pd vin 0
XTOP  vin vout vref 0 gb_top
Vrefs vrs 0 0.6
Rref  vrs vref 10k
Cload vout 0 100p
Iload vout 0 100n

.save v(vin) v(vout) i(vpin) v(xtop.wake) v(xtop.railok) v(xtop.cal) v(xtop.rstn) v(xtop.ovp)
.save v(xtop.trim4) v(xtop.trim3) v(xtop.trim2) v(xtop.trim1) v(xtop.trim0)
.control
set num_threads=1
tran 50n 2m
meas tran t_wake when v(xtop.wake)=0.15 rise=1
meas tran t_railok when v(xtop.railok)=0.15 rise=1
meas tran t_cal when v(xtop.cal)=0.4 rise=1
meas tran vin_min_after_wake min v(vin) from=t_wake to=2m
meas tran vout_max max v(vout)
meas tran vout_end find v(vout) at=2m
let code = (v(xtop.trim4) gt 0.45)*16 + (v(xtop.trim3) gt 0.45)*8 + (v(xtop.trim2) gt 0.45)*4 + (v(xtop.trim1) gt 0.45)*2 + (v(xtop.trim0) gt 0.45)
meas tran trim_end find code at=2m
.endc
.end
