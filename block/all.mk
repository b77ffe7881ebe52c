# ulox_parity on every row cell (the library's routed block)
# `make block` runs OpenROAD-flow-scripts with this file from the project's root.

export SYNTH_NETLIST_FILES = $(abspath block/ulox_block_all.v)
include $(abspath block/ulox.mk)

# Keep the structural netlist as written
export POST_PDN_TCL = $(abspath block/flow/keep.tcl)
