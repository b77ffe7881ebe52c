# ulox_parity on the kit's cells (the block's reference variant)
# `make block FAMILY=kit` runs OpenROAD-flow-scripts with this file from the project's root.

export DESIGN_NAME = ulox_parity
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath block/rtl/ulox_parity.sv)
export SDC_FILE = $(abspath block/constraint.sdc)

# The flow adds a buf_2 at each port after the floorplan, which takes the core to about 57 %.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# The stock straps are 27 um apart, wider than this core, so pdngen would stop (PDN-0185).
export PDN_TCL = $(abspath build/platform/kit/pdn.tcl)

# Like for like: the kit cells of the families' functions and drives alone (`make platform` writes the list)
include $(abspath build/platform/kit/dont_use.mk)
