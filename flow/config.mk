# Included by the stock ORFS Makefile, so every path is made absolute here
LAPWING_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LAPWING_ROOT := $(patsubst %/,%,$(dir $(LAPWING_FLOW)))
LAPWING_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = lapwing_sar
export DESIGN_NICKNAME = lapwing_sar
export PLATFORM = ihp-sg13g2

# DESIGN
export VERILOG_FILES = $(LAPWING_ROOT)/rtl/lapwing_sar.sv
export SDC_FILE = $(LAPWING_FLOW)/lapwing_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# The clock gate keeps its own module through synthesis, so that abc cannot
# fold PD into other gates and one AND gate clocks every flop.
export SYNTH_CANONICALIZE_TCL = $(LAPWING_FLOW)/keep_clock_gate.tcl

# LIBERTY
# The kit's views, which are newer than the platform's copy. Setup is repaired
# at the slow corner and hold at the fast one.
export SLOW_LIB_FILES = $(LAPWING_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LAPWING_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(LAPWING_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(LAPWING_FLOW)/make_tracks.tcl

# Each output leaves through the output cell that the analog benches carry,
# set per port in the script below
export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_2
export POST_GLOBAL_PLACE_TCL = $(LAPWING_FLOW)/output_cells.tcl

# CLOCK TREE
# Built by hand ahead of the stock step, which then finds the gated clock
# already buffered and leaves it. The capture clocks have two to five sinks
# each and need no tree. CLK itself only feeds the clock gate and the two
# analog clock gates, and a root buffer there would delay COMP_CLK.
export PRE_CTS_TCL = $(LAPWING_FLOW)/clock_tree.tcl
export CTS_ARGS = -clk_nets clock -apply_ndr none
export POST_CTS_TCL = $(LAPWING_FLOW)/hold_delays.tcl

# ROUTING
export FASTROUTE_TCL = $(LAPWING_FLOW)/fastroute.tcl

# Decap cells are left out of the fill, which is placed before routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
# Sourced by every stage ahead of the design
export PLATFORM_TCL = $(LAPWING_FLOW)/timing_setup.tcl
export POST_FINAL_REPORT_TCL = $(LAPWING_FLOW)/final_report.tcl
