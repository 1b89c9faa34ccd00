export DESIGN_NAME = qpll_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(QPLL_ROOT)/rtl/*.sv))
export SDC_FILE      = $(QPLL_ROOT)/flow/qpll_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# PINS
# No pins on the right edge, where every met3 pin made a spacing marker against the power grid's
# VSS met3 and the detailed router spent most of its time on them.
export PLACE_PINS_ARGS = -exclude right:*

# ROUTING
export FASTROUTE_TCL = $(QPLL_ROOT)/flow/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL = $(QPLL_ROOT)/flow/post_grt.tcl
export PRE_DETAIL_ROUTE_TCL = $(QPLL_ROOT)/flow/pre_route.tcl

# TIMING REPAIR
# The SDC is read again once the tree is built, so that port delays follow the tree.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(QPLL_ROOT)/flow/post_cts.tcl

export OR_SEED = 7

# REPORTS
# The bench times the routed layout with flow/report.tcl, so the flow's own timing reports and IR
# drop analysis are left out.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
