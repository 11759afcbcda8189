export DESIGN_NAME = runab_ctrl
export PLATFORM    = ihp-sg13g2

export DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/runab_ctrl.sv)
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# kit liberty
# the platform carries an older release of the cell Liberty, with other tables and footprints, so every corner comes from the kit
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the power grid sets the die, since pdngen stops at PDN-0185 below about 200 um square
# the core origin lies on both track pitches (42 x 0.48 and 48 x 0.42 um), which puts the cell pins on tracks
export DIE_AREA  = 0 0 240 240
export CORE_AREA = 20.16 20.16 219.84 220.5

# routing
export MAKE_TRACKS   = $(DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# no decaps in the filler, which goes in after detailed routing and its DRC report
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
