# brolane_logic on ASAP7 through the stock OpenROAD flow
export PLATFORM = asap7
export DESIGN_NAME = brolane_logic
export DESIGN_NICKNAME = brolane

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/brolane_pkg.sv \
  $(filter-out %/brolane_pkg.sv,$(sort $(wildcard $(DESIGN_DIR)/../rtl/*.sv)))
export SDC_FILE = $(DESIGN_DIR)/brolane.sdc

# Synthesis maps to the slow library, and repair sees both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 5

# Port budgets count from the mean clock arrival at the registers, which only exists once the
# tree is built, so the repair after the tree reads the SDC again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# Pin access checks every pair of abutting cells in a row, which took 4 minutes at global
# routing and again at detailed routing. One free site on each side of every cell leaves no
# abutting pairs, and pin access takes 10 s. The padding adds about a fifth to the cell area,
# hence the lower utilization and density.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ABC gives every path of a module as much time as the module's longest one, so flat it would
# stretch the byte stages to the depth of the pclk training logic. Large modules are mapped on
# their own, against the byte period.
export SYNTH_HIERARCHICAL = 1
export ABC_CLOCK_PERIOD_IN_PS = 500

# The platform's adder map turns every adder into a ripple of full-adder cells that ABC cannot
# restructure, so adders are left to ABC
export ADDER_MAP_FILE =
