# A kit configuration that names a cell the kit's CDL lacks (the made-up sky130_fd_sc_hd__nokit_1);
# `python -m ulox.char kit` must fail on it and name it before it simulates anything.
kind = "cells"
kit = "sky130"
name = "kit"

[library]
cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nokit_1"]
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
schematic = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
lef = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"]
