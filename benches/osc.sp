* gb_osc bench: bias and v2 start from zero; EN stepped 0 -> VIN through 1 kOhm with a 20 ns edge
* at 1 us; VIN from a stiff {vdd} through 100 Ohm; P1 and P2 each loaded by the pump's phase load,
* four cap_mim_m3_1 of 31.6 um x 31.6 um (about 2 pF each, 8 pF per phase); SKIP held at 0 through
* 1 kOhm, RAILOK and OVP at 0 (the pump then runs every period); CK loaded by 20 fF (gb_lvl input).
* Prints t_start_us (EN to the third full-swing P1 edge, an edge being a rise through 90 % or a
* fall through 10 % of VIN after an edge of the other kind),
* f_khz (CK), edge_pct (worst 10-90 % phase edge over T), iin_na (input current while running).
Vsup vs 0 {vdd}
Rsup vs vin 100
Ven enr 0 pwl(0 0 1u 0 1.02u {vdd})
Ren enr en 1k
Rsk 0 skip 1k
Vrok rok 0 0
Vovp ovp 0 0
XDUT vin en skip rok ovp p1 p2 ck 0 gb_osc
XL10 p1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL11 p1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL12 p1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL13 p1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL20 p2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL21 p2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL22 p2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL23 p2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Cck ck 0 20f
Vpvd pvd 0 {vdd}
.control
set num_threads=1
tran 5n 200u 0 10n
let vd = v(pvd)[0]
let vh = vd*0.9
let vl = vd*0.1
let vm = vd*0.5
meas tran r1 when v(p1)=vh rise=1
meas tran f1 when v(p1)=vl fall=1
meas tran fa when v(p1)=vl fall=1 from=r1
meas tran ra when v(p1)=vh rise=1 from=fa
meas tran rb when v(p1)=vh rise=1 from=f1
meas tran fb when v(p1)=vl fall=1 from=rb
meas tran c1 when v(ck)=vm rise=1 from=150u
meas tran c2 when v(ck)=vm rise=5 from=150u
meas tran iin avg i(Vsup) from=c1 to=c2
meas tran e1 when v(p1)=vh fall=1 from=c1
meas tran e2 when v(p1)=vl fall=1 from=c1
meas tran e3 when v(p1)=vl rise=1 from=c1
meas tran e4 when v(p1)=vh rise=1 from=c1
meas tran e5 when v(p2)=vl rise=1 from=c1
meas tran e6 when v(p2)=vh rise=1 from=c1
meas tran e7 when v(p2)=vh fall=1 from=c1
meas tran e8 when v(p2)=vl fall=1 from=c1
let per = (c2-c1)/4
let fk = 1/per/1000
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
let ia = -iin*1e9
if r1 < f1
  let ts = (ra-1e-6)*1e6
else
  let ts = (fb-1e-6)*1e6
end
echo "t_start_us = $&ts"

echo "f_khz = $&fk"
echo "edge_pct = $&ep"
echo "iin_na = $&ia"
.endc
.end
