export DESIGN_NAME     = skewring_ctrl
export DESIGN_NICKNAME = skewring_ctrl
export PLATFORM        = sky130hd

SKEWRING_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SKEWRING_ROOT := $(abspath $(SKEWRING_FLOW)/..)

export VERILOG_FILES      = $(SKEWRING_ROOT)/rtl/skewring_ctrl.sv
export SDC_FILE           = $(SKEWRING_FLOW)/skewring_ctrl.sdc
export SKEWRING_SDC       = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# synthesis's own mapping would turn adds and compares into slow ripple chains on this kit
export SYNTH_ARGS = -noabc

# the kit's full adder takes over a nanosecond from input to sum at the slow corner, so even the
# two-bit adds of the count check are left to gates
export ADDER_MAP_FILE :=

# The rail is 1.71 to 1.89 V over -20 to 85 C. At 1.60 V the kit's rising edges are slower cold
# but its falling edges slower hot, so neither slow library bounds every path, and the report
# script times the routed layout at ss 1.60 V and ff 1.95 V, each at -40 and 100 C. The flow
# itself repairs at ss 1.60 V -40 C and ff 1.95 V -40 C.
SKEWRING_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKEWRING_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKEWRING_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.65

# the flow's own repair after the tree would time the ports against the clock's source
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SKEWRING_FLOW)/post_cts.tcl

# Pin access is most of the flow's time. It runs once, before global routing, and the router
# reuses the access points that the database holds.
export PRE_GLOBAL_ROUTE_TCL = $(SKEWRING_FLOW)/pre_global_route.tcl
export DETAILED_ROUTE_ARGS  = -or_seed $(OR_SEED) -verbose 1 -drc_report_iter_step 5 -no_pin_access

# the figures come from the script's own timing of the final layout
export SKIP_REPORT_METRICS = 1

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

export OR_SEED = 1
