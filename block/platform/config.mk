# eftrack platform for OpenROAD-flow-scripts, with our cells on eftrack_site and the kit's metal stack

export PROCESS = ihp-sg13g2

EFTRACK_ROOT := $(abspath $(PLATFORM_DIR)/../..)
EFTRACK_BUILD ?= $(EFTRACK_ROOT)/build
# the kit's files and the template's values, which make platform puts here
export EFTRACK_PLATFORM_BUILD = $(EFTRACK_BUILD)/platform

# views
# The site has a LEF of its own, read before the cells that name it.
export TECH_LEF = $(EFTRACK_PLATFORM_BUILD)/sg13g2_tech.lef
export SC_LEF = $(EFTRACK_BUILD)/lef/eftrack_site.lef
export ADDITIONAL_LEFS += $(EFTRACK_BUILD)/lef/eftrack.lef
export GDS_FILES = $(sort $(wildcard $(EFTRACK_BUILD)/gds/eftrack_*.gds))

export TYP_LIB_FILES = $(EFTRACK_BUILD)/lib/eftrack_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(EFTRACK_BUILD)/lib/eftrack_slow_1p08V_125C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS ?= slow typ

# cells
export DONT_USE_CELLS = eftrack_tap_1 eftrack_fill_1
export FILL_CELLS = eftrack_fill_1
export EFTRACK_ROW_END = eftrack_fill_1
export TIEHI_CELL_AND_PORT = eftrack_tiehi L_HI
export TIELO_CELL_AND_PORT = eftrack_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = eftrack_buf_1 A X
export ABC_DRIVER_CELL = eftrack_buf_2
export ABC_LOAD_IN_FF = 6.0
export MATCH_CELL_FOOTPRINT = 1

# floorplan
export PLACE_SITE = eftrack_site
# 3.36 um is a whole number of sites and of Metal1 tracks, so the rows start on the track grid.
export CORE_MARGIN ?= 3.36
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# place and route
export PLACE_DENSITY ?= 0.65
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(EFTRACK_PLATFORM_BUILD)/fastroute.tcl
export RCX_RULES = $(EFTRACK_PLATFORM_BUILD)/rcx_patterns.rules

# No cell has an antenna diode, so antenna repair has nothing to insert.
export SKIP_ANTENNA_REPAIR ?= 1

# GDS
# The generated .lyt names the layer map relative to itself, so the map is given by its full path.
export KLAYOUT_TECH_FILE = $(EFTRACK_PLATFORM_BUILD)/sg13g2.lyt
export GDS_LAYER_MAP = $(EFTRACK_PLATFORM_BUILD)/sg13g2.map

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1

export POST_SYNTH_TCL ?= $(PLATFORM_DIR)/tristate.tcl
