# Settings of every Ulox variant of the block
# all.mk, aoi.mk and tg.mk include this file after their netlist.

export DESIGN_NAME = ulox_parity
export PLATFORM = ulox7t
export PLATFORM_DIR = $(abspath build/platform/ulox7t)
export SCRIPTS_DIR = $(abspath build/platform/scripts)

export SDC_FILE = $(abspath block/constraint.sdc)

# The kit's Liberty holds the driver cell that the constraints name, and none of its cells is used.
export ADDITIONAL_LIBS = $(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export DONT_USE_CELLS = sky130_fd_sc_hd__*

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# Steps left out until the library has a buffer, tie cells and a diode (block/README.md)
export GPL_TIMING_DRIVEN = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
