* divider: gb_div DC error at TAP, VOUT = {vrail} through a real source, TAP loaded by gb_comp
*
* tap_err_mv = TAP - 2/3 VOUT in mV, signed, taken from a transient 20 us after start (the
* operating point sets the diodes' DC state; the MIM units are then open).
* idiv_na = the divider's current from VOUT, averaged over the last 5 us of the transient.
* Load on TAP: gb_comp's INP is not drawn yet. First-cut estimate of its input: one
* nfet_01v8_lvt gate of 4 um x 0.5 um (the StrongARM input device, about 20 fF) behind the CAL
* mux's junction and wiring (5 fF). With the divider's own 2 pF to VOUT and 1 pF through C2 and
* C3, TAP sees about 3 pF in all.
Vsrc vsrc 0 {vrail}
Rsrc vsrc vout 1k
XDUT vout tap 0 gb_div
* gb_comp input estimate (gate at TAP; drain, source and body at VSS)
XMIN 0 tap 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
* wire load estimate: CAL mux junction and wiring
CMUX tap 0 5f
.control
set num_threads=1
save v(vout) v(tap) i(vsrc)
tran 10n 20u
meas tran vt find v(tap) at=20u
meas tran vo find v(vout) at=20u
let tap_err_mv = (vt - 2/3*vo)*1000
meas tran isrc avg i(vsrc) from=15u to=20u
let idiv_na = -isrc*1e9
echo "tap_err_mv = $&tap_err_mv"
echo "idiv_na = $&idiv_na"
.endc
.end
