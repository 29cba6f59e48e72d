* gb_top: the gemboost macro (hand-written SPICE; an xschem sheet of it comes with the drawn blocks).
* Ports: VIN (photodiode input, 0.38-0.50 V), VOUT (the 0.90 V rail), VREF (0.60 V pin), VSS.
* Included by the benches (it is a level above the leaf cells, so it is not listed as a cell);
* needs gb_pump.spice and the leaf cells.
.subckt gb_top VIN VOUT VREF VSS
* input domain: wake-up, power-on/overvoltage, clock generation and the pump
XWAKE VIN WAKE VSS gb_wake
XPOR  VIN VOUT WAKE RAILOK OVP RSTV VSS gb_por
XOSC  VIN WAKE SKIP RAILOK OVP P1 P2 CK VSS gb_osc
XPUMP VIN VOUT P1 P2 VSS gb_pump
* input reservoir: a phase edge takes about 4 pC within 100 ns, which the photodiode's 1 kOhm
* alone turns into a 40-50 mV dip
XCin  VIN VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=32 mf=32
* crossing into the rail domain: clock up-shift and fail-safe reset
XLVL  VIN VOUT CK CKR VSS gb_lvl
XRST  VIN VOUT RSTV RSTN VSS gb_rstup
* rail domain: divider, comparator with trim and calibration mux, logic
XDIV  VOUT TAP VSS gb_div
XCOMP TAP VREF CAL CKR RSTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP CMPN VOUT VSS gb_comp
XLOG  CKR RSTN CMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL SKIP VOUT VSS gb_logic
* wire load estimate: a few fF on each net between blocks (short local routes, about 20-50 um of
* metal 1-2 at 0.1 fF/um); the phase nets P1, P2 run across the whole pump (about 400 um)
Cw_wake   WAKE   VSS 5f
Cw_railok RAILOK VSS 5f
Cw_ovp    OVP    VSS 5f
Cw_rstv   RSTV   VSS 3f
Cw_skip   SKIP   VSS 5f
Cw_ck     CK     VSS 3f
Cw_ckr    CKR    VSS 5f
Cw_rstn   RSTN   VSS 5f
Cw_tap    TAP    VSS 3f
Cw_cmp    CMP    VSS 3f
Cw_cal    CAL    VSS 3f
Cw_t4     TRIM4  VSS 3f
Cw_t3     TRIM3  VSS 3f
Cw_t2     TRIM2  VSS 3f
Cw_t1     TRIM1  VSS 3f
Cw_t0     TRIM0  VSS 3f
Cw_p1     P1     VSS 40f
Cw_p2     P2     VSS 40f
.ends gb_top
