export DESIGN_NAME = tavref_tar
export DESIGN_NICKNAME = tavref_tar
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export PDK_ROOT ?= /opt/pdk
export VERILOG_FILES = $(FLOW_DIR)/../rtl/tavref_tar.sv
export SDC_FILE = $(FLOW_DIR)/tavref_tar.sdc

# CORNERS
# Slow is the cold ss library, slower than ss_100C at 1.60 V; fast is the hot ff library,
# faster than ff_n40C at 1.95 V and the one nearest the power-down row's 85 C.
STD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STD_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# Two met4 straps of the platform's 27 um grid fit across the core.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.45

# FINAL REPORT
# Per-corner slack and the gate netlist, in the final session with its extracted parasitics.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final.tcl
