# release 0.2 bus-multiplexer block on the eftrack platform

EFTRACK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)

export DESIGN_NAME = busmux
export DESIGN_NICKNAME = busmux_0p2
export PLATFORM = eftrack
export PLATFORM_DIR = $(EFTRACK_ROOT)/block/platform

# The netlist is already mapped to our cells, so synthesis is skipped.
export SYNTH_NETLIST_FILES = $(EFTRACK_ROOT)/build/block/busmux_0p2/busmux.v
export SDC_FILE = $(EFTRACK_ROOT)/block/busmux/constraint.sdc

# the densest setting that make density-sweep found
# Read with -include so that the block's first sweep can run before the sweep writes the file. Without it
# and without CORE_UTILIZATION on the command line, the floorplan stops with no size to work from.
-include $(EFTRACK_ROOT)/block/busmux_0p2/density.mk
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.85

# the release 0.1 block's hook, which finds the bus by its drivers and the buffered nets by instance name
export POST_SYNTH_TCL = $(EFTRACK_ROOT)/block/busmux/keep.tcl
export BUFFER_PORTS_ARGS = -inputs

export OR_SEED = 1
