* gb_lvl bench: IN is a CK-like clock (0.3 of the period high) of swing {vdd} with 20 ns edges
* through 1 kOhm; VIN at {vdd}, VDDH at {vrail}. OUT loaded by gb_comp's CLK (about 30 fF) and a
* logic clock pin (5 fF). Prints delay_ns (worst of rise and fall, 50 % to 50 %) and iq_na (rail
* current at rest, worst of IN held low and IN held high, from the transient).
Vrail vddh 0 {vrail}
Vvin vin 0 {vdd}
Vck ckr 0 pwl(0 0 2u 0 2.02u {vdd} 2.62u {vdd} 2.64u 0 4u 0 4.02u {vdd} 4.62u {vdd} 4.64u 0 6u 0 6.02u {vdd} 6.62u {vdd} 6.64u 0 16u 0 16.02u {vdd} 26u {vdd})
Rck ckr in 1k
XDUT vin vddh in out 0 gb_lvl
Cl out 0 35f
Vpvd pvd 0 {vdd}
Vpvr pvr 0 {vrail}
.control
set num_threads=1
tran 2n 26u
let vdm = v(pvd)[0]*0.5
let vrm = v(pvr)[0]*0.5
meas tran a1 when v(in)=vdm rise=3
meas tran b1 when v(out)=vrm rise=3
meas tran a2 when v(in)=vdm fall=3
meas tran b2 when v(out)=vrm fall=3
meas tran ilo avg i(Vrail) from=12u to=15.9u
meas tran ihi avg i(Vrail) from=22u to=25.9u
let dr = (b1-a1)*1e9
let df = (b2-a2)*1e9
let d = dr
if df > dr
  let d = df
end
let iq = -ilo*1e9
if -ihi*1e9 > iq
  let iq = -ihi*1e9
end
echo "delay_ns = $&d"
echo "rise_ns = $&dr"
echo "fall_ns = $&df"
echo "iq_na = $&iq"
.endc
.end
