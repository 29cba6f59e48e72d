# gb_ctrl: registers on CLK falling (through clk_n). The fastest comparator clock of any die is
# 1.5 MHz (architecture: gb_osc, ff, 70 C, 0.50 V): period 667 ns, high for the quarter Q2.
# CMP is the comparator's decision, due within 0.2 T of CK rising; TRIM and CAL must settle before
# the next strobe, and SKIP before gb_osc's latch closes at the start of Q0, 0.5 T before it.
current_design gb_ctrl
set period 667
create_clock -name ck -period $period -waveform [list 0 [expr 0.25 * $period]] [get_ports CLK]
set_clock_uncertainty 1.0 [get_clocks ck]
# Both are given against the falling edge, where the registers are, because the flow drops the
# waveform from its SDC after global routing (a clock high for half the period then), which would
# otherwise move the budgets: CMP is due 0.05 T before the registering edge (0.2 T after CK rising),
# and every output within 0.25 T after it.
set_input_delay [expr 0.95 * $period] -clock ck -clock_fall [get_ports CMP]
set_input_delay 0 -clock ck [get_ports RSTN]
set_output_delay [expr 0.75 * $period] -clock ck -clock_fall [get_ports {TRIM[*] CAL SKIP}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
# on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
