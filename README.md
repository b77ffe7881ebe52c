# Ulox

Ulox is a SKY130 standard-cell library on a 2.38 um row: 7 tracks of 0.34 um, SITE ulox_7t of
0.46 x 2.38 um. It exists to compare XOR2 and XNOR2 topologies after extraction, beside the kit's
sky130_fd_sc_hd__xor2_1 and sky130_fd_sc_hd__xnor2_1, and to give datapaths denser rows.

## Commands

Each command does all its own set-up on a fresh machine (it makes `.venv` with python3.11 and
installs the pinned packages of `pyproject.toml` into it):

    make          # the main job: builds the library (venv, GDS, LEF, extraction)
    make test     # the tests and the sign-off

`make test` runs, in order: `check-tools`, `venv`, `unit` (pytest), `gds`, `tap-corner`, `lef`,
`extract`, then `signoff run signoff/ulox.toml`, and prints the rows of `signoff/pending` after
signoff's verdict.
It fails when pytest fails or when signoff says FAIL or ERROR. `make clean` removes `build/`.

## Tools

`make check-tools` names each one that is missing:

- python3.11 (for `.venv` and the `ulox` package)
- Magic (LEF, and signoff's extraction, DRC and LVS)
- Netgen (signoff's LVS)
- KLayout (signoff's DRC)
- ngspice (signoff's simulations)
- Yosys and OpenSTA (`sta`) (signoff reads the Liberty files with them)
- OpenROAD (signoff's routed block)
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
the built ones. Each cell's schematic (`cells/CELL/CELL.cdl`) and Verilog (`cells/CELL/CELL.v`) are
source files, written apart from the layout.

The cells so far are ulox_inv_1 (Y = !A) and ulox_tap, the well tap. You can find their sizes in
their LEF views and their transistor widths on the template page.

Two more targets can be run by themselves:

    make tap-corner       # signoff's DRC of an array of taps and inverters across both rails
    make flexcell-probe   # c4m-flexcell's own cells at 2.38 um, written to doc/flexcell-probe.md

signoff's abutment check pairs cells, so `make tap-corner` builds the corner where a tap and a row
cell sit diagonally across a shared rail (tests/cases/tap_corner/), and `make test` runs it. The
flexcell probe takes about 2 minutes and is not part of `make test`. Its page records why the cells are drawn with gdstk and
not with c4m-flexcell's generator.

Open items stand in `signoff/pending`, one row each. The answers to the design reviews, with the
test or run that covers each finding, are in `doc/design_review.rst`.
