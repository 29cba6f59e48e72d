* por: gb_por thresholds on a VOUT ramp, VIN = {vdd}, WAKE high
*
* VOUT from a source through 1 kOhm: 0.50 V for 1 ms, up to {vrail} at 5 ms, held to 7 ms (the
* quiescent current is taken there), up to 1.15 V at 10 ms, held to 11 ms, then down to 0.50 V
* at 21 ms (65 mV/ms at most; the dividers' capacitors track it, their diodes hold the DC). Then
* up to 0.95 V at 23 ms (above every rise threshold), held to 24 ms, and a droop of 1.5 mV/us
* down to 0.55 V (DR-15).
* VIN = {vdd} and WAKE = {vdd} from stiff sources.
* Figures (VOUT where the output crosses VIN/2):
*  railok_rise_v, railok_fall_v   RAILOK rising on the way up, falling on the way down
*  railok_hyst_mv                 their difference
*  ovp_rise_v, ovp_fall_v         OVP rising on the way up, falling on the way down
*  rstv_rise_v                    RSTV (= WAKE AND RAILOK) rising on the way up
*  railok_droop_v                 VOUT where RAILOK falls in the 1.5 mV/us droop
*  railok_fall_delay_us           from VOUT passing railok_fall_v in the droop to RAILOK falling
*  iq_na                          current from VIN, WAKE and VOUT together, averaged over the
*                                 last 1 ms of the {vrail} hold
* Loads: RAILOK, OVP (gb_osc) and RSTV (gb_rstup) are not drawn yet: 10 fF each.
Vin vin 0 {vdd}
Vwk wake 0 {vdd}
Vo vos 0 PWL(0 0.5 1m 0.5 5m {vrail} 7m {vrail} 10m 1.15 11m 1.15 21m 0.5 23m 0.95 24m 0.95
+ {24e-3+0.4/1.5e3} 0.55 24.4m 0.55)
Ro vos vout 1k
XP vin vout wake railok ovp rstv 0 gb_por
* next stages' inputs, equal capacitances
Cl1 railok 0 10f
Cl2 ovp 0 10f
Cl3 rstv 0 10f
.control
set num_threads=1
save v(vout) v(vin) v(railok) v(ovp) v(rstv) i(vin) i(vo) i(vwk)
tran 2u 24.4m 0 2u
let half = v(vin)/2
meas tran rr find v(vout) when v(railok)=half rise=1
meas tran rf find v(vout) when v(railok)=half fall=1 td=11m
meas tran rd find v(vout) when v(railok)=half fall=1 td=24m
meas tran tdr when v(railok)=half fall=1 td=24m
meas tran tcr when v(vout)=rf fall=1 td=24m
meas tran orv find v(vout) when v(ovp)=half rise=1
meas tran ofv find v(vout) when v(ovp)=half fall=1 td=11m
meas tran sr find v(vout) when v(rstv)=half rise=1
meas tran ii avg i(vin) from=6m to=7m
meas tran io avg i(vo) from=6m to=7m
meas tran iw avg i(vwk) from=6m to=7m
let iq_na = -(ii + io + iw)*1e9
let railok_rise_v = rr
echo "railok_rise_v = $&railok_rise_v"
let railok_fall_v = rf
echo "railok_fall_v = $&railok_fall_v"
let railok_hyst_mv = (rr - rf)*1000
echo "railok_hyst_mv = $&railok_hyst_mv"
let ovp_rise_v = orv
echo "ovp_rise_v = $&ovp_rise_v"
let ovp_fall_v = ofv
echo "ovp_fall_v = $&ovp_fall_v"
let rstv_rise_v = sr
echo "rstv_rise_v = $&rstv_rise_v"
let railok_droop_v = rd
echo "railok_droop_v = $&railok_droop_v"
* printed as a magnitude: a fall before VOUT reaches railok_fall_v counts as its distance in time
let railok_fall_delay_us = abs(tdr - tcr)*1e6
echo "railok_fall_delay_us = $&railok_fall_delay_us"
echo "iq_na = $&iq_na"
.endc
.end
