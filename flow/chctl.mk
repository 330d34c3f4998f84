# chctl through the stock flow on sky130hd (flow/chctl.sh sets WORK_HOME)
CHCTL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CHCTL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = chctl
export PLATFORM = sky130hd
export VERILOG_FILES = $(CHCTL_FLOW)/../rtl/chctl.sv
export SDC_FILE = $(CHCTL_FLOW)/chctl.sdc
export CHCTL_SDC = $(CHCTL_FLOW)/chctl.sdc

# synthesis
export SYNTH_ARGS = -noabc

# floorplan
# A 45 um die is the smallest square whose core still takes a met5 power
# strap (a 30 um core does not). Its 50 cells then fill 59% of the core and
# route without violations.
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40
export PLACE_DENSITY = 0.5

# timing repair at both corners
# The stock flow repairs the corners listed here. Repair after the clock
# tree is done in chctl_post_cts.tcl, once the SDC has been read with
# propagated clocks.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CHCTL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CHCTL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The margins cover the 5% derate, which the flow itself does not apply.
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CHCTL_FLOW)/chctl_post_cts.tcl
