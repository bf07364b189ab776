FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = canvell_seq
export DESIGN_NICKNAME = canvell_seq
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(PROJECT_DIR)/rtl/canvell_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/canvell_seq.sdc

# ABC reads the period in picoseconds, not in the SDC's nanoseconds
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# CORNERS
# Slow and fast ends of the library around 1.62 to 1.98 V and 0 to 70 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
