# Tunvik logic through the stock OpenROAD flow on ASAP7.
# flow/run.sh calls the flow's own Makefile with this file as DESIGN_CONFIG and a work folder under build/flow.

TUNVIK_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TUNVIK_RTL := $(abspath $(TUNVIK_FLOW)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = tunvik_logic
export DESIGN_NICKNAME = tunvik_logic

# Sources, the same list as the lint script's
export VERILOG_FILES = $(addprefix $(TUNVIK_RTL)/,tunvik_logic.sv regs.sv sequencer.sv ffe_loop.sv dcc_loop.sv prbs.sv tx_gearbox.sv)
export SYNTH_HDL_FRONTEND = slang

# Constraints, under a second name for the step after the clock tree, where SDC_FILE is unset
export SDC_FILE = $(TUNVIK_FLOW)/constraint.sdc
export TUNVIK_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 1280

# The platform's adder map builds ripple chains of full adders, which left the FFE update path
# 3.8 ns long at the slow corner; without it the adders are mapped for speed with the rest
export ADDER_MAP_FILE =

# Regular threshold cells, with low threshold ones where synthesis and the timing repair need them.
# The first flavour named is the one that taps, ties and fill take.
export ASAP7_USE_VT = RVT LVT

# Synthesis at the slow corner, timing and repair at slow and fast
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan and placement
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# One empty site either side of each cell in both placements. Without it the cells sit in long
# abutting runs, and the router's pin access, run in global and again in detailed routing, took
# about 6 CPU minutes each time instead of 0.6.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Half of M2's tracks held back in global routing, where the cells' pins are reached. The platform's
# script sets every layer's adjustment itself, so ROUTING_LAYER_ADJUSTMENT has no effect here.
export FASTROUTE_TCL = $(TUNVIK_FLOW)/fastroute.tcl

# Timing repair after the tree, against port budgets that follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TUNVIK_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 20

# Each corner's worst slack, written by the final report step
export POST_FINAL_REPORT_TCL = $(TUNVIK_FLOW)/final_corners.tcl
