TOKLA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = pll_control
export DESIGN_NICKNAME = pll_control
export PLATFORM = sky130hd
export VERILOG_FILES = $(TOKLA_ROOT)/rtl/pll_control.sv
export VERILOG_INCLUDE_DIRS = $(TOKLA_ROOT)/rtl
export SDC_FILE = $(TOKLA_ROOT)/flow/pll_control.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC would take the SDC's first period (20 ns) as picoseconds, so its target is the clk_div period here
export ABC_CLOCK_PERIOD_IN_PS = 8000

# CORNERS
# Both corners are repaired in one run. The flow's parasitics are estimates until the end, so hold is
# repaired to a margin.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# Padding of two sites in global placement and one in detailed placement leaves room for pin access, so the
# detailed route converges without its slow stubborn-tile pass
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The stock port buffer is a delay cell, which adds about 0.5 ns at the slow corner to every port path
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# ROUTING
export FASTROUTE_TCL = $(TOKLA_ROOT)/flow/fastroute.tcl
export OR_SEED = 1
export SKIP_REPORT_METRICS = 1

# The detailed route takes the global route's pin access where every pin has its access points, and runs its own
# where a diode of the global route's antenna repair has none (DRT-0218 on the logic with a search limit of 4/64).
# The antenna repair after the route is the stock one with its own pin access for the diodes it adds. Its own
# arguments replace the stock ones, so these repeat them.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
export PRE_DETAIL_ROUTE_TCL = $(TOKLA_ROOT)/flow/route_access.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(TOKLA_ROOT)/flow/antenna_repair.tcl
