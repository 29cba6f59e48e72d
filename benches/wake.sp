* wake: gb_wake thresholds on a slow VIN ramp, and its current asleep and awake
*
* VIN from a stiff source through 1 kOhm: 0 to 0.20 V in 40 ms, held 5 ms, on to 0.50 V in
* 60 ms (5 mV/ms throughout), held 5 ms, then down to 0 in 100 ms. The comparator runs on pA
* at slow_cold, so the ramp is slow enough that the thresholds are nearly static.
* Figures:
*  vwake        VIN where WAKE crosses VIN/2 rising (after VIN passes 0.15 V)
*  vsleep       VIN where WAKE crosses VIN/2 falling, on the way down
*  hyst_mv      vwake - vsleep, mV
*  iq_sleep_na  current from VIN at 0.20 V, averaged over the last 2 ms of that hold
*  iq_awake_na  current from VIN at 0.50 V, averaged over the last 2 ms of that hold
*  wake_lo_mv   WAKE at the end of the 0.20 V hold (asleep, must be near 0)
*  t_wake_us    light step: time from VIN crossing 0.37 V to WAKE crossing VIN/2 (after VIN
*               passes 0.20 V), 0 where WAKE is up before VIN reaches 0.37 V
* Load on WAKE: gb_osc's EN (about 20 fF, not drawn yet) and gb_por's WAKE input, 30 fF in all.
Vsrc vsrc 0 PWL(0 0 40m 0.2 45m 0.2 105m 0.5 110m 0.5 210m 0)
Rsrc vsrc vin 1k
XW vin wake 0 gb_wake
* next stages' input (gb_osc EN and gb_por), an equal capacitance
Cload wake 0 30f

* light step, a second gb_wake: VIN from 0 to the corner's vdd in 10 us at 1 us, as in top
Vstep vstep 0 PWL(0 0 1u 0 11u {vdd})
Rstep vstep vins 1k
XWS vins wakes 0 gb_wake
Cloads wakes 0 30f
.control
set num_threads=1
save v(vin) v(wake) i(vsrc) v(vins) v(wakes)
tran 5u 210m
let half = v(vin)/2
meas tran t15 when v(vin)=0.15 rise=1
meas tran vw find v(vin) when v(wake)=half rise=1 td=$&t15
meas tran vs find v(vin) when v(wake)=half fall=1 td=110m
meas tran isl avg i(vsrc) from=43m to=45m
meas tran iaw avg i(vsrc) from=108m to=110m
meas tran wlo find v(wake) at=45m
let halfs = v(vins)/2
meas tran ts20 when v(vins)=0.2 rise=1
meas tran ts37 when v(vins)=0.37 rise=1
meas tran tws when v(wakes)=halfs rise=1 td=$&ts20
let iq_sleep_na = -isl*1e9
let iq_awake_na = -iaw*1e9
let wake_lo_mv = wlo*1000
let vwake = vw
let vsleep = vs
let hyst_mv = (vw - vs)*1000
let t_wake_us = max((tws - ts37)*1e6, 0)
echo "vwake = $&vwake"
echo "vsleep = $&vsleep"
echo "hyst_mv = $&hyst_mv"
echo "iq_sleep_na = $&iq_sleep_na"
echo "iq_awake_na = $&iq_awake_na"
echo "wake_lo_mv = $&wake_lo_mv"
echo "t_wake_us = $&t_wake_us"
.endc
.end
