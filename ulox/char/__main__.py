# Characteriser command line
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from ulox.char import deck as decks
from ulox.char import logic, model
from ulox.char.liberty import save_liberty
from ulox.char.library import (GENERATOR, _characterise, lef_area, library_cells, library_corners,
                               parse_corner, run_all)

def library_main(args) -> int:
    """The library's characterisation: every cell of signoff/ulox.toml at the locked corners and its own."""
    corners = library_corners()
    cells = library_cells()
    specs = []
    for cell in cells:
        functions = logic.verilog_functions(Path("cells") / cell / f"{cell}.v")
        area = lef_area(Path("cells") / cell / f"{cell}.lef")
        specs.append(decks.cell_spec(cell, Path("build/extracted") / f"{cell}.spice", functions, area))
    work = Path(args.work)
    jobs = [(decks.build_deck(spec, corner), work / spec.name / corner.name)
            for corner in corners for spec in specs]
    started = time.time()
    results = run_all(jobs, args.jobs)
    for (deck, _), (_, cpu) in zip(jobs, results):
        print(f"char: {deck.cell.name} at {deck.corner.name}: {len(deck.jobs)} runs, {cpu:.1f} CPU s")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        cells_here = [cell for (deck, _), (cell, _) in zip(jobs, results) if deck.corner == corner]
        library = model.Library(f"ulox__{corner.name}", corner, cells_here, GENERATOR,
                                "build/extracted/CELL.spice (signoff extract) with the kit's models, "
                                f"section {corner.process}")
        path = out / f"ulox__{corner.name}.lib"
        save_liberty(library, path)
        print(f"char: wrote {path}")
    print(f"char: {len(jobs)} decks in {time.time() - started:.0f} s on {args.jobs} workers")
    return 0


def cell_main(args) -> int:
    """One extracted netlist at one corner, into a Liberty file of its own."""
    corner = parse_corner(args.corner)
    functions = dict(logic.function_argument(text) for text in args.function)
    spec = decks.cell_spec(args.cell, Path(args.netlist), functions, args.area, args.drive)
    deck = decks.build_deck(spec, corner)
    folder = Path(args.work) / spec.name / corner.name
    cell, cpu = _characterise((deck, folder))
    library = model.Library(Path(args.out).stem, corner, [cell], GENERATOR,
                            f"{args.netlist} with the kit's models, section {corner.process}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    save_liberty(library, Path(args.out))
    print(f"char: {spec.name} at {corner.name}: {len(deck.jobs)} runs, {cpu:.1f} CPU s; wrote {args.out}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ulox.char",
                                     description="Characterise extracted cells with ngspice into Liberty.")
    commands = parser.add_subparsers(dest="command", required=True)

    library = commands.add_parser("library", help="every cell of signoff/ulox.toml at the locked corners "
                                                   "and those that it adds")
    library.add_argument("--out", default="build/lib")
    library.add_argument("--work", default="build/char")
    library.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))

    cell = commands.add_parser("cell", help="one extracted netlist at one corner")
    cell.add_argument("netlist")
    cell.add_argument("--cell", required=True, help="subcircuit name")
    cell.add_argument("--function", action="append", required=True, help="OUT=EXPR, once per output")
    cell.add_argument("--corner", required=True, help="PROCESS,VDD,TEMP, as ss,1.6,100")
    cell.add_argument("--out", required=True, help="Liberty file to write")
    cell.add_argument("--area", type=float, default=0.0, help="um2")
    cell.add_argument("--drive", type=int, default=None)
    cell.add_argument("--work", default="build/char")

    args = parser.parse_args(argv)
    try:
        return library_main(args) if args.command == "library" else cell_main(args)
    except (ValueError, RuntimeError, OSError, KeyError) as error:
        print(f"char: failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
