* gb_rstup bench: VDDH at {vrail}; VIN ramped 0 -> {vdd} -> 0 through a 1 kOhm source, RSTV = VIN
* through 1 kOhm (worst case: the reset source dies with the input). RSTN loaded by the logic's
* reset pins and the comparator's RSTN (about 20 fF). Prints t_fall_us (RSTV below vdd/2 falling
* to RSTN below VDDH/2; 100 if RSTN never rose above VDDH/2 or is still high at the end),
* rstn_high_ok (RSTN reached 90 % of VDDH while RSTV was high) and the released and
* reset rail currents.
Vrail vddh 0 {vrail}
Vsrc vsrc 0 pwl(0 0 20u {vdd} 60u {vdd} 65u 0 100u 0)
Rsrc vsrc vin 1k
Cin vin 0 1p
Rrst vin rstv 1k
XDUT vin vddh rstv rstn 0 gb_rstup
Cl rstn 0 20f
Vpvd pvd 0 {vdd}
Vpvr pvr 0 {vrail}
.control
set num_threads=1
tran 10n 100u
let vd = v(pvd)[0]
let vr = v(pvr)[0]
let vrh = vr*0.9
let vrm = vr*0.5
let vdm = vd*0.5
meas tran vrel max v(rstn) from=20u to=60u
meas tran tvf when v(rstv)=vdm fall=1
meas tran vend find v(rstn) at=99u
meas tran irel avg i(Vrail) from=45u to=58u
meas tran ires avg i(Vrail) from=90u to=99u
* released: RSTN reached 90 % of the rail while RSTV was high
if vrel > vrh
  let ok = 1
else
  let ok = 0
end
* RSTN never released, or still high at the end of the run: no fall, printed as 100 us (the run's length)
if vend < vrm and vrel > vrm
  meas tran tf when v(rstn)=vrm fall=1 from=40u
  let tfall = (tf - tvf)*1e6
else
  let tfall = 100
end
let ireln = -irel*1e9
let iresn = -ires*1e9
echo "t_fall_us = $&tfall"
echo "rstn_high_ok = $&ok"
echo "irel_na = $&ireln"
echo "ires_na = $&iresn"
.endc
.end
