* gb_comp input-referred noise, an estimate from .noise
* The pair, tail and mid-code half unit of cells/gb_comp.spice (keep the sizes equal) are biased
* where they sit while X and Y integrate; X and Y carry their capacitance and are held at 0.65 V
* by inductors, noiseless and open at the frequencies that count. A boxcar integration of t_int
* has a noise bandwidth of 1 / (2 t_int); noise is integrated from 10 kHz, as slower drift is
* calibrated out, up to that bandwidth. The latch's own noise is left out.
.option sparse

Vdd vdd 0 {vrail}
Vref vref 0 0.6

* input: the positive gate at the common mode plus the small signal
Vinp gp 0 dc 0.6 ac 1
Vinn gn vref 0

* pair, tail switch (CLK high) and tail on VREF
XM1 xd gp s 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM2 yd gn s 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMT s vdd f 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.84 ps=2.84
XMB f vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=2 ps=2

* mid-code half unit on Y through its cascode, four unit devices two over two; VB as the bias
* gives it at tt
Vvb vb 0 0.285
Vsel sel 0 0.6
XWH yd sel dh 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=2 ps=2
XUH1 dh vb hm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUH2 dh vb hm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUH3 hm vb 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUH4 hm vb 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ammeters
Vix x xd 0
Viy y yd 0

* integrating capacitance of X and Y (estimate)
CX x 0 8f
CY y 0 8f

* X and Y held at 0.65 V
Vbias vb65 0 0.65
LBX vb65 x 1meg
LBY vb65 y 1meg

.control
set num_threads=1
op
let id = (i(vix) + i(viy)) / 2
let idna = id * 1e9
let tint = 8e-15 * 0.45 / id
let fbw = 1 / (2 * tint)
let tintns = tint * 1e9
let fbwmhz = fbw * 1e-6
echo "pair current a side $&idna nA"
echo "t_int_ns = $&tintns"
echo "bw_mhz = $&fbwmhz"
noise v(x,y) vinp dec 20 10k $&fbw
let vn = inoise_total * 1e6
echo "vn_uv = $&vn"
.endc
.end
