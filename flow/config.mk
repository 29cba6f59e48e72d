# gb_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd).
# Run by benches/flow.py: make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/config.mk
export DESIGN_NAME     = gb_ctrl
export DESIGN_NICKNAME = gb_ctrl
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(GB_ROOT)/rtl/gb_ctrl.sv
export VERILOG_DEFINES = -D SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(GB_ROOT)/flow/constraint.sdc
export GB_SDC          = $(GB_ROOT)/flow/constraint.sdc
# 46 cells: a small die
export DIE_AREA        = 0 0 60 60
export CORE_AREA       = 5 5 55 55
export PLACE_DENSITY   = 0.5
# both library corners of the kit, repaired and timed together; some hold margin
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED         = 1
