* gb_lvl bench: CK at gb_osc's swing (1.5 VIN, its lowest v2) and edge (2 ns) into the rail
.param vck={1.5*vdd}
Vck ckg 0 pulse(0 {vck} 1u 2n 2n 0.998u 2u)
Rck ckg ck 1k
Vvin vin 0 {vdd}
Vrail vddh 0 {vrail}
XDUT vin vddh ck ckr 0 gb_lvl

* load: gb_comp's and gb_logic's clock pins, one small rail gate each, and wire
XL1p l1 ckr vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.98 ps=1.98
XL1n l1 ckr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.98 ps=1.98
XL2p l2 ckr vddh vddh sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.98 ps=1.98
XL2n l2 ckr 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.98 ps=1.98
Cw ckr 0 3f
Vpvr pvr 0 {vrail}
Vpvc pvc 0 {vck}

.control
set num_threads=1
tran 0.1n 10u 0 0.5n

* measure the fourth period; delay from the start of CK's edge (10 % or 90 % of its swing)
let vr = v(pvr)[0]
let vrm = vr*0.5
let vr1 = vr*0.1
let vr9 = vr*0.9
let vc1 = v(pvc)[0]*0.1
let vc9 = v(pvc)[0]*0.9
meas tran c1 when v(ck)=vc1 rise=4
meas tran c2 when v(ck)=vc1 rise=5
meas tran f1 when v(ck)=vc9 fall=4
meas tran o1 when v(ckr)=vrm rise=1 from=c1
meas tran o2 when v(ckr)=vrm fall=1 from=f1
meas tran er trig v(ckr) val=vr1 rise=1 from=c1 targ v(ckr) val=vr9 rise=1 from=c1
meas tran ef trig v(ckr) val=vr9 fall=1 from=f1 targ v(ckr) val=vr1 fall=1 from=f1
meas tran irail avg i(Vrail) from=c1 to=c2
meas tran ilo avg i(Vrail) from=9.5u to=9.9u
let dr = (o1-c1)*1e9
let df = (o2-f1)*1e9
let d = dr
if df > dr
  let d = df
end
let e = er*1e9
if ef > er
  let e = ef*1e9
end
let q = -irail*(c2-c1)*1e15
let iq = -ilo*1e9
echo "delay_ns = $&d"
echo "edge_ns = $&e"
echo "qrail_fc = $&q"
echo "iq_na = $&iq"
.endc
.end
