# Ulox platform for OpenROAD-flow-scripts
# Staged into build/platform/@PLATFORM@ by `make platform` (ulox/platform.py), which fills in the
# names between @ signs.

export PROCESS = 130

# Technology and cells
export TECH_LEF = $(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/@SITE@.lef
export ADDITIONAL_LEFS += @CELL_LEFS@
export LIB_FILES = $(PLATFORM_DIR)/lib/@LIBERTY@ $(ADDITIONAL_LIBS)
export GDS_FILES = @CELL_GDS@ $(ADDITIONAL_GDS)

export FILL_CELLS ?= @FILL_CELLS@

# Synthesis
export ABC_DRIVER_CELL = ulox_inv_1
export ABC_LOAD_IN_FF = 5

# Floorplan
export PLACE_SITE = @SITE@
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = @TAP_CELL@
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# Place
export PLACE_DENSITY ?= 0.60

# Route
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# Layout views
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sky130hd.lyt
export FILL_CONFIG = $(PLATFORM_DIR)/fill.json
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# Power
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
