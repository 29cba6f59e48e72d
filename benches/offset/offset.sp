* gb_comp offset bench: one mismatch sample, driven decision by decision by benches/offset.py
* (ngspice in pipe mode: the script alters the sources below and runs one short transient, one
* clock period, a decision, so the sample keeps its mismatch draw through the whole SAR and bisection).
.include @HEADER@
.include @NETLIST@
@KITCELLS@
* ---- the rail: the corner's vrail (gb_comp is a rail-domain block) ----------------------------
VDD vdd 0 {vrail}
* the rail as the script reads it back (v(pvr)), to judge the output levels
Vpar_vrail pvr 0 {vrail}

* ---- INN: VREF 0.600 V through 10 kOhm ----------------------------------------------------------
VREF vref 0 0.6
RREF vref INN 10k

* ---- INP: TAP and its source ------------------------------------------------------------------
* VTAP (0.60 V + the bisection's dv) through 2.2 MOhm stands in for gb_div's source impedance
* until gb_div is there (its diodes at about 10 nA: r = nVt/I = 3.4 MOhm each, the top one in
* parallel with the lower two); 3 pF of kit MIM (1500 um2) to ground is TAP's capacitance.
VTAP vtap 0 0.6
RTAP vtap INP 2.2meg
XCTAP INP 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=50

* ---- CLK: a kit inverter on the rail (as gb_lvl's output stage) driven by a PWL clock ------------
* one period of T = 2 us from the settled precharge state: CLK rises at 0.5 us, is high for
* T/4 = 0.5 us (Q2), 20 ns edges; the decision is read at 1.2 us, in the precharge that follows,
* from the output latch that holds it (the logic registers it on the falling edge at 1.0 us)
VCKI cki 0 PWL(0 {vrail} 0.49u {vrail} 0.51u 0 0.99u 0 1.01u {vrail})
XCK cki 0 0 vdd vdd CLK sky130_fd_sc_hd__inv_1
* ---- RSTN: low from the start, released at 0.1 us, from a kit inverter ----------------------------
VRSI rsi 0 PWL(0 {vrail} 0.1u {vrail} 0.12u 0)
XRS rsi 0 0 vdd vdd RSTN sky130_fd_sc_hd__inv_1
* ---- CAL and TRIM4..TRIM0 from kit inverters (the script sets each input to 0 or vrail) -------
VCALI cali 0 {vrail}
XCAL cali 0 0 vdd vdd CAL sky130_fd_sc_hd__inv_1
VT4I t4i 0 {vrail}
XT4 t4i 0 0 vdd vdd TRIM4 sky130_fd_sc_hd__inv_1
VT3I t3i 0 {vrail}
XT3 t3i 0 0 vdd vdd TRIM3 sky130_fd_sc_hd__inv_1
VT2I t2i 0 {vrail}
XT2 t2i 0 0 vdd vdd TRIM2 sky130_fd_sc_hd__inv_1
VT1I t1i 0 {vrail}
XT1 t1i 0 0 vdd vdd TRIM1 sky130_fd_sc_hd__inv_1
VT0I t0i 0 {vrail}
XT0 t0i 0 0 vdd vdd TRIM0 sky130_fd_sc_hd__inv_1

* ---- the comparator and its real load ----------------------------------------------------------
XDUT INP INN CAL CLK RSTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN vdd 0 gb_comp
* OUTP and OUTN each drive a kit inverter input, the size of the logic's sky130_fd_sc_hd__dfrtp_1 D
XLP OUTP 0 0 vdd vdd LP sky130_fd_sc_hd__inv_1
XLN OUTN 0 0 vdd vdd LN sky130_fd_sc_hd__inv_1
* gear integration and reltol 1e-4: the sampled gates float during the decision, and their charge
* must be kept to a few tens of microvolts at a 2 ns largest step (checked against 0.2 ns steps:
* thresholds within 0.05 mV; the defaults at 2 ns were off by up to 0.75 mV)
.option method=gear reltol=1e-4
.end
