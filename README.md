# Ulox

Ulox is a SKY130 standard-cell library on a 2.38 um row: 7 tracks of 0.34 um, SITE ulox_7t of
0.46 x 2.38 um. It exists to compare XOR2 and XNOR2 topologies after extraction, beside the kit's
sky130_fd_sc_hd__xor2_1 and sky130_fd_sc_hd__xnor2_1, and to give datapaths denser rows.

## Commands

Each command does all its own set-up on a fresh machine (it makes `.venv` with python3.11 and
installs the pinned packages of `pyproject.toml` into it):

    make          # the main job: builds the library (venv, GDS, LEF, extraction, Liberty, Verilog)
    make test     # the tests and the sign-off

`make test` runs, in order: `check-tools`, `venv`, `unit` (pytest), `gds`, `tap-corner`, `lef`,
`pin-access`, `extract`, `lib`, `kitlib`, `verilog`, `blocks`, `registers`, then `signoff run
signoff/ulox.toml`, `signoff run signoff/block.toml` for each variant of the block (the families
all, kit, aoi and tg, and kit_own), `report` and `ranking`. It prints the time of each step and, after the last verdict, the rows of
`signoff/pending`. It fails when pytest fails, when any signoff run says FAIL or ERROR, or when the
block report or the ranking cannot be written or a cross-check of the ranking misses. `make clean` removes `build/`.

## Tools

`make check-tools` names each one that is missing:

- python3.11 (for `.venv` and the `ulox` package)
- Magic (LEF, and signoff's extraction, DRC and LVS)
- Netgen (signoff's LVS)
- KLayout (signoff's DRC)
- ngspice (signoff's simulations)
- Yosys and OpenSTA (`sta`) (signoff reads the Liberty files with them, and so do the tests)
- Icarus Verilog (`iverilog`), which the specify tests compile with
- OpenROAD (the pin-access sweep, the block's flow, and signoff's routed check)
- OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), which places and routes the
  block on a platform staged from its sky130hd, and whose sky130hd tracks the pin-access sweep uses
- `/usr/bin/time` (Debian's `time`), with which OpenROAD-flow-scripts times its steps
- the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`; `$PDK` is `sky130A`)
- `signoff`, the machine's sign-off command

## Sign-off

The last line that `signoff` prints is its verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that all that failed stands in `signoff/pending`, one row each; `make test`
prints those rows after the verdict. `SIGNOFF FAIL` and `SIGNOFF ERROR` fail `make test`.

## What is built

The library is drawn on a template that `ulox/template.py` derives from the kit's rules: the row,
rails, tracks, pin stripes, wells, implants and tap spacing. `make docs` writes the template page,
`doc/template.md`, which gives each number with the rule it comes from.

Each cell is described in `ulox/cells/` and drawn by `ulox/layout/`, which writes
`build/gds/CELL.gds` with gdstk. `make lef` makes the LEF from that GDS with Magic and stops when
Magic's log reports an error in reading the GDS. `make views` copies the built LEF into the
committed `cells/CELL/CELL.lef` and `lef/ulox_7t.lef`, which signoff's rebuilt check holds equal to
the built ones. Each cell's schematic (`cells/CELL/CELL.cdl`) is a source file, written apart from
the layout, and so is the function in its Verilog (`cells/CELL/CELL.v`).

## Pin access

signoff's cell checks never place a cell, so `make pin-access` checks that a router can reach every
signal pin. For each row cell of `signoff/ulox.toml` it places one instance at each of the 17
offsets of a 0.46 um site against the 0.34 um met1 tracks, in R0, MX, MY and R180, and runs
OpenROAD's `pin_access` with the kit's technology LEF (`sky130_fd_sc_hd__nom.tlef`), the built
cell and site LEF, and the tracks of `$FLOW_HOME/platforms/sky130hd/make_tracks.tcl`, routing on
met1 to met5. Each cell runs in its own folder, `build/pin_access/CELL/`, which keeps the DEF, the
script and OpenROAD's log.

The sweep fails, naming cell, pin, orientation and offset, when a signal pin has no access point.
It also fails when OpenROAD is missing or stops, when a LEF is missing or garbled or lacks the
cell, and when OpenROAD prints a line that the sweep cannot read. You can sweep some cells alone:

    .venv/bin/python -m ulox.pin_access ulox_xor2_tg_1 ulox_xnor2_oai_1

The layout generator has a rule of its own for the same fault. Every pin's net must keep an mcon
landing whose met1 lies at m1.2 or more from other nets' met1: an mcon that the cell already has,
or one that fits on the net's li1 where an li1 track (x = 0.23 + 0.46 i um) crosses a track that
the pin spans.

## Characterisation

`make lib` characterises every cell of `signoff/ulox.toml` at four corners and writes
`build/lib/ulox__CORNER.lib` for each. The two locked corners of `signoff/ulox.limits.toml` come
first. The block's sign-off also times the block at the kit's tt_025C_1v80 and ff_n40C_1v95, so
`signoff/ulox.toml` adds those two as [[corner]] entries with their process, vdd and temp, and
signoff's liberty, logic and arcs checks judge their Liberty as well.

| corner | process | vdd | temp | Liberty |
|---|---|---|---|---|
| tt_027C_1v80 (locked) | tt | 1.80 V | 27 C | `lib/ulox__tt_027C_1v80.lib` |
| ss_100C_1v60 (locked) | ss | 1.60 V | 100 C | `lib/ulox__ss_100C_1v60.lib` |
| tt_025C_1v80 | tt | 1.80 V | 25 C | `lib/ulox__tt_025C_1v80.lib` |
| ff_n40C_1v95 | ff | 1.95 V | -40 C | `lib/ulox__ff_n40C_1v95.lib` |

These four corners are the only conditions characterised. Slow silicon at -40 C is slower than
at ss_100C_1v60, and a design that must work there needs margin beyond the ss_100C_1v60 Liberty.

A corner must be named as the kit names it from its process, vdd and temp, and no name may be given
twice, or else `make lib` stops before it simulates anything. The characteriser simulates the
netlist that `signoff extract` writes (`build/extracted/CELL.spice`) with the kit's models
(`libs.tech/combined/sky130.lib.spice`, the section of the corner's process). Each cell and corner
is one ngspice deck, run in its own folder under `build/char/`, and the decks share a pool of one
worker a core. `make lib` prints the CPU seconds of each deck.

`make kitlib` runs the same characteriser, grid and decks on the kit's cells of `signoff/kit.toml`
(inv_1, buf_2, nand2_1, nor2_1, xor2_1, xor2_2 and xnor2_1, extracted by `make extract` from the
kit's GDS) at the block's three corners, into `build/kitlib/sky130_fd_sc_hd_ulox__CORNER.lib`, so
that the block compares the library with the kit through one characteriser. Those files are built,
never committed.

| figure | how it is measured |
|---|---|
| delay | input 50 % to output 50 % |
| transition | output 20 % to 80 % |
| input edge | a straight ramp whose 20 to 80 % time is the table's index |
| grid | 7 input slews, 0.01 to 1.5 ns; 7 loads, 0.5 to 80 fF at drive 1 and twice those at drive 2 |
| print step | 5 ps, which also bounds ngspice's internal step |
| pin capacitance | charge that the input's source moves over its swing, at the specify entry below |
| internal energy | energy from the supplies, less leakage, less the load's C V^2 when the output rises |
| leakage | operating point in every input state at gmin 1e-15; cell_leakage_power is their mean |
| max_capacitance | the largest load of the grid |

An input that the output follows with both senses (an XOR2 input) has a timing group for each side
state, with its `when` and `sdf_cond`. Where one group covers several side states of the same
sense, each table entry is the slowest of them. A failed measurement or an ngspice error stops the
run and names the deck and the line of the job it came in.

The characteriser also runs by itself on any extracted netlist, a kit cell's too:

    .venv/bin/python -m ulox.char cell build/extracted/sky130_fd_sc_hd__xor2_1.spice \
        --cell sky130_fd_sc_hd__xor2_1 --function "X=A^B" --corner ss,1.6,100 --out xor2_ss.lib

`make verilog` writes each cell's Verilog to `build/verilog/CELL.v` with a specify block taken from
the Liberty of the locked tt corner, tt_027C_1v80. Each delay is the cell_rise or cell_fall value at input slew 0.05313 ns and load
0.0064 pF (the third slew and fourth load of the grid), and the file says so. `make views` copies
the built LEF, Verilog and Liberty into `cells/`, `lef/` and `lib/`, where signoff's rebuilt check
holds them equal to the built ones (Liberty figures within 1 %).

The tests read the Liberty files back with liberty-parser 0.0.29 from PyPI (`liberty.parser`).

## Inverter bench

signoff runs `ulox/study/inverter.py` as its [[bench]] `inverter` at all four corners. It measures
the energy per input cycle of ulox_inv_1 at 1.8 V and 1.2 V, whatever the corner's supply, and the
locked spec rows `inv_dE_1v8` and `inv_dE_1v2` hold E(20 fF) - E(10 fF) within 10 % of C·V² of
10 fF. Fault F1 (`tests/faults/rising_half.patch`) makes the bench count half the cycle, and
signoff's faults check requires both rows to fail with it. `doc/inverter.md` describes the bench and
gives its figures beside the published ones.

To run the bench alone at one corner:

    signoff sim signoff/ulox.toml inverter --corner tt_027C_1v80

## The study

signoff runs `ulox/study/xor.py` as its [[bench]] `study` at tt_027C_1v80 and ss_100C_1v60. In one
ngspice session a corner it measures every XOR2 and XNOR2 cell of the library beside the kit's
sky130_fd_sc_hd__xor2_1 and sky130_fd_sc_hd__xnor2_1, all extracted by signoff the same way: the
delay of each of the 8 arcs with 50 ps and 1 ns edges into 10 fF, the energy per input cycle into
10 fF and with no load, the short-circuit share, the input capacitance and the leakage of each input
state. `make ranking` then writes `reports/ranking.md` from that run, ranking the cells by their
slowest arc at each corner, and compares the delays, leakage and input capacitance with the
library's Liberty (the kit's cells with `build/kitlib` at ss_100C_1v60) and the energy with C·V².
`doc/study.md` describes the method and its caveats and
gives the ranking.

    signoff sim signoff/ulox.toml study --corner ss_100C_1v60    # the bench alone at one corner
    make ranking                                                 # reports/ranking.md

`make extract` also extracts the kit's cells of the study, and the rest of the kit's like-for-like
set, into `build/extracted/` through `signoff/kit.toml`, a configuration that `signoff extract` alone
reads.

## Cells

The cells so far are:

| cell | function | sites | page |
|---|---|---|---|
| ulox_inv_1 | Y = !A | 3 | transistor widths on the template page |
| ulox_tap | well tap | 1 | the template page |
| ulox_xor2_tg_1 | Y = A ^ B, transmission gates | 9 | doc/cells/ulox_xor2_tg_1.md, doc/tg-floorplan.md |
| ulox_xor2_aoi_1 | Y = A ^ B, NOR2 into AOI21 | 7 | doc/cells/ulox_xor2_aoi_1.md |
| ulox_xnor2_oai_1 | Y = !(A ^ B), NAND2 into OAI21 | 7 | doc/cells/ulox_xnor2_oai_1.md |

ulox_xor2_tg_1 misses the 7-site goal of the specification; `signoff/pending` gives its area. The
floor-plan search behind it runs as `.venv/bin/python -m ulox.study.tg_floorplan` (about 12 s).
Fault F3 (`tests/faults/swap_tg_ab_*.patch`) exchanges its A and B in the schematic, and
signoff's faults check requires LVS to fail with each. Fault F2 (`tests/faults/cut_aoi_inner.patch`)
removes the met1 of ulox_xor2_aoi_1's pull-up inner node, and LVS and the logic check must both fail.
`.venv/bin/python -m ulox.study.pullup_order` repeats the schematic runs of the two AOI21 pull-up
orders.

Two more targets can be run by themselves:

    make tap-corner       # signoff's DRC of an array of taps and inverters across both rails
    make flexcell-probe   # c4m-flexcell's own cells at 2.38 um, written to doc/flexcell-probe.md

signoff's abutment check pairs cells, so `make tap-corner` builds the corner where a tap and a row
cell sit diagonally across a shared rail (tests/cases/tap_corner/), and `make test` runs it. The
flexcell probe takes about 2 minutes and is not part of `make test`. Its page records why the cells are drawn with gdstk and
not with c4m-flexcell's generator.

## The block

signoff's cell checks never place a cell, so the library is also judged by a block: ulox_parity, a
16-bit parity tree, placed and routed by OpenROAD-flow-scripts. Its all variant uses every row
cell, and signoff's routed check requires that its GDS passes the kit's DRC in Magic and KLayout
and LVS. The aoi and tg variants map the RTL onto one XOR2 family each, and the kit variant is the
same RTL on the kit's own cells. Each variant is signed off as kind block, with the RTL, a
testbench and timing at the kit's three corners. A fifth sign-off, kit_own, times the kit
variant's layout with `build/kitlib`, and `reports/block.md` compares every family with it, the
kit variant's figures beside.

    make platform            # stages the flow's platform, build/platform/ulox7t
    make block               # places and routes the all variant in build/block/all (about a minute)
    make block FAMILY=aoi    # the aoi family, mapped by `make map` first (also tg and kit)
    make blocks              # every variant: all, kit, aoi and tg
    make registers           # each variant's final netlist holds no flip-flop or latch
    signoff run signoff/block.toml -D family=kit
    signoff run signoff/block.toml -D family=kit_own    # needs `make kitlib`
    make report              # reports/block.md from the five sign-off runs

`block/README.md` describes the variants, the platform, the flow's steps that the library cannot
serve yet, the sign-off and the block's figures.

Open items stand in `signoff/pending`, one row each. The answers to the design reviews, with the
test or run that covers each finding, are in `doc/design_review.rst`.
