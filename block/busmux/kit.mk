# bus-multiplexer on the kit's cells and the kit's own platform, for the core area beside ours

EFTRACK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)

export DESIGN_NAME = busmux
export DESIGN_NICKNAME = busmux_kit
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(EFTRACK_ROOT)/build/block/busmux_kit/busmux.v
export SDC_FILE = $(EFTRACK_ROOT)/block/busmux/constraint.sdc

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1

# Margins on the kit's row and site grid (bottom, top, left, right) keep the core from being snapped smaller.
export CORE_MARGIN = 3.78 3.78 3.84 3.84

export POST_SYNTH_TCL = $(EFTRACK_ROOT)/block/platform/tristate.tcl
