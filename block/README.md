# The block

The block is ulox_parity, the parity of a 16-bit word. It is built in several variants, called
families, and each is signed off by signoff as kind block (`signoff/block.toml`), against the
RTL, its testbench and the constraints of `block/constraint.sdc`. A fifth sign-off, kit_own, times
the kit family's layout with the project's own characterisation of the kit's cells:

| family | netlist | platform | flow settings |
|---|---|---|---|
| all | `ulox_block_all.v`, a structural netlist with every row cell of the library | ulox7t, staged from sky130hd with the library's views | `all.mk` |
| aoi | the RTL mapped onto ulox_xor2_aoi_1, ulox_xnor2_oai_1 and ulox_inv_1 (`map/aoi.v`) | ulox7t | `aoi.mk` |
| tg | the RTL mapped onto ulox_xor2_tg_1 and ulox_inv_1 (`map/tg.v`) | ulox7t | `tg.mk` |
| kit | the RTL, synthesised by the flow onto the kit's cells | stock sky130hd | `kit.mk` |
| kit_own | the kit family's final views, not rerun | stock sky130hd | none: it has no flow |

The aoi and tg families compare the two XOR2 topologies in the same block. The reference for every
family is kit_own, which is timed by the same characteriser as the Ulox cells; the kit variant,
timed with the kit's own Liberty, stands beside it (see "The kit timed like for like" below). The
three Ulox variants share the settings of `ulox.mk`.

The all variant is also the library's routed block, which signoff's routed check reads
(`[routed]` in `signoff/ulox.toml`). That check requires that the block uses each row cell as now
drawn, and that its GDS passes the kit's DRC in Magic and KLayout and LVS.

## RTL

| file | module | ports |
|---|---|---|
| rtl/ulox_parity.sv | ulox_parity | d[15:0] in, parity out (the parity of d) |
| rtl/ulox_block.sv | ulox_block | a[7:0], b[7:0], d[15:0] in, eq and parity out |

Both are combinational and are read with Yosys's `read_slang`. ulox_block adds an 8-bit equality
comparator to the parity tree, and is placed once the library has ulox_nand2_1 and ulox_nor2_1.

## Testbench

The testbench `tb/ulox_parity_tb.sv` (top ulox_parity_tb) places ulox_parity once as `dut` and
compares `parity` with a model of its own, which toggles a bit for every one in the word and so
does not use the reduction operator of the RTL. Each word is held for 1 ns before the comparison,
which is enough for the zero-delay cells of the gate-level runs. The words are applied in this
order:

| phase | words |
|---|---|
| walking ones | 0000, then a single one in each of the 16 bits |
| walking zeros | FFFF, then a single zero in each of the 16 bits |
| single-bit flips | 0000, FFFF, A5C3 and 7B3D, each followed by the word with one of its bits flipped, for every bit |
| random words | 1000 words from a 32-bit xorshift generator that starts from `+seed=` (default 1) |

The testbench prints its count of checks and mismatches after each phase, and the first eight
mismatches as they occur. Its last line is `BENCH PASS`, or `BENCH FAIL` with the number of
mismatches. A watchdog prints `BENCH FAIL` and ends the run if it has not finished after 100 us of
simulated time. The runs and their plusargs are set by the bench entry of `designs/ulox_parity.json`,
which holds a single run (`+seed=1`).

signoff builds the testbench with Verilator and runs it from the root of the repository. To run it
alone, enter:

    signoff run signoff/block.toml --only bench

signoff's coverage and mutant checks use the same runs, and you can run them without a routed
block:

    signoff run signoff/block.toml --only bench,coverage,mutants

The RTL has no procedure or branch, so coverage is measured as toggles of `d` and `parity`.

## Structural netlist

The library's routed block must use every row cell, which no synthesis does by itself, so it is
the structural netlist `ulox_block_all.v`. Its module is named ulox_parity, after the RTL's top,
and ulox_block_all names only the file and the run folder. The tree's levels are split across the
three XOR2 and XNOR2 topologies:

| level | instances | cells |
|---|---|---|
| inputs | in0 to in15 | ulox_inv_1 |
| 1 | l1_0 to l1_7 | 3 ulox_xor2_aoi_1, 2 ulox_xnor2_oai_1, 3 ulox_xor2_tg_1 |
| 2 | l2_0 to l2_3 | 2 ulox_xor2_aoi_1, 1 ulox_xnor2_oai_1, 1 ulox_xor2_tg_1 |
| 3 | l3_0, l3_1 | 1 ulox_xor2_tg_1, 1 ulox_xnor2_oai_1 |
| root | l4_0 | ulox_xnor2_oai_1 |
| output | out0 | ulox_inv_1 |

An inverter at every port serves as the port buffer that the block's sign-off asks for. Sixteen
inverted inputs keep the parity. The tree holds five XNOR2 cells, so its root is the inverted parity,
and the output inverter restores it. The flow's taps and fillers add ulox_tap.

The netlist's equality with rtl/ulox_parity.sv is proved by signoff's rtl check when the block is
signed off as kind block (`signoff/block.toml`). Every routed block (the family blocks too) must be
proved equal to its RTL, ignoring only the constant spare outputs that tie cells drive.

## Family maps

ABC cannot map a library of XOR2, XNOR2 and INV cells alone, because it finds no AND2 or NAND2
cell. The aoi and tg families are therefore mapped by Yosys's own `techmap` before the flow, and
the flow takes the mapped netlist through SYNTH_NETLIST_FILES. `make map FAMILY=aoi` (or tg) runs
`map/map.tcl`, which does the following:

1. It reads the design's RTL (the top and files of `designs/ulox_parity.json`), with the
   library's cells as black boxes.
2. It puts a ulox_inv_1 at every port bit as the port buffer, and a generic inverter beside each
   to keep the function (`map/ports.v`).
3. It runs `synth -flatten`, which folds those generic inverters into the XOR and XNOR gates.
   The parity tree becomes 15 $_XOR_ and $_XNOR_ gates.
4. It maps $_XOR_, $_XNOR_ and $_NOT_ onto the family's cells with the family's techmap file and
   stops if any generic gate is left.

| family | $_XOR_ | $_XNOR_ | $_NOT_ |
|---|---|---|---|
| aoi | ulox_xor2_aoi_1 | ulox_xnor2_oai_1 | ulox_inv_1 |
| tg | ulox_xor2_tg_1 | ulox_xor2_tg_1 and ulox_inv_1 | ulox_inv_1 |

The mapped netlist and Yosys's cell count are in `build/block/FAMILY/map/`. The tg family has no
XNOR2 cell yet, so each XNOR costs it an inverter.

## Running the flow

    make block               # the all variant
    make block FAMILY=aoi    # the aoi family (also tg and kit)
    make blocks              # every family, one after another

`make block` first runs `make platform`, then `make map` for the aoi and tg families, then
OpenROAD-flow-scripts with `block/FAMILY.mk`. The flow always runs on two threads (`BLOCK_CORES`
in the Makefile), so that a machine with more cores builds the same layout and signoff's record
check finds the same figures. The run folder is `build/block/FAMILY`, which is emptied first, and
the final views are in `build/block/FAMILY/results/PLATFORM/ulox_parity/base/` (`6_final.odb`,
`6_final.gds`, `6_final.v`), with PLATFORM ulox7t or sky130hd. `make test` runs `make blocks` before the sign-off.

`make platform` stages the flow's platform in `build/platform/ulox7t`. It copies
`$FLOW_HOME/platforms/sky130hd` with links resolved, removes the kit's cell LEF and GDS, and writes
the templates of `block/platform/` with the numbers of `ulox/template.py`:

| staged file | contents |
|---|---|
| config.mk | the kit's technology LEF, the cells' committed LEF and `lef/ulox_7t.lef`, the tt Liberty of `lib/`, the GDS of `build/gds`, SITE ulox_7t, ulox_tap as tap and filler |
| pdn.tcl | met1 followpins of the rail width (0.48 um) at every row edge, met4 straps every 9.2 um and met5 straps every 10.2 um |
| tapcell.tcl | `tapcell -distance 14`, the tapcell distance of the template page |
| make_tracks.tcl, fastroute.tcl, RC and KLayout files | sky130hd's own |

The met4 and met5 straps are a third of sky130hd's 27 um pitch, because a core narrower than one
pitch gets no strap and pdngen stops (PDN-0185). The kit's Liberty at tt_025C_1v80 is loaded as well,
because the constraints (`block/constraint.sdc`) name its sky130_fd_sc_hd__buf_2 as the ports'
driver. Every kit cell is on the flow's dont-use list, and none has a LEF view in the platform.

It also copies the flow's scripts into `build/platform/scripts`, with `resize.tcl` and `cts.tcl`
replaced by the no-op scripts of `block/flow/`.

## The kit variant

The kit variant is the reference that every family is compared with. The flow synthesises the RTL
with Yosys and ABC and runs every step of stock sky130hd, port buffers, repair and the clock tree
step included. Two settings keep the comparison like for like:

- The kit's cells are limited to the functions and drives that the families will have (inv_1,
  buf_2, nand2_1, nor2_1, xor2_1, xor2_2, xnor2_1 and conb_1), with the flow's tap, fill, decap
  and diode cells. `make platform` writes every other cell of the kit's tt_025C_1v80 Liberty to
  `build/platform/kit/dont_use.mk`, which `kit.mk` includes. xnor2_2 is left out because no family
  has a drive-2 XNOR2.
- The power grid is the library's (`block/platform/pdn.tcl`) with the kit's met1 rail width, which
  `make platform` reads from the stock `pdn.tcl` and writes to `build/platform/kit/pdn.tcl`. The
  stock met4 and met5 straps are 27 um apart, wider than the core, and pdngen would stop
  (PDN-0185).

The flow puts a sky130_fd_sc_hd__buf_2 at each port after the floorplan is sized from the
synthesised netlist, so `kit.mk` asks for 35 % utilisation to end near the all variant's core.

## The kit timed like for like

The kit's own Liberty and the project's characteriser disagree on the same cells, most at the slow
corner (Ulox design review D28), so a ratio between a Ulox family timed with the project's Liberty
and the kit variant timed with the kit's would mix two characterisations. Three steps keep every
ratio to one characteriser:

- `make extract` also extracts the kit's like-for-like cells that have timing arcs (inv_1, buf_2,
  nand2_1, nor2_1, xor2_1, xor2_2 and xnor2_1; conb_1 has no input) from the kit's GDS through
  `signoff/kit.toml`, a configuration that `signoff extract` alone reads.
- `make kitlib` characterises them with the library's characteriser, its grid and decks
  unchanged (`python -m ulox.char kit`), into
  `build/kitlib/sky130_fd_sc_hd_ulox__CORNER.lib`, at each corner whose Liberty a block
  configuration reads from `build/kitlib`: ss_100C_1v60, tt_025C_1v80 and ff_n40C_1v95. It fails,
  naming the cell or corner, when a cell of `signoff/kit.toml` is not in the kit's CDL, when a
  configuration reads a file of `build/kitlib` under another corner's name, or when the library's
  configuration gives no process, vdd and temp for a corner. It is built in CI and not committed.
- Variant kit_own (`signoff/block/kit_own.toml`) signs off the kit variant's final views, as the
  kit flow left them, with those files as each corner's Liberty. It has no flow: the Makefile's
  FAMILIES drive the flows and `make registers`, and VARIANTS (the families and kit_own) drive the
  sign-offs and the report. A kit cell that `build/kitlib` lacks, such as a diode from antenna
  repair or conb_1, would make the kit_own sign-off fail.

The Ulox variants take the ports' driver cell, sky130_fd_sc_hd__buf_2, from the same files, so
every variant of the comparison models the driver alike. `make ranking` checks the kit's xor2_1
and xnor2_1 in `build/kitlib` at ss_100C_1v60 against the study's bench, which simulates the same
extracted netlists: every arc within 5 %, as for the Ulox cells (`reports/ranking.md`).

## Steps left out

The library has no buffer, tie cell, clock buffer or diode yet, so the flow cannot repair or buffer.
`ulox.mk` leaves out these steps for every Ulox variant:

| step | setting | reason |
|---|---|---|
| timing repair in the floorplan | REMOVE_ABC_BUFFERS=1 | `repair_timing` stops with RSZ-0022 (no buffers found); `remove_buffers` finds no buffer in the netlist |
| tie fan-out repair | SKIP_REPAIR_TIE_FANOUT=1 | the netlist has no constant and the library no tie cell |
| port buffers | DONT_BUFFER_PORTS=1 | the netlist's own inverters buffer the ports (in the families, those of `map/ports.v`) |
| timing-driven placement | GPL_TIMING_DRIVEN=0 | it runs `remove_buffers` and a virtual `repair_design`, which needs a buffer cell |
| resize (`repair_design`) | no-op `block/flow/resize.tcl` | it needs a buffer cell |
| clock tree | no-op `block/flow/cts.tcl` | the clock is virtual |
| timing repair after the clock tree | SKIP_CTS_REPAIR_TIMING=1 | it needs a buffer cell |
| timing repair after global routing | SKIP_INCREMENTAL_REPAIR=1 | it needs a buffer cell |
| antenna repair | SKIP_ANTENNA_REPAIR=1, SKIP_ANTENNA_REPAIR_POST_DRT=1 | the library has no diode cell; the kind-block sign-off checks antennas |

In the all variant, `block/flow/keep.tcl` marks every instance dont_touch after the power grid, so
that the structural netlist stays as written. It is set after the grid because `global_connect`
skips the power pins of a dont_touch instance. The families need no such mark, because no step
that could change their netlist runs.

## Taps

The tapcell distance is 14 um (the template page), and tapcell puts in-row taps twice that apart,
27.6 um. The cores of the Ulox variants are 17.9 to 21.2 um wide, so no row holds two taps. In the
all variant tapcell placed four taps, one in each R0 row, 13.8 um from the core's left edge. Each
MX row shares its n-well with the R0 row below it and its p-well with the R0 row above it.

## Sign-off

    signoff run signoff/block.toml -D family=all     # also aoi, tg, kit and kit_own
    make report                                     # reports/block.md from the five runs

`signoff/block.toml` includes the locked limits (`signoff/block.limits.toml`) and the family's
file in `signoff/block/`. The Ulox variants include `signoff/block/ulox.toml` from theirs. The
design, its RTL, testbench and constraints are named in `designs/ulox_parity.json`. signoff proves
the final netlist equal to the RTL, simulates the testbench on the RTL and on both netlists,
extracts parasitics and times the layout at ss_100C_1v60, tt_025C_1v80 and ff_n40C_1v95, and runs
DRC, LVS, antenna, placement, routing, grid, power and IR checks. The Ulox variants give signoff the
library's LEF, GDS and CDL as their platform, and at each corner the library's Liberty with
`build/kitlib/sky130_fd_sc_hd_ulox__CORNER.lib` as extra_lib, because the constraints name the
kit's sky130_fd_sc_hd__buf_2 as the ports' driver. kit_own includes `signoff/block/kit.toml` for the
kit variant's views and gives `build/kitlib` as each corner's Liberty, in place of the kit's.

The record check compares the main figures with `runs/signoff.csv`. After a change that moves
them, run each family with `--record` and commit the file.

The aoi and tg files each add a fault. In a copy of the project a patch of `tests/faults/`
exchanges the family's XOR2 and XNOR2 in its map, so that every gate gives the complement of its
function, and `make block` rebuilds that family. signoff's rtl check must then find the block
unequal to the RTL.

| fault | family | map in the copy | must fail |
|---|---|---|---|
| swap_aoi_map | aoi | $_XOR_ on ulox_xnor2_oai_1, $_XNOR_ on ulox_xor2_aoi_1 | rtl |
| swap_tg_map | tg | the inverter after the XOR2 instead of the XNOR2 | rtl |

signoff's crossings check stops on a design with no register ("no clock of the SDC reaches a
register"), so its item stands in `signoff/pending` as a tool row. In its place, `make registers`
reads each family's `6_final.v` with the Liberty of its cells and fails on any flip-flop or latch
(`python -m ulox.registers`).

## Results

`make report` writes `reports/block.md` from the five sign-off runs: the worst setup slack at each
corner, the core and cell areas, the cell count, the wire length and power, each family's worst-path
arrival against kit_own's with the kit variant's slack beside, the Liberty that timed each run, the
cells of each final netlist, and the worst path at each corner. The page names the commit and the
layout of each run. It fails when a run is missing, did not sign off whole (a verdict other than
PASS or OPEN), lacks a figure, a timing report or a timing script, or when the slack of a timing
report differs from the run's figure. It also fails when a Ulox variant holds a kit cell, when
kit_own times a layout other than the kit variant's, and when kit_own and kit were timed with the
same Liberty.

In the CI run on 2 cores at commit 61c9e18, from which the committed `reports/block.md` comes, every variant ended SIGNOFF OPEN, with
crossings as the only open item, and both family faults were caught. Against kit_own, the worst
path's arrival (from the virtual clock's edge, the input budget included) is:

| family | ss_100C_1v60 | tt_025C_1v80 | ff_n40C_1v95 |
|---|---|---|---|
| aoi | 0.89x | 0.91x | 0.91x |
| all | 0.92x | 0.94x | 0.95x |
| tg | 0.98x | 0.97x | 0.96x |

The aoi family has the most slack of the Ulox variants at every corner, and more than kit_own.
Its worst path at ss_100C_1v60 is six cells
long, a port inverter, five XOR2 and XNOR2 gates and the output inverter, as in the all variant.
The tg family has the least slack of the Ulox variants, because every XNOR of the tree costs it an
inverter after a ulox_xor2_tg_1, so its worst path holds four ulox_xor2_tg_1 and six ulox_inv_1.
The same inverters, and the larger TG cell, give it the largest core.

The cell areas are the LEF sizes of the netlist's cells: ulox_inv_1 is 3.2844 um2, ulox_xor2_aoi_1
and ulox_xnor2_oai_1 are 7.6636 um2, and ulox_xor2_tg_1 is 9.8532 um2. These give the figures
that signoff reports:

| variant | cells | cell area |
|---|---|---|
| all | 17 x 3.2844 + 10 x 7.6636 + 5 x 9.8532 | 181.737 um2 |
| aoi | 17 x 3.2844 + 15 x 7.6636 | 170.789 um2 |
| tg | 26 x 3.2844 + 15 x 9.8532 | 233.192 um2 |

The kit's layout is the same in kit and kit_own, and only the Liberty differs. At ss_100C_1v60 the
kit's own tables make its worst path 1.952 ns long, 13 % longer than the project's characterisation
makes it (1.723 ns), so the kit variant's slack there is 0.748 ns and kit_own's 0.977 ns. At
tt_025C_1v80 the kit's tables are 3 % faster (1.130 ns against 1.165 ns), and at ff_n40C_1v95 15 %
faster (0.777 ns against 0.910 ns). Timed with the kit's Liberty, the kit's worst path is 1.73
times slower at ss_100C_1v60 than at tt_025C_1v80; timed with the project's, it is 1.48 times
slower, close to the all variant's 1.44. So most of the gap that the kit's own Liberty shows
between the corners comes from the two characterisations and not from the cells, and with one
characteriser the all variant's lead over the kit at ss_100C_1v60 is 0.92x of the kit's arrival
where the two Liberty sets gave 0.81x. The Ulox variants' slacks moved by at most 7 ps when their
driver cell came from `build/kitlib` instead of the kit's Liberty.

In every Ulox variant detailed routing ended with 0 violations, and tapcell and the filler step
added only ulox_tap.
