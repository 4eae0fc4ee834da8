# bus-multiplexer on the kit's cells and the kit's own platform, beside ours

EFTRACK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)

export DESIGN_NAME = busmux
export DESIGN_NICKNAME = busmux_kit
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(EFTRACK_ROOT)/build/block/busmux_kit/busmux.v
export SDC_FILE = $(EFTRACK_ROOT)/block/busmux/constraint.sdc

# the densest setting that make density-sweep found
include $(EFTRACK_ROOT)/block/busmux/kit_density.mk

# as on our platform
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.85
export CORNERS = slow typ

export POST_SYNTH_TCL = $(EFTRACK_ROOT)/block/busmux/keep.tcl
export BUFFER_PORTS_ARGS = -inputs

export OR_SEED = 1

# power grid
# The kit's ring reaches 16.5 um past the core. The margins are whole rows and sites, so the core is not
# snapped smaller, and keep the ring about 2 um from the die edge. With the ring 0.3 um from the edge, the
# rails' via stacks into it took the Metal3 tracks of the pins on the left edge, which the detailed router
# cleared only after many more iterations.
export CORE_MARGIN = 18.9 18.9 18.72 18.72
export PDN_TCL = $(EFTRACK_ROOT)/block/busmux/kit_pdn.tcl
