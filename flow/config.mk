export FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)

# design
export DESIGN_NAME = readout_ctrl
export DESIGN_NICKNAME = readout_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/readout_ctrl.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# synthesis
# The flow would read ABC's target from the SDC's first -period, which is in ns
# here and a Tcl variable besides, so the 40 MHz period is given in ps.
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 25000

# corners
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# The 60 um core is wide enough for two met5 stripes of each supply on the
# platform's 27.2 um grid, and the power pins lie on them.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# clock tree
# The default non-default rule on clock nets stops repair_timing after the
# tree with ODB-0445, so the tree is built without one.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none

# repair
# The extra hold margin covers the 5% derate that the flow itself does not apply.
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.2

# run
export NUM_CORES = 2
export OR_SEED = 1
