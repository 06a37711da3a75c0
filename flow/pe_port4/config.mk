# OpenROAD-flow-scripts configuration of pe_port4 on ihp-sg13g2. The project's
# Makefile runs the flow with WORK_HOME in build/pe_port4.

here := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
project := $(abspath $(here)/../..)

export DESIGN_NAME = pe_port4
export DESIGN_NICKNAME = pe_port4
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(here)pe_port4.v
export SDC_FILE = $(here)pe_port4.sdc

# Our row cells beside the kit's
row_cells := pe_sfdly_1 pe_psf_4
export ADDITIONAL_LEFS = $(foreach cell,$(row_cells),$(project)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(row_cells),$(project)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(project)/build/lib/peak_damper_rows_typ_1p20V_3p30V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(project)/build/lib/peak_damper_rows_slow_1p08V_3p00V_125C.lib

# Repair must never insert our cells, whose function is Y = A
export DONT_USE_CELLS += pe_*

# Cells and nets that the flow must keep as written
export PRE_FLOORPLAN_TCL = $(here)keep.tcl

# Fill cells only. The kit's decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The core leaves room for the kit's TopMetal1 and TopMetal2 stripes, which
# are 75.6 um apart, and for the power ring inside the die.
export DIE_AREA = 0 0 170 170
export CORE_AREA = 35 35 135 135
export PLACE_DENSITY = 0.3

export OR_SEED = 7

# The clock tree is built for clk alone. The monitor's clocks come from the
# ring and the divider, whose cells and nets are kept as written.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets clk
