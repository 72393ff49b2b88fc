# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of davgate_ctrl
# ----------------------------------------------------------------------------

CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT     := $(abspath $(CTRL_FLOW_DIR)/../..)
CTRL_LIB_DIR   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME     = davgate_ctrl
export DESIGN_NICKNAME = davgate_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/loop_ctrl.sv \
                       $(CTRL_ROOT)/rtl/trim_sar.sv \
                       $(CTRL_ROOT)/rtl/davgate_ctrl.sv
export SDC_FILE      = $(CTRL_FLOW_DIR)/constraint.sdc

# Run folders
# Every stage writes below WORK_HOME, which the caller may point at its
# own run folder. The flow's own tree is never written.
export WORK_HOME ?= $(CTRL_ROOT)/build/flow
export TMPDIR     = /tmp
export NUM_CORES  = 2

# Corners
# Repair sees the slow and the fast Liberty together. The typical view in
# LIB_FILES is left for synthesis.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5.52 5.44 64.40 62.56

# Port buffers
# buffer_ports picks clkdlybuf4s15_1 by default, which puts 0.6 ns on every
# port at the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Timing repair
# Port delays count from the built tree, so repair after the tree runs in
# POST_CTS_TCL once the SDC has been read again. SDC_FILE is erased by then,
# so the path is passed as CTRL_SDC_FILE.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CTRL_FLOW_DIR)/post_cts.tcl
export CTRL_SDC_FILE          = $(SDC_FILE)
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# Final report
# The metrics give one slack over both corners, so each corner's worst is
# written to 6_corner_slack.rpt as well.
export POST_FINAL_REPORT_TCL = $(CTRL_FLOW_DIR)/final_corners.tcl
