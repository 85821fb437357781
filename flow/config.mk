export DESIGN_NAME = ldo_cal
export PLATFORM    = sky130hd

CAL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
CAL_ROOT := $(patsubst %/,%,$(dir $(CAL_FLOW_DIR)))

export VERILOG_FILES = $(CAL_ROOT)/rtl/ldo_cal.sv
export SDC_FILE      = $(CAL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# the logic runs from VOUT at 1.2 V, so both corners use the kit's lowest-voltage views
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v56.lib

# floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# repair
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 7

# yosys's abc hangs with TERM unset or a long TMPDIR
export TMPDIR = /tmp
export TERM ?= dumb

# per-corner slack and the constraint check, after the final report
export POST_FINAL_REPORT_TCL = $(CAL_FLOW_DIR)/corner_report.tcl
