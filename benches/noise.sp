* gb_comp input-referred noise: an ESTIMATE from .noise (ngspice has no periodic noise analysis)
*
* What it models: gb_comp's input pair and its integrating nodes X, Y in the evaluation phase,
* biased at the operating point they pass through while they integrate: CLK high (the tail switch
* on), the tail's lvt bias device on VREF, both gates at the 0.60 V common mode, X and Y at 0.65 V
* (half-way down from the rail to where the latch NMOS turn on). The devices are gb_comp's
* (XM1, XM2 nfet_01v8_lvt 2/1; XMT nfet_01v8 0.42/0.15; XMB nfet_01v8_lvt 0.42/2): keep them
* equal to cells/gb_comp.spice. The latch, off while the pair integrates, is left out.
* X and Y carry their integrating capacitance (an estimate of gb_comp's: pair drain, latch NMOS
* source, precharge PMOS drain and wire, 4 fF each) and are held at their bias by inductors, which
* set the DC point and add no noise (a bench-side stand-in for the precharged, floating nodes).
* The pair's noise current integrates on those capacitors for t_int = C * dV / I, the time X takes
* to fall the 0.45 V that brings the latch in; a boxcar integration of t_int has a noise bandwidth
* of 1 / (2 t_int). The figure is the input-referred noise integrated from 10 kHz (slower drifts
* are tracked by the calibration and the regulation loop) to that bandwidth. It does not include
* the sampling of the gates (kT/C on about 110 fF a side, 0.27 mV rms differential), printed apart
* as vn_ktc_uv, nor the latch's own noise.
.option sparse

Vdd vdd 0 {vrail}
Vref vref 0 0.6
* input: the positive gate at the common mode plus the small signal
Vinp gp 0 dc 0.6 ac 1
Vinn gn vref 0
* pair, tail switch (CLK high) and the tail's replica bias on VREF
XM1 xd gp s 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XM2 yd gn s 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMT s vdd f 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=2 ps=2
XMB f vref 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=2 ps=2
* ammeters for the drain currents
Vix x xd 0
Viy y yd 0
* integrating capacitance estimate of X and Y
CX x 0 4f
CY y 0 4f
* bias of X and Y at 0.65 V through 1 MH: a short at DC, open (and noiseless) at the
* frequencies that count, so X and Y integrate the pair's current as they do in the decision
Vbias vb 0 0.65
LBX vb x 1meg
LBY vb y 1meg

.control
set num_threads=1
op
let id = (i(vix) + i(viy)) / 2
let vxop = v(x)
* integration time and noise bandwidth
let cint = 4e-15
let tint = cint * 0.45 / id
let fbw = 1 / (2 * tint)
let idna = id * 1e9
let tintns = tint * 1e9
let fbwmhz = fbw * 1e-6
echo "pair current a side, nA: $&idna; X, Y at $&vxop V"
echo "t_int_ns = $&tintns"
echo "bw_mhz = $&fbwmhz"
noise v(x,y) vinp dec 20 10k $&fbw
let vn = inoise_total * 1e6
echo "vn_uv = $&vn"
* kT/C of the two sampled gates at 27 C (the row is at the typical corner)
let ktc = sqrt(2 * 1.380649e-23 * 300.15 / 110e-15) * 1e6
echo "vn_ktc_uv = $&ktc"
.endc
.end
