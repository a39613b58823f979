# dq_logic on sky130hd; flow/run.py sets DQ_ROOT and VERILOG_FILES (tb/sim.py's list)
export DESIGN_NAME     = dq_logic
export DESIGN_NICKNAME = dq_logic
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DQ_ROOT)/flow/constraint.sdc

# timing corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# synthesis
# Map at the slow corner, where the setup paths close, and keep ABC off the platform's
# full adders and the slow OR stacks and majority gates (about 1 ns each at ss).
override export LIB_FILES = $(SLOW_LIB_FILES)
export ADDER_MAP_FILE :=
export DONT_USE_CELLS += $(foreach cell,or3 or3b or4 or4b or4bb o41a o41ai maj3,sky130_fd_sc_hd__$(cell)_*)

# The stock rule reads the first -period as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# repair
# Every endpoint and 0.3 ns of setup margin, because the routed slack at the slow corner fell
# up to 0.6 ns below the global route's estimate.
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# The SDC is read again once the tree is built, so the bus and output delays count from
# the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DQ_ROOT)/flow/post_cts.tcl
export DQ_SDC = $(SDC_FILE)

# routing layers, pin access and antenna repair (README.md)
export FASTROUTE_TCL = $(DQ_ROOT)/flow/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DQ_ROOT)/flow/pre_grt.tcl
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -min_access_points 1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# A free site on each side of every cell cut the router's pin access from about 9 to 3
# CPU-minutes a run, and keeps conb_1 clear of the cells that break npc.2 beside it.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_REPORT_METRICS = 1

# The final stage's IR-drop analysis is not one of our figures.
export PWR_NETS_VOLTAGES :=
export GND_NETS_VOLTAGES :=
