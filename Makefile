# Ulox: build, unit tests and sign-off of the SKY130 cell library. Plain GNU Make.
# `make` builds the library (venv, GDS, LEF, extraction, Liberty, Verilog); `make test` runs the tests
# and the sign-off.

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow

VENV := .venv
PY := $(VENV)/bin/python
# Written once the install has finished; the venv is made anew when pyproject.toml changes.
STAMP := $(VENV)/.ulox-installed
SIGNOFF_CONFIG := signoff/ulox.toml
KIT_CONFIG := signoff/kit.toml
BLOCK_CONFIG := signoff/block.toml
PENDING := signoff/pending

# What check-tools requires on PATH, and what each tool is for.
TOOLS := python3.11 magic netgen klayout ngspice stdbuf yosys openroad sta iverilog time signoff
why.python3.11 := Python 3.11, for .venv and the ulox package
why.magic := Magic 8.3, used for LEF and by signoff
why.netgen := Netgen 1.5, used by signoff for LVS
why.klayout := KLayout 0.30, used by signoff for DRC
why.ngspice := ngspice 45, used by the characteriser and by signoff to simulate cells
why.stdbuf := coreutils stdbuf, which line-buffers ngspice's output for the characteriser
why.yosys := Yosys, used by signoff and the tests to read Liberty
why.openroad := OpenROAD, used by the pin-access sweep, the block's flow and signoff's routed check
why.sta := OpenSTA, used by signoff and the tests to read Liberty
why.iverilog := Icarus Verilog, used by the tests to compile the specify blocks
why.time := Debian's time, with which OpenROAD-flow-scripts times each step of the block
why.signoff := the machine's sign-off command

# The steps of `make test` before the sign-off, in this order.
TEST_STEPS := check-tools venv unit gds tap-corner lef pin-access extract lib kitlib verilog blocks registers

MAKEFLAGS += --no-print-directory
# Steps run one after another, in the order named, even under -j.
.NOTPARALLEL:
.DEFAULT_GOAL := all
.PHONY: all venv gds lef pin-access docs views extract lib kitlib verilog platform map block blocks flow registers unit signoff report ranking test check-tools flexcell-probe tap-corner clean

all: venv gds lef extract lib verilog

venv: $(STAMP)

$(STAMP): pyproject.toml
	rm -rf $(VENV)
	python3.11 -m venv $(VENV)
	$(PY) -m pip install -e .
	touch $@

gds: $(STAMP)
	$(PY) -m ulox.build gds

lef: $(STAMP)
	$(PY) -m ulox.build lef

# Places every row cell at each met1 offset in four orientations and runs OpenROAD's pin_access
# on the built LEF; fails on any signal pin without an access point.
pin-access: $(STAMP)
	$(PY) -m ulox.pin_access

docs: $(STAMP)
	$(PY) -m ulox.build docs

views: $(STAMP)
	$(PY) -m ulox.build views

# The library's cells, then the kit's cells that the project measures beside them (signoff/kit.toml)
extract:
	signoff extract $(SIGNOFF_CONFIG)
	signoff extract $(KIT_CONFIG)

# Characterises every cell at the locked corners and those that signoff/ulox.toml adds into
# build/lib, with one ngspice worker a core; prints the CPU seconds of each cell and corner.
lib: $(STAMP)
	$(PY) -m ulox.char library

# The kit's cells of signoff/kit.toml characterised by the library's characteriser, its grid and
# decks unchanged, at each corner whose Liberty a block sign-off reads from build/kitlib, into
# build/kitlib/sky130_fd_sc_hd_ulox__CORNER.lib; one pool of ngspice workers as in `make lib`.
kitlib: $(STAMP)
	$(PY) -m ulox.char kit

# Each cell's Verilog with its specify block from the tt_027C_1v80 Liberty, into build/verilog.
verilog: $(STAMP)
	$(PY) -m ulox.build verilog

# Stages the flow's platform, build/platform/ulox7t, from sky130hd with the library's views, and
# the flow's scripts with the resize and clock tree steps left out.
platform: $(STAMP)
	$(PY) -m ulox.platform

# Places and routes ulox_parity with OpenROAD-flow-scripts: FAMILY=all (the default) on every row
# cell (block/ulox_block_all.v), FAMILY=aoi or tg on one family's cells (`make map`), FAMILY=kit on
# stock sky130hd from the RTL; `make blocks` runs every family. block/README.md names the steps left
# out. The flow runs on BLOCK_CORES threads whatever the machine, so that the layout, and the
# figures that runs/signoff.csv records, are the same on 2 cores and on 8.
FAMILY ?= all
FAMILIES := all kit aoi tg
MAPPED_FAMILIES := aoi tg
# The block's sign-offs: every family, and kit_own, the kit family's layout timed with build/kitlib,
# which has no flow of its own
VARIANTS := $(FAMILIES) kit_own
BLOCK_CORES := 2
DESIGN_JSON := designs/ulox_parity.json
block: platform
	@$(MAKE) flow FAMILY=$(FAMILY)

blocks: platform
	@for f in $(FAMILIES); do $(MAKE) flow FAMILY=$$f || exit $$?; done

flow:
	@case " $(FAMILIES) " in *" $(FAMILY) "*) ;; *) echo "flow: FAMILY=$(FAMILY) is none of $(FAMILIES)" >&2; exit 1;; esac
	rm -rf build/block/$(FAMILY)
	@case " $(MAPPED_FAMILIES) " in *" $(FAMILY) "*) $(MAKE) map FAMILY=$(FAMILY);; esac
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/$(FAMILY).mk) \
	  WORK_HOME=$(abspath build/block/$(FAMILY)) NUM_CORES=$(BLOCK_CORES)

# Maps the design's RTL onto one family's cells with Yosys (block/map/FAMILY.v), with an inverter at
# each port, into the netlist that the flow takes. Yosys's abc can hang where TMPDIR is long and
# TERM is unset, so it runs with TMPDIR=/tmp.
map:
	@case " $(MAPPED_FAMILIES) " in *" $(FAMILY) "*) ;; *) echo "map: FAMILY=$(FAMILY) is none of $(MAPPED_FAMILIES)" >&2; exit 1;; esac
	mkdir -p build/block/$(FAMILY)/map
	DESIGN=$(DESIGN_JSON) MAP=block/map/$(FAMILY).v LIBERTY=lib/ulox__tt_027C_1v80.lib \
	  OUT=build/block/$(FAMILY)/map/ulox_parity.v TMPDIR=/tmp \
	  yosys -q -l build/block/$(FAMILY)/map/yosys.log -c block/map/map.tcl
	@cat build/block/$(FAMILY)/map/ulox_parity.stat

# signoff's crossings check cannot judge a block with no register, so this stands in: each family's
# final netlist must hold no flip-flop or latch.
KIT_LIB_DIR = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib
flow_platform.all := ulox7t
flow_platform.kit := sky130hd
flow_platform.aoi := ulox7t
flow_platform.tg := ulox7t
liberty.all = lib/ulox__tt_025C_1v80.lib $(KIT_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
liberty.aoi = $(liberty.all)
liberty.tg = $(liberty.all)
liberty.kit = $(KIT_LIB_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
registers: $(STAMP)
	$(foreach f,$(FAMILIES),$(PY) -m ulox.registers build/block/$(f)/results/$(flow_platform.$(f))/ulox_parity/base/6_final.v \
	  $(addprefix --liberty ,$(liberty.$(f))) && ) true

# Repeats the trial of c4m-flexcell's own cells at 2.38 um and writes doc/flexcell-probe.md
# (about 2 minutes; not part of `make test`).
flexcell-probe: $(STAMP)
	$(PY) -m ulox.study.flexcell_probe

# Builds the tap corner array from build/gds and runs its DRC alone. The verdict is PARTIAL
# (exit 0) when the DRC passes, and FAIL (exit 1) stops make.
tap-corner: $(STAMP)
	$(PY) -m ulox.array tests/cases/tap_corner/rows.txt build/tap_corner/tap_corner.gds
	signoff run tests/cases/tap_corner/tap_corner.toml --only drc

unit: $(STAMP)
	$(PY) -m pytest -q tests

# The library's sign-off, then the block's for each variant and, when every run passed or is open,
# the block report and the study's ranking. Each signoff run prints its verdict last, and the rows
# of signoff/pending follow them all. Exits with the worst status (0 PASS or OPEN, 1 FAIL or a failed
# report, 2 ERROR); make itself then exits 2 for any non-zero.
signoff:
	@status=0; \
	run() { \
	  t0=$$(date +%s); rc=0; signoff run "$$@" || rc=$$?; \
	  echo "signoff: signoff run $$* took $$(( $$(date +%s) - t0 )) s, exit $$rc"; \
	  if [ $$rc -gt $$status ]; then status=$$rc; fi; \
	}; \
	run $(SIGNOFF_CONFIG); \
	for v in $(VARIANTS); do run $(BLOCK_CONFIG) -D family=$$v; done; \
	if [ $$status -eq 0 ]; then $(MAKE) report || status=1; $(MAKE) ranking || status=1; fi; \
	if [ -f $(PENDING) ]; then \
	  rows=$$(grep -v -E '^[[:space:]]*(#|$$)' $(PENDING) || true); \
	  n=$$(printf '%s' "$$rows" | grep -c . || true); \
	  echo "$(PENDING): $$n open rows"; \
	  if [ -n "$$rows" ]; then printf '%s\n' "$$rows"; fi; \
	else \
	  echo "$(PENDING): no such file, so no open rows"; \
	fi; \
	exit $$status

# reports/block.md from the block's sign-off runs: slack at each corner, worst paths, areas
report: $(STAMP)
	$(PY) -m ulox.block_report $(VARIANTS)

# reports/ranking.md from the study's runs in the library's sign-off, with its cross-checks against
# the library's Liberty and, for the kit's cells, build/kitlib
ranking: $(STAMP)
	$(PY) -m ulox.study.rank

# Each step in order, timed; the first that fails stops the test before the sign-off.
test:
	@for s in $(TEST_STEPS); do \
	  t0=$$(date +%s); \
	  if $(MAKE) $$s; then \
	    echo "test: step $$s $$(( $$(date +%s) - t0 )) s"; \
	  else \
	    rc=$$?; echo "test: step $$s failed after $$(( $$(date +%s) - t0 )) s; sign-off not run" >&2; exit $$rc; \
	  fi; \
	done
	@$(MAKE) signoff

check-tools:
	@fail=0; \
	$(foreach t,$(TOOLS),if ! command -v $(t) >/dev/null 2>&1; then echo "check-tools: $(t) not found on PATH ($(why.$(t)))" >&2; fail=1; fi;) \
	if command -v python3.11 >/dev/null 2>&1 && ! python3.11 -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' >/dev/null 2>&1; then \
	  echo "check-tools: python3.11 on PATH does not run Python 3.11 ($(why.python3.11))" >&2; fail=1; \
	fi; \
	if [ ! -d "$(PDK_ROOT)/$(PDK)" ]; then \
	  echo "check-tools: $(PDK_ROOT)/$(PDK) not found (the sky130A kit; set PDK_ROOT to the folder that holds it)" >&2; fail=1; \
	fi; \
	if [ ! -f "$(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl" ]; then \
	  echo "check-tools: $(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl not found (OpenROAD-flow-scripts, whose tracks the pin-access sweep uses; set FLOW_HOME)" >&2; fail=1; \
	fi; \
	if [ ! -f "$(FLOW_HOME)/Makefile" ]; then \
	  echo "check-tools: $(FLOW_HOME)/Makefile not found (OpenROAD-flow-scripts, which places and routes the block; set FLOW_HOME)" >&2; fail=1; \
	fi; \
	if [ $$fail -ne 0 ]; then echo "check-tools: failed; install what is named above" >&2; exit 1; fi; \
	echo "check-tools: $(words $(TOOLS)) tools on PATH ($(TOOLS)) and $(PDK_ROOT)/$(PDK)"

clean:
	rm -rf build
