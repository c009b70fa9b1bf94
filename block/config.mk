# ORFS configuration of wi_block on ihp-sg13g2, with the wistick library added as a user's flow adds it
WISTICK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
WISTICK_CELLS := wi_maj3_1 wi_dlyflt_1

export DESIGN_NAME = wi_block
export DESIGN_NICKNAME = wi_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(WISTICK_HOME)/block/wi_block.v
export SDC_FILE = $(WISTICK_HOME)/block/constraint.sdc

# the library's views; ADDITIONAL_LIBS does not reach LIB_FILES on this platform, the per-corner lists do
export ADDITIONAL_LEFS = $(foreach cell,$(WISTICK_CELLS),$(WISTICK_HOME)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(WISTICK_CELLS),$(WISTICK_HOME)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(WISTICK_HOME)/lib/wistick_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(WISTICK_HOME)/lib/wistick_slow_1p08V_125C.lib

# the cells are instantiated by hand, never chosen by synthesis or the resizer
export DONT_USE_CELLS = $(WISTICK_CELLS)
export PRE_FLOORPLAN_TCL = $(WISTICK_HOME)/block/pre_floorplan.tcl
export PRE_PDN_TCL = $(WISTICK_HOME)/block/pre_pdn.tcl
export POST_PDN_TCL = $(WISTICK_HOME)/block/post_pdn.tcl

# fill cells without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export DIE_AREA = 0 0 160 160
export CORE_AREA = 25 25 135 135
export PLACE_DENSITY = 0.60
export USE_FILL = 1
export OR_SEED = 7
