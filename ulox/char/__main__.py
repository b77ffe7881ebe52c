# Characteriser command line
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path
from typing import Callable

from ulox.char import deck as decks
from ulox.char import kit, logic, model
from ulox.char.liberty import save_liberty
from ulox.char.library import (CONFIG, GENERATOR, LIMITS, _characterise, lef_area, library_cells,
                               library_corners, parse_corner, run_all)


def characterise_library(specs: list[decks.CellSpec], corners: list[model.Corner], name: Callable[[str], str],
                         source: str, work: Path, out: Path, workers: int) -> None:
    """Every cell at every corner in one pool, one run folder a worker, into one Liberty file a corner
    named out/NAME.lib, NAME given by name(corner)."""
    runs = [(decks.build_deck(spec, corner), work / spec.name / corner.name)
            for corner in corners for spec in specs]
    started = time.time()
    results = run_all(runs, workers)
    for (deck, _), (_, cpu) in zip(runs, results):
        print(f"char: {deck.cell.name} at {deck.corner.name}: {len(deck.jobs)} runs, {cpu:.1f} CPU s")
    out.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        cells_here = [cell for (deck, _), (cell, _) in zip(runs, results) if deck.corner == corner]
        library = model.Library(name(corner.name), corner, cells_here, GENERATOR,
                                f"{source} with the kit's models, section {corner.process}")
        path = out / f"{name(corner.name)}.lib"
        save_liberty(library, path)
        print(f"char: wrote {path}")
    cpu = sum(seconds for _, seconds in results)
    print(f"char: {len(runs)} decks in {time.time() - started:.0f} s on {workers} workers, {cpu:.0f} CPU s")


def library_main(args) -> int:
    """The library's characterisation: every cell of signoff/ulox.toml at the locked corners and its own."""
    specs = []
    for cell in library_cells():
        functions = logic.verilog_functions(Path("cells") / cell / f"{cell}.v")
        area = lef_area(Path("cells") / cell / f"{cell}.lef")
        specs.append(decks.cell_spec(cell, Path("build/extracted") / f"{cell}.spice", functions, area))
    characterise_library(specs, library_corners(), lambda corner: f"ulox__{corner}",
                         "build/extracted/CELL.spice (signoff extract)", Path(args.work), Path(args.out),
                         args.jobs)
    return 0


def kit_main(args) -> int:
    """The kit's cells of signoff/kit.toml at every corner that a block sign-off reads from build/kitlib."""
    out = Path(args.out)
    names = kit.kitlib_corners(kit.block_configs(Path(args.blocks)), out)
    corners = kit.kit_corners(names, Path(args.limits), Path(args.library))
    specs = kit.kit_specs(Path(args.config))
    print(f"char: {len(specs)} kit cells of {args.config} at {', '.join(names)}")
    characterise_library(specs, corners, kit.kitlib_name,
                         f"build/extracted/CELL.spice (signoff extract {args.config}, the kit's layout)",
                         Path(args.work), out, args.jobs)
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

    kits = commands.add_parser("kit", help="the kit's cells of signoff/kit.toml at the corners whose Liberty "
                                           "the block's configurations read from build/kitlib")
    kits.add_argument("--config", default=str(kit.KIT_CONFIG), help="the kit cells' configuration")
    kits.add_argument("--blocks", default=str(kit.BLOCK_CONFIGS), help="folder of the block's configurations")
    kits.add_argument("--limits", default=str(LIMITS))
    kits.add_argument("--library", default=str(CONFIG),
                      help="the library's configuration, which gives each corner's process, vdd and temp")
    kits.add_argument("--out", default=str(kit.KITLIB))
    kits.add_argument("--work", default="build/char")
    kits.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))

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
        return {"library": library_main, "kit": kit_main, "cell": cell_main}[args.command](args)
    except (ValueError, RuntimeError, OSError, KeyError) as error:
        print(f"char: failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
