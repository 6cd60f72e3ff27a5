# pwm_gen: ORFS configuration

export DESIGN_NAME     = pwm_gen
export DESIGN_NICKNAME = pwm_gen
export PLATFORM        = sky130hd

# sources: every rtl/*.sv (the overload detector comes as its own file), read by slang
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/pwm_gen.sdc
export SYNTH_HDL_FRONTEND = slang
# 32 MHz; given here, as the SDC's period is a Tcl expression that the flow's sed does not read
export ABC_CLOCK_PERIOD_IN_PS = 31250

# corners: repair and timing at both ('signoff help closing'); the kit Liberty nearest to the
# project's slow corner (ss, 1.62 V, -40 C: 1.60 V, a little slower) and fast corner (ff, 1.98 V,
# 85 C: 1.95 V, 100 C, the kit's fastest hot table, a little slower; the hold margin covers it)
PDK_ROOT ?= /opt/pdk
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
# hold repaired to 0.1 ns, so that routing and extraction, which come after the repair, leave it above 0
export HOLD_SLACK_MARGIN = 0.1

# floorplan: a few dozen flops; the core follows the cell area as the RTL grows
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# legalisation: padding beside the tie cell (pad.tcl)
export PRE_DETAIL_PLACE_TCL             = $(FLOW_DIR)/pad.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/pad.tcl
export PRE_CTS_TCL                      = $(FLOW_DIR)/pad.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FLOW_DIR)/pad.tcl
