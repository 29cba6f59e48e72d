* divider_step: gb_div tracking of a VOUT step and ramp (DR-1)
*
* Two equal dividers, each from its own operating point at VOUT = {vrail}, each behind 1 kOhm:
*  step: VOUT rises 16 mV in 20 ns at 5 us (one pump cycle landing);
*  ramp: VOUT rises at 24 mV/us for 1 us from 5 us, then holds.
* settle_err_mv = the worst |TAP - 2/3 VOUT| of the two, referred to VOUT (x 1.5), from T/10
*   after the start of the step or ramp to one period T after it; T is the corner's clock
*   (3.3 us at slow_cold, 2 us typical, 0.667 us fast_hot, picked from {vrail}).
* settle_dyn_mv = the same with each divider's own error just before the start taken off
*   (the part that the step or ramp adds to the DC error).
* TAP is loaded as in the divider bench: gb_comp's input estimated as one nfet_01v8_lvt gate of
* 4 um x 0.5 um and 5 fF of mux junction and wiring (gb_comp is not drawn yet).
.param tclk = {vrail < 0.87 ? 3.3u : (vrail < 0.92 ? 2u : 0.667u)}
Vpar_t pt 0 {tclk}

Vs1 vs1 0 PWL(0 {vrail} 5u {vrail} 5.02u {vrail+0.016})
Rs1 vs1 vo1 1k
XD1 vo1 tap1 0 gb_div
XMI1 0 tap1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
* wire load estimate: CAL mux junction and wiring
CMX1 tap1 0 5f

Vs2 vs2 0 PWL(0 {vrail} 5u {vrail} 6u {vrail+0.024})
Rs2 vs2 vo2 1k
XD2 vo2 tap2 0 gb_div
XMI2 0 tap2 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16
* wire load estimate: CAL mux junction and wiring
CMX2 tap2 0 5f

.control
set num_threads=1
save v(pt) v(vo1) v(tap1) v(vo2) v(tap2)
tran 2n 9u
let tc = v(pt)[0]
let e1 = 1.5*(v(tap1) - 2/3*v(vo1))
let e2 = 1.5*(v(tap2) - 2/3*v(vo2))
let ta = 5u + tc/10
let tb = 5u + tc
meas tran e1pre find e1 at=4.99u
meas tran e2pre find e2 at=4.99u
meas tran e1max max e1 from=$&ta to=$&tb
meas tran e1min min e1 from=$&ta to=$&tb
meas tran e2max max e2 from=$&ta to=$&tb
meas tran e2min min e2 from=$&ta to=$&tb
let w = abs(e1max)
if abs(e1min) > w
  let w = abs(e1min)
end
if abs(e2max) > w
  let w = abs(e2max)
end
if abs(e2min) > w
  let w = abs(e2min)
end
let settle_err_mv = w*1000
let d = abs(e1max - e1pre)
if abs(e1min - e1pre) > d
  let d = abs(e1min - e1pre)
end
if abs(e2max - e2pre) > d
  let d = abs(e2max - e2pre)
end
if abs(e2min - e2pre) > d
  let d = abs(e2min - e2pre)
end
let settle_dyn_mv = d*1000
echo "settle_err_mv = $&settle_err_mv"
echo "settle_dyn_mv = $&settle_dyn_mv"
.endc
.end
