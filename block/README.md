# The block

The library's routed block is ulox_parity, the parity of a 16-bit word, placed and routed with every
row cell of the library. It is the block that signoff's routed check reads (`[routed]` in
`signoff/ulox.toml`): the check requires that it uses each row cell as now drawn, and that its GDS
passes the kit's DRC in Magic and KLayout and LVS.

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

ABC cannot map a library of XOR2, XNOR2 and INV cells alone, so the routed block is the structural
netlist `ulox_block_all.v`. Its module is named ulox_parity, after the RTL's top, and ulox_block_all
names only the file and the run folder. The tree's levels are split across the three XOR2 and XNOR2
topologies:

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

## Running the flow

    make block

`make block` first runs `make platform`, then OpenROAD-flow-scripts with `block/all.mk` on one
worker a core (`NUM_CORES` from `nproc`). The run folder is `build/block/all`, which `make block`
empties first, and the final views are in `build/block/all/results/ulox7t/ulox_parity/base/`
(`6_final.odb`, `6_final.gds`). `make test` runs `make block` before `signoff run`.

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

## Steps left out

The library has no buffer, tie cell, clock buffer or diode yet, so the flow cannot repair or buffer:

| step | setting | reason |
|---|---|---|
| timing repair in the floorplan | REMOVE_ABC_BUFFERS=1 | `repair_timing` stops with RSZ-0022 (no buffers found); `remove_buffers` finds no buffer in the netlist |
| tie fan-out repair | SKIP_REPAIR_TIE_FANOUT=1 | the netlist has no constant and the library no tie cell |
| port buffers | DONT_BUFFER_PORTS=1 | the netlist's own inverters buffer the ports |
| timing-driven placement | GPL_TIMING_DRIVEN=0 | it runs `remove_buffers` and a virtual `repair_design`, which needs a buffer cell |
| resize (`repair_design`) | no-op `block/flow/resize.tcl` | it needs a buffer cell |
| clock tree | no-op `block/flow/cts.tcl` | the clock is virtual |
| timing repair after the clock tree | SKIP_CTS_REPAIR_TIMING=1 | it needs a buffer cell |
| timing repair after global routing | SKIP_INCREMENTAL_REPAIR=1 | it needs a buffer cell |
| antenna repair | SKIP_ANTENNA_REPAIR=1, SKIP_ANTENNA_REPAIR_POST_DRT=1 | the library has no diode cell; the kind-block sign-off checks antennas |

After the power grid, `block/flow/keep.tcl` marks every instance dont_touch. It is set after the
grid because `global_connect` skips the power pins of a dont_touch instance.

## Taps

The tapcell distance is 14 um (the template page), and tapcell puts in-row taps twice that apart,
27.6 um. In the run below the core's rows are 18.4 um long, so no row holds two taps. tapcell placed
four taps, one in each R0 row, 13.8 um from the core's left edge. Each MX row shares its n-well with
the R0 row below it and its p-well with the R0 row above it.

## Results

`make block` at commit 6c9f42a on 8 cores:

| figure | value |
|---|---|
| instances of the netlist | 32 (17 ulox_inv_1, 5 each of the three XOR2 and XNOR2 cells) |
| taps and fillers | 4 taps and 110 fillers, all ulox_tap |
| core | 18.4 x 16.66 um, 7 rows, 306.544 um2 |
| utilisation | 59.3 % of the core for the netlist's cells, 60.7 % with the taps |
| detailed route | 0 violations |
| wall time | 58 s |

The netlist's cells cover 17 x 3.2844 + 10 x 7.6636 + 5 x 9.8532 = 181.737 um2 by their LEF
sizes, which is the instance area that the floorplan reports.

signoff's routed check on that block passed every item: the uses of the five cells, LVS (184
devices match) and DRC in Magic and KLayout.
