# laisense decimator flow settings

export LAISENSE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME     = laisense_decimator
export DESIGN_NICKNAME = laisense_decimator
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(LAISENSE_ROOT)/rtl/laisense_decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LAISENSE_ROOT)/flow/laisense_decimator.sdc

# Keep the SDC path under a name of our own
# The flow unsets SDC_FILE before clock tree synthesis, and the post-CTS hook sources it again.
export LAISENSE_SDC = $(SDC_FILE)

# Time the slowest and the fastest libraries
SKY130_HD_LIB      = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30

# Repair timing after the tree, with the ports re-read
export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LAISENSE_ROOT)/flow/post_cts.tcl
