export DESIGN_NAME = divider_block
export PLATFORM    = ihp-sg13g2

BLOCK_DIR   := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(BLOCK_DIR)/..)
ROW_CELLS   := ckgen_1 rzv_div2_1 tspc_dff_1 tspc_div2_1

export VERILOG_FILES = $(BLOCK_DIR)/divider_block.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc
export MAKE_TRACKS   = $(BLOCK_DIR)/make_tracks.tcl
export PDN_TCL       = $(BLOCK_DIR)/pdn.tcl
export FOOTPRINT_TCL = $(BLOCK_DIR)/place_dividers.tcl
# the platform adds its IO cells whenever FOOTPRINT_TCL is set; this block has none
export LOAD_ADDITIONAL_FILES = 0

# the row cells as built in this run, with Liberty in a corner list because the platform reads no other
export ADDITIONAL_TYP_LIBS = $(PROJECT_DIR)/build/lib/dividers_typ_1p20V_25C.lib
export ADDITIONAL_LEFS     = $(ROW_CELLS:%=$(PROJECT_DIR)/build/lef/%.lef)
export ADDITIONAL_GDS      = $(ROW_CELLS:%=$(PROJECT_DIR)/build/gds/%.gds)

# 240 sites by 6 rows, with room for the supply ring
export CORE_AREA = 20.16 18.9 135.36 41.58
export DIE_AREA  = 0 0 155.52 60.48

export PLACE_DENSITY = 0.60

# the counter is built of sg13g2_dfrbp_1, the reference flip-flop
export DONT_USE_CELLS = sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

export OR_SEED = 1
