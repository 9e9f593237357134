CHOP_CLOCK_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CHOP_CLOCK_ROOT := $(abspath $(CHOP_CLOCK_FLOW)/../..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = chop_clock
export DESIGN_NICKNAME = chop_clock
export PLATFORM = sky130hd

export VERILOG_FILES = $(CHOP_CLOCK_ROOT)/rtl/chop_clock.sv
export SDC_FILE = $(CHOP_CLOCK_FLOW)/chop_clock.sdc
export ABC_CLOCK_PERIOD_IN_PS = 62500

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5

# repair at the slow and fast corners, with hold margin for the 5% derate
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# The flow's own repair after the clock tree is replaced by post_cts.tcl, which
# reads the SDC again once the tree is built. SDC_FILE is unset by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CHOP_CLOCK_FLOW)/post_cts.tcl
export CHOP_CLOCK_SDC = $(SDC_FILE)

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation
export PRE_DETAIL_PLACE_TCL = $(CHOP_CLOCK_FLOW)/padding.tcl
export PRE_CTS_TCL = $(CHOP_CLOCK_FLOW)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CHOP_CLOCK_FLOW)/padding.tcl
