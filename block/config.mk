# ----------------------------------------------------------------------------
# config.mk    flow configuration of the phase block
# ----------------------------------------------------------------------------
export DESIGN_NAME     = usted_phases
export DESIGN_NICKNAME = phases
export PLATFORM        = ihp-sg13g2

USTED_HOME  := $(abspath $(dir $(DESIGN_CONFIG))/..)
BLOCK_DIR   := $(USTED_HOME)/block

ifeq ($(strip $(USTED_CELLS)),)
  $(error USTED_CELLS must list the row cells of the block)
endif
export USTED_CELLS

# ----------------------------------------------------------------------------
# USTED overlay on the kit platform
# ----------------------------------------------------------------------------
export USTED_LIB ?= $(USTED_HOME)/lib/usted_tt_1p20V_25C.lib

export ADDITIONAL_LEFS     += $(foreach cell,$(USTED_CELLS),$(USTED_HOME)/lef/$(cell).lef)
export ADDITIONAL_GDS      += $(foreach cell,$(USTED_CELLS),$(USTED_HOME)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS += $(USTED_LIB)

# ----------------------------------------------------------------------------
# Netlist and constraints
# ----------------------------------------------------------------------------
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/phases.v
export VERILOG_FILES       = $(BLOCK_DIR)/phases.v
export SDC_FILE            = $(BLOCK_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core starts at a multiple of 3.36 um, so site 0 of every row sits on a
# Metal2 track. The margin holds the kit's TopMetal power ring, and the kit's
# grid script needs a core of at least 53.6 um each way for its first straps.
# The core is 210 sites wide, so that one row holds the delay chain's 7 cells
# of 28 sites, placed one per 29 sites (203 sites).
export DIE_AREA           = 0 0 141.12 94.50
export CORE_AREA          = 20.16 18.90 120.96 75.60
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/place.tcl
export POST_PDN_TCL       = $(BLOCK_DIR)/protect.tcl

# ----------------------------------------------------------------------------
# Placement, routing and fill
# ----------------------------------------------------------------------------
# No port buffers, antenna diodes or timing repair, so the block holds the
# chains and the kit's fill cells only.
export DONT_BUFFER_PORTS           = 1
export SKIP_ANTENNA_REPAIR         = 1
export SKIP_INCREMENTAL_REPAIR     = 1
export SKIP_CTS_REPAIR_TIMING      = 1
export OR_SEED                     = 17
export FILL_CELLS                  = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL                    = 0

# The block proves layout only, and its timing is of no interest.
export SKIP_REPORT_METRICS         = 1
