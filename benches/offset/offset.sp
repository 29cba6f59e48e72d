* gb_comp offset bench: one mismatch sample, driven decision by decision by benches/offset.py
.include @HEADER@
.include @NETLIST@
@KITCELLS@

* rail
VDD vdd 0 {vrail}
* the rail as the script reads it back
Vpar_vrail pvr 0 {vrail}

* INN: VREF through 10 kOhm
VREF vref 0 0.6
RREF vref INN 10k

* INP: TAP's source impedance and 3 pF of kit MIM
VTAP vtap 0 0.6
RTAP vtap INP 2.2meg
XCTAP INP 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=50

* CLK: a kit inverter on the rail (gb_lvl's output stage) from 5 ns edges; the script sets the
* period: two strobes, the second one decides
VCKI cki 0 PWL(0 {vrail} 1u {vrail})
XCK cki 0 0 vdd vdd CLK sky130_fd_sc_hd__inv_1

* RSTN: low at the start, released at 0.1 us
VRSI rsi 0 PWL(0 {vrail} 0.1u {vrail} 0.105u 0)
XRS rsi 0 0 vdd vdd RSTN sky130_fd_sc_hd__inv_1

* CAL and TRIM4..TRIM0 from kit inverters; the script moves each from the last period's level
* to this one's just after the first strobe ends, as gb_logic does
VCALI cali 0 PWL(0 {vrail} 1u {vrail})
XCAL cali 0 0 vdd vdd CAL sky130_fd_sc_hd__inv_1
VT4I t4i 0 PWL(0 {vrail} 1u {vrail})
XT4 t4i 0 0 vdd vdd TRIM4 sky130_fd_sc_hd__inv_1
VT3I t3i 0 PWL(0 {vrail} 1u {vrail})
XT3 t3i 0 0 vdd vdd TRIM3 sky130_fd_sc_hd__inv_1
VT2I t2i 0 PWL(0 {vrail} 1u {vrail})
XT2 t2i 0 0 vdd vdd TRIM2 sky130_fd_sc_hd__inv_1
VT1I t1i 0 PWL(0 {vrail} 1u {vrail})
XT1 t1i 0 0 vdd vdd TRIM1 sky130_fd_sc_hd__inv_1
VT0I t0i 0 PWL(0 {vrail} 1u {vrail})
XT0 t0i 0 0 vdd vdd TRIM0 sky130_fd_sc_hd__inv_1

* comparator and its load: each output drives a kit inverter, about the logic's flop input
XDUT INP INN CAL CLK RSTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN vdd 0 gb_comp
XLP OUTP 0 0 vdd vdd LP sky130_fd_sc_hd__inv_1
XLN OUTN 0 0 vdd vdd LN sky130_fd_sc_hd__inv_1

.save v(outp) v(outn) v(pvr)
.end
