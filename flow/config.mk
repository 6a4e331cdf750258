# Self-test logic on sg13g2_stdcell
export DESIGN_NAME = selftest
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/selftest.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30

# The platform's tracks miss the cell grid, so routing gets its own pitches.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# clock tree
# The Liberty fanout limit of 8 holds on the clock nets too, so leaf clusters stay at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree runs in our own step, once the SDC has been read again with
# propagated clocks. The flow unsets SDC_FILE by then, so the path goes under another name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SELFTEST_SDC           = $(SDC_FILE)

# The fill goes in after detailed routing, so it takes no decap cells, whose inner Metal1 the
# router has not seen.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack at each corner, antennas and open nets
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl
