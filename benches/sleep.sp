* sleep: the whole gemboost asleep, input current at {vdd} (0.20 V at fast_hot for R5), no load
* Fed from a stiff {vdd} through 1 kOhm (a photodiode model would hide the current). VOUT starts
* discharged and carries the 100 pF load only. The input current is the average over the last
* 100 us of a 300 us transient, after the input has settled (not an operating point).
.include ../cells/gb_pump.spice
.include ../cells/gb_top.spice

Vsup  sup 0 PWL(0 0 10u {vdd})
Rsup  sup pin 1k
Vpin  pin vin 0
XTOP  vin vout vref 0 gb_top
Vrefs vrs 0 0.6
Rref  vrs vref 10k
Cload vout 0 100p

.save v(vin) v(vout) i(vpin) v(xtop.wake) v(xtop.p1) v(xtop.ck)
.control
set num_threads=1
tran 50n 300u
meas tran iin avg i(vpin) from=200u to=300u
meas tran vwk max v(xtop.wake) from=200u to=300u
let iin_na = iin * 1e9
echo "iin_na = $&iin_na"
echo "wake_max_v = $&vwk"
.endc
.end
