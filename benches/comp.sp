* gb_comp decision time at 1 mV, energy per decision, kickback and idle current
* The threshold at mid code is found first (one strobe a run); then the input is set 1 mV above
* and 1 mV below it, and the second strobe of a two-period run is measured.

* rail for the comparator alone, another for the bench's drivers and loads
VDDC vddc 0 {vrail}
VDD vdd 0 {vrail}

* INN: VREF through 10 kOhm
VREF vref 0 0.6
RREF vref INN 10k

* INP: TAP's source impedance and 3 pF; Vkick measures the charge into the pin
VTAP vtap 0 0.6
RTAP vtap tap 2.2meg
XCTAP tap 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=50
Vkick tap INP 0

* CLK: a kit inverter from 5 ns edges, period 2 us, strobes from 0.3 us
VCKI cki 0 PULSE({vrail} 0 0.3u 5n 5n 0.995u 2u)
XCK cki 0 0 vdd vdd CLK sky130_fd_sc_hd__inv_1

* RSTN released at 0.1 us and pulsed low before the second strobe; a CAL pulse after it, so the
* comparator is in regulation after a calibration from the second strobe on; TRIM = 10000
VRSI rsi 0 PWL(0 {vrail} 0.1u {vrail} 0.105u 0 1.8u 0 1.805u {vrail} 1.9u {vrail} 1.905u 0)
XRS rsi 0 0 vdd vdd RSTN sky130_fd_sc_hd__inv_1
VLO lo 0 0
VHI hi 0 {vrail}
VCALI cali 0 PWL(0 {vrail} 1.95u {vrail} 1.955u 0 2.1u 0 2.105u {vrail})
XCAL cali 0 0 vdd vdd CAL sky130_fd_sc_hd__inv_1
XT4 lo 0 0 vdd vdd TRIM4 sky130_fd_sc_hd__inv_1
XT3 hi 0 0 vdd vdd TRIM3 sky130_fd_sc_hd__inv_1
XT2 hi 0 0 vdd vdd TRIM2 sky130_fd_sc_hd__inv_1
XT1 hi 0 0 vdd vdd TRIM1 sky130_fd_sc_hd__inv_1
XT0 hi 0 0 vdd vdd TRIM0 sky130_fd_sc_hd__inv_1

* comparator and the logic's flop inputs as its load
XDUT INP INN CAL CLK RSTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN vddc 0 gb_comp
XLP OUTP 0 0 vdd vdd LP sky130_fd_sc_hd__inv_1
XLN OUTN 0 0 vdd vdd LN sky130_fd_sc_hd__inv_1

.save v(outp) v(outn) v(clk) v(xdut.q) i(vddc) i(vkick)

.control
set num_threads=1
let vr = @vdd[dc]
set vrs = "$&vr"

* find the threshold at mid code by bisection, one strobe a run
set lov = "-20e-3"
set hiv = "20e-3"
let n = 0
while n < 12
  let mid = ($lov + $hiv) / 2
  let vt = 0.6 + mid
  alter vtap dc = $&vt
  tran 20n 1.2u
  let dec = v(outp)[length(time)-1] gt ($vrs / 2)
  if dec > 0
    set hiv = "$&mid"
  else
    set lov = "$&mid"
  end
  setplot const
  destroy all
  let n = n + 1
end
let thr = ($lov + $hiv) / 2
let thrmv = thr * 1e3
echo "thr_mv = $&thrmv"
set thrv = "$&thr"

* decide 1 mV below and above it; measure the second strobe: Q falling below, and OUTP rising
* above (RSTN clears the output latch before that strobe), so the slower side counts. Energy and
* idle current are taken over the fourth period, once the unselected groups are off.
let vt = 0.6 + $thrv - 1e-3
alter vtap dc = $&vt
tran 20n 8.3u
meas tran tclk when v(clk)=$vrs/2 rise=2
meas tran tlow when v(xdut.q)=$vrs/2 fall=1 from=2.3u
meas tran qdd integ i(vddc) from=6.3u to=8.3u
meas tran idle avg i(vddc) from=7.8u to=8.25u
let staticna = -idle * 1e9
set staticv = "$&staticna"
let tdown = tlow - tclk
let efj = -qdd * $vrs * 1e15
set tdownv = "$&tdown"
set efjv = "$&efj"
setplot const
destroy all
let vt = 0.6 + $thrv + 1e-3
alter vtap dc = $&vt
tran 20n 4.2u
meas tran tclk2 when v(clk)=$vrs/2 rise=2
meas tran thigh when v(outp)=$vrs/2 rise=1 from=2.3u
meas tran qk1 integ i(vkick) from=2.3u to=2.6u
meas tran qk2 integ i(vkick) from=2.3u to=3.3u
let tup = thigh - tclk2
let tdec = tup
if $tdownv > tup
  let tdec = $tdownv
end
let tdecns = tdec * 1e9
let efj = $efjv
let kick = abs(qk1)
if abs(qk2) > kick
  let kick = abs(qk2)
end
let kickfc = kick * 1e15
echo "t_decide_ns = $&tdecns"
echo "energy_fj = $&efj"
let staticna = $staticv
echo "kick_fc = $&kickfc"
echo "static_na = $&staticna"
.endc
.end
