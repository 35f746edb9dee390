export DESIGN_NAME = aq_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/aq_cal.sv
export SDC_FILE = $(DESIGN_DIR)/aq_cal.sdc
# The flow reads the SDC's period as picoseconds, so synthesis gets it here.
export ABC_CLOCK_PERIOD_IN_PS = 31250
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Slowest and fastest cells of the kit at the logic's supply range; ss at -40 C is slower than at 100 C.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
# The bench extracts each corner with the kit's own rules, max RC at slow and min RC at fast.
RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane
export AQ_CAL_SLOW_RCX = $(RULES)/rules.openrcx.sky130A.max.calibre
export AQ_CAL_FAST_RCX = $(RULES)/rules.openrcx.sky130A.min.calibre

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# TIMING REPAIR AFTER THE TREE
# Port budgets follow the built tree, so the SDC is read again before the repair (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export AQ_CAL_SDC = $(DESIGN_DIR)/aq_cal.sdc

# One core, since CI runs the flow beside the other benches.
export NUM_CORES = 1
