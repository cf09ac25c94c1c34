export DESIGN_NAME = saurel_trimctl
export DESIGN_NICKNAME = trimctl
export PLATFORM = sky130hd

TRIMCTL_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export VERILOG_FILES = $(TRIMCTL_HOME)/rtl/saurel_trimctl.sv
export SDC_FILE = $(TRIMCTL_HOME)/flow/trimctl.sdc
export SYNTH_HDL_FRONTEND = slang

# The nearest views to the macro's slow end (1.62 V, 70 C) and fast end (1.98 V, 0 C). The kit has no fast
# view above 1.95 V.
TRIMCTL_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TRIMCTL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TRIMCTL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.2

export PRE_GLOBAL_ROUTE_TCL = $(TRIMCTL_HOME)/flow/keep_waveform.tcl
export POST_GLOBAL_ROUTE_TCL = $(TRIMCTL_HOME)/flow/keep_waveform.tcl
