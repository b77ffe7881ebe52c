# Ulox

Ulox is a SKY130 standard-cell library on a 2.38 um row: 7 tracks of 0.34 um, SITE ulox_7t of
0.46 x 2.38 um. It exists to compare XOR2 and XNOR2 topologies after extraction, beside the kit's
sky130_fd_sc_hd__xor2_1 and sky130_fd_sc_hd__xnor2_1, and to give datapaths denser rows.

## Commands

Each command does all its own set-up on a fresh machine (it makes `.venv` with python3.11 and
installs the pinned packages of `pyproject.toml` into it):

    make          # the main job: builds the library (venv, GDS, LEF, extraction)
    make test     # the tests and the sign-off

`make test` runs, in order: `check-tools`, `venv`, `unit` (pytest), `gds`, `lef`, `extract`, then
`signoff run signoff/ulox.toml`, and prints the rows of `signoff/pending` after signoff's verdict.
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

- The template (row, rails, tracks, pin stripes, wells, implants, tap spacing) is derived from
  the kit's rules in `ulox/template.py`; `docs/template.md` is generated from it (`make docs`).
- Cells are described in `ulox/cells/`, drawn by `ulox/layout/` and written to `build/gds/` by
  gdstk. The LEF comes from that GDS through Magic (`make lef`); `make views` renews the committed
  copies, which signoff's rebuilt check holds equal to the built ones.
- Each cell's schematic (`cells/CELL/CELL.cdl`) and Verilog (`cells/CELL/CELL.v`) are source
  files, written apart from the layout.
- `make flexcell-probe` repeats the trial of c4m-flexcell's own cells at 2.38 um and writes
  `docs/flexcell-probe.md`, the reason the layouts are drawn with gdstk.

Cells so far: ulox_inv_1 (Y = !A) and ulox_tap (the well tap). Their sizes are in their LEF
views, their transistor widths in docs/template.md.

Open items, one row each, are in `signoff/pending`. The project's answers to the design reviews
are in `docs/review.md` and `doc/design_review.rst`.
