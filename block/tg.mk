# ulox_parity on the TG family
# `make block FAMILY=tg` maps the RTL with block/map/tg.v and runs OpenROAD-flow-scripts with this file.

export SYNTH_NETLIST_FILES = $(abspath build/block/tg/map/ulox_parity.v)
include $(abspath block/ulox.mk)
