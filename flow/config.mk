# alyon_ctrl through the kit's stock flow; flow.sh sets ALYON_ROOT
export DESIGN_NAME = alyon_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(ALYON_ROOT)/rtl/alyon_ctrl.sv
export SDC_FILE           = $(ALYON_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast liberty bracket 1.71-1.89 v and -20 to 100 c
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# die and utilisation: room for hold buffers
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# timing repair after the tree, with the sdc read again (post_cts.tcl)
# hold margin over the 5% derate
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_RUN)/post_cts.tcl

export OR_SEED   = 1
export NUM_CORES = 2
