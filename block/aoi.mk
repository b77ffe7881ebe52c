# ulox_parity on the AOI family
# `make block FAMILY=aoi` maps the RTL with block/map/aoi.v and runs OpenROAD-flow-scripts with this file.

export SYNTH_NETLIST_FILES = $(abspath build/block/aoi/map/ulox_parity.v)
include $(abspath block/ulox.mk)
