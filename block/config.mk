# ============================================================================
# config.mk: OpenROAD flow settings of the udslice block
# ============================================================================

BLOCK_DIR   := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(BLOCK_DIR)))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME         = udslice_block
export PLATFORM            = sky130hd

export VERILOG_FILES       = $(BLOCK_DIR)/udslice_block.v
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/udslice_block.v
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Slices
# ----------------------------------------------------------------------------

UDSLICE_CELLS = udslice_csa_static_x1 udslice_csa_dcvs_sum_x1 udslice_csa_dcvs_carry_x1 udslice_booth_enc_x1 \
                udslice_booth_mux6_x1 udslice_wpff_x1 udslice_tap

export ADDITIONAL_LEFS = $(foreach cell,$(UDSLICE_CELLS),$(PROJECT_DIR)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(PROJECT_DIR)/lib/udslice_tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(foreach cell,$(UDSLICE_CELLS),$(PROJECT_DIR)/build/gds/$(cell).gds)

# The platform sets the kit's tap cell with a plain assignment after this
# file is read, so override is needed to keep the slice tap.
override export TAP_CELL_NAME = udslice_tap
export TAPCELL_TCL            = $(BLOCK_DIR)/tapcell.tcl

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The core starts on a whole number of sites and of met3 pitches (0.68 um),
# so the kit's met2 and met3 tracks fall on the slices' own tracks.
export DIE_AREA            = 0 0 80.96 54.4
export CORE_AREA           = 5.52 5.44 75.44 48.96
export PLACE_DENSITY       = 0.35
export POST_PDN_TCL        = $(BLOCK_DIR)/place_under_strap.tcl
