* seq: gb_osc, gb_lvl, gb_rstup and gb_logic on transistors from enable and reset release
* VIN from a stiff source; WAKE rises at 1 us and drives EN and RSTV, as gb_por does with RAILOK high
Vsup vs 0 {vdd}
Rsup vs vin 100
Vwk wk 0 pwl(0 0 1u 0 1.02u {vdd})
Ren wk en 1k
Rrv wk rstv 1k
Vrok rok 0 {vdd}
Rrok rok railok 1k
Rovp 0 ovp 1k
Vrail vddh 0 {vrail}

XOSC vin en skip railok ovp p1 p2 ck 0 gb_osc
XLVL vin vddh ck ckr 0 gb_lvl
XRST vin vddh rstv rstn 0 gb_rstup
XLOG ckr rstn cmp t4 t3 t2 t1 t0 cal skip vddh 0 gb_logic

* phase loads: the pump's four cap_mim_m3_1 of about 2 pF on each phase
XL10 p1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL11 p1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL12 p1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL13 p1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL20 p2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL21 p2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL22 p2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XL23 p2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* next stages: gb_comp's CLK, RSTN, CAL and trim gates; wire loads as in gb_top
Cckr ckr 0 10f
Crstn rstn 0 10f
Ccal cal 0 6f
Ct4 t4 0 6f
Ct3 t3 0 6f
Ct2 t2 0 6f
Ct1 t1 0 6f
Ct0 t0 0 6f
Cskip skip 0 5f
Ccmp cmp 0 5f

* CMP: a ripple counter of CKR's rising edges addresses a table, and the value appears 200 ns
* after the edge, as the comparator's decision would, at rail swing through 10 kOhm. CKR starts
* low, so entry k is the decision registered at the k-th falling edge: the synchroniser's two
* edges, RUN with a single high (no trip), two highs (first trip), the settle period, the SAR
* answers 1 0 1 1 0, the settle period, then pulse skipping. The run stops at the 22nd rising
* edge, once the 21st registering edge has settled.
Aadc [ckr] [ckd] adc_ckr
.model adc_ckr adc_bridge(in_low={0.3*vrail} in_high={0.7*vrail})
Aone one pullup
.model pullup d_pullup
Aq0 one ckd null null q0 q0n tff
Aq1 one q0n null null q1 q1n tff
Aq2 one q1n null null q2 q2n tff
Aq3 one q2n null null q3 q3n tff
Aq4 one q3n null null q4 q4n tff
.model tff d_tff(ic=0 clk_delay=1n rise_delay=1n fall_delay=1n)
Alut [q0 q1 q2 q3 q4] cmpd pattern
.model pattern d_lut(table_values="00001011010110101100100000000000" rise_delay=200n fall_delay=200n)
Adac [cmpd] [cmps] dac_cmp
.model dac_cmp dac_bridge(out_low=0 out_high={vrail} t_rise=5n t_fall=5n)
Rcmp cmps cmp 10k
Adone [q0 q1 q2 q3 q4] doned done_at
.model done_at d_lut(table_values="00000000000000000000001111111111")
Adoneb [doned] [done] dac_done
.model dac_done dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

* A step of 5-10 ns that meets one of gb_osc's slow ring edges can land a kit flop's master latch
* in its other state, with its clock, D and supplies steady. Keep the step at 3 ns; KLU for speed.
.option klu

* waveforms for benches/seqcheck.py (post), which compares them with the RTL
.control
set num_threads=1
save v(ckr) v(rstn) v(cmp) v(cal) v(skip) v(t4) v(t3) v(t2) v(t1) v(t0) v(done)
save v(xlog.state_0) v(xlog.state_1) v(xlog.ck) v(xlog.gclk)
stop when v(done) > 0.5
tran 5n 400u 0 3n
set wr_singlescale
set wr_vecnames
wrdata seq.dat v(ckr) v(rstn) v(cmp) v(cal) v(skip) v(t4) v(t3) v(t2) v(t1) v(t0) v(xlog.state_0) v(xlog.state_1) v(xlog.ck) v(xlog.gclk)
.endc
.end
