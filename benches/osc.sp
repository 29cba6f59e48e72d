* gb_osc bench: start from zero, frequency, phase edges and currents
* The phases drive the pump's phase loads as MIM capacitors, four cap_mim_m3_1 of 2 pF each a
* phase; CK drives gb_lvl and its two rail gates. Run 1 free-runs the pump (RAILOK low), run 2
* holds it with SKIP and RAILOK high (awake current with no pump cycle), run 3 repeats run 1 with a
* 1 us maximum time step. An edge of P1 is a rise through 90 % or a fall through 10 % of VIN.
Vsup vs 0 {vdd}
Rsup vs vin 100
Ven enr 0 pwl(0 0 1u 0 1.02u {vdd})
Ren enr en 1k
Vsk skr 0 0
Rsk skr skip 1k
Vrok rokr 0 0
Rrok rokr rok 1k
Vovp ovpr 0 0
Rovp ovpr ovp 1k
XDUT vin en skip rok ovp p1 p2 ck 0 gb_osc
XL10 p1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL11 p1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL12 p1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL13 p1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL20 p2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL21 p2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL22 p2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL23 p2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* CK into gb_lvl and the rail gates behind it, plus wire
Vrail vddh 0 {vrail}
XLVL vin vddh ck ckr 0 gb_lvl
XG1p g1 ckr vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.98 ps=1.98
XG1n g1 ckr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.98 ps=1.98
XG2p g2 ckr vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.98 ps=1.98
XG2n g2 ckr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.98 ps=1.98
Cck ck 0 3f
Vpvd pvd 0 {vdd}
Vpvr pvr 0 {vrail}

.save v(ck) v(p1) v(p2) i(Vsup) v(pvd) v(pvr)
.control
set num_threads=1
let tstop = 250e-6

* run 1: pump free-running
echo "run 1: free-running pump, 10 ns steps"
tran 5n 250u 0 10n
let vd = v(pvd)[0]
let vh = vd*0.9
let vl = vd*0.1
meas tran ckhi max v(ck) from=200u to=250u
let vm = ckhi*0.5
meas tran r1 when v(p1)=vh rise=1
meas tran f1 when v(p1)=vl fall=1
meas tran fa when v(p1)=vl fall=1 from=r1
meas tran ra when v(p1)=vh rise=1 from=fa
meas tran rb when v(p1)=vh rise=1 from=f1
meas tran fb when v(p1)=vl fall=1 from=rb
if r1 < f1
  let ts = (ra-1e-6)*1e6
else
  let ts = (fb-1e-6)*1e6
end
meas tran c1 when v(ck)=vm rise=1 from=200u
meas tran c2 when v(ck)=vm rise=6 from=200u
let per = (c2-c1)/5
let fk = 1/per/1000
meas tran iin avg i(Vsup) from=c1 to=c2
let ia = -iin*1e9
meas tran e1 when v(p1)=vh fall=1 from=c1
meas tran e2 when v(p1)=vl fall=1 from=c1
meas tran e3 when v(p1)=vl rise=1 from=c1
meas tran e4 when v(p1)=vh rise=1 from=c1
meas tran e5 when v(p2)=vl rise=1 from=c1
meas tran e6 when v(p2)=vh rise=1 from=c1
meas tran e7 when v(p2)=vh fall=1 from=c1
meas tran e8 when v(p2)=vl fall=1 from=c1
let ed = e2-e1
if e4-e3 > ed
  let ed = e4-e3
end
if e6-e5 > ed
  let ed = e6-e5
end
if e8-e7 > ed
  let ed = e8-e7
end
let ep = ed/per*100

* shortest CK pulse, high or low, over the first 16 periods after the first CK edge
meas tran k0 when v(ck)=vm rise=1
let pmin = per
let k = 1
while k <= 16
  let kn = k + 1
  meas tran ra0 when v(ck)=vm rise=$&k
  meas tran fa0 when v(ck)=vm fall=1 from=ra0
  meas tran rb0 when v(ck)=vm rise=$&kn
  if fa0 - ra0 < pmin
    let pmin = fa0 - ra0
  end
  if rb0 - fa0 < pmin
    let pmin = rb0 - fa0
  end
  let k = k + 1
end
let pm = pmin/per
set out_ts = $&ts
set out_fk = $&fk
set out_ep = $&ep
set out_ia = $&ia
set out_pm = $&pm

* run 2: pump held by SKIP with RAILOK high
echo "run 2: pump held, awake current"
alter Vsk dc = v(pvr)[0]
alter Vrok dc = v(pvd)[0]
tran 5n 250u 0 10n
meas tran iaw avg i(Vsup) from=150u to=250u
let iw = -iaw*1e9
set out_iw = $&iw

* run 3: run 1 with a 1 us maximum step
echo "run 3: free-running pump, 1 us steps"
alter Vsk dc = 0
alter Vrok dc = 0
tran 5n 250u 0 1u
let vd = v(pvd)[0]
let vh = vd*0.9
let vl = vd*0.1
meas tran s1 when v(p1)=vh rise=1
meas tran s2 when v(p1)=vl fall=1
meas tran sa when v(p1)=vl fall=1 from=s1
meas tran sb when v(p1)=vh rise=1 from=sa
meas tran sc when v(p1)=vh rise=1 from=s2
meas tran sd when v(p1)=vl fall=1 from=sc
if s1 < s2
  let ts1 = (sb-1e-6)*1e6
else
  let ts1 = (sd-1e-6)*1e6
end
let dts = abs(ts1-$out_ts)/$out_ts*100

echo "t_start_us = $out_ts"
echo "f_khz = $out_fk"
echo "edge_pct = $out_ep"
echo "iin_na = $out_ia"
echo "ck_min_pulse = $out_pm"
echo "iawake_na = $out_iw"
echo "t_start_1us_us = $&ts1"
echo "t_start_step_pct = $&dts"
.endc
.end
