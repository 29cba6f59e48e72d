* por_start: gb_por from an empty rail, VIN = {vdd}, WAKE high
*
* VOUT from a source through 1 kOhm: 0 V for 0.5 ms, then up to 1.15 V at 65 mV/ms (the slope of the
* por bench). VIN and WAKE stand at {vdd} from stiff sources throughout, as after wake-up with the
* rail still empty.
* Figures (outputs as a share of VIN; the rise thresholds where the output crosses VIN/2):
*  ovp_low_pct      highest OVP from VOUT = 0 up to 20 mV under OVP's rise
*  railok_low_pct   highest RAILOK from VOUT = 0 up to 20 mV under RAILOK's rise
*  rstv_low_pct     highest RSTV over the same span as RAILOK
*  ovp_rise_v, railok_rise_v  the rises seen from the empty rail
Vin vin 0 {vdd}
Vwk wake 0 {vdd}
Vo vos 0 PWL(0 0 0.5m 0 18.2m 1.15)
Ro vos vout 1k
XP vin vout wake railok ovp rstv 0 gb_por
* next stages' inputs
Cl1 railok 0 10f
Cl2 ovp 0 10f
Cl3 rstv 0 10f
.control
set num_threads=1
save v(vout) v(vin) v(railok) v(ovp) v(rstv)
tran 2u 18.2m 0 2u
let half = v(vin)/2
let ovpr = v(ovp)/v(vin)
let rokr = v(railok)/v(vin)
let rstr = v(rstv)/v(vin)

* rises on the way up
meas tran orv find v(vout) when v(ovp)=half rise=1
meas tran rrv find v(vout) when v(railok)=half rise=1

* highest output below each rise, 20 mV short of it
let olim = orv - 0.02
let rlim = rrv - 0.02
meas tran to when v(vout)=olim rise=1
meas tran tr when v(vout)=rlim rise=1
meas tran om max ovpr from=0 to=$&to
meas tran rm max rokr from=0 to=$&tr
meas tran sm max rstr from=0 to=$&tr

let ovp_low_pct = om*100
echo "ovp_low_pct = $&ovp_low_pct"
let railok_low_pct = rm*100
echo "railok_low_pct = $&railok_low_pct"
let rstv_low_pct = sm*100
echo "rstv_low_pct = $&rstv_low_pct"
let ovp_rise_v = orv
echo "ovp_rise_v = $&ovp_rise_v"
let railok_rise_v = rrv
echo "railok_rise_v = $&railok_rise_v"
.endc
.end
