# Characteriser command line
from __future__ import annotations

import argparse
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ulox.char import deck as decks
from ulox.char import logic, model
from ulox.char.characterise import characterise
from ulox.char.liberty import save_liberty
from ulox.char.run import run_deck

GENERATOR = "ulox.char (python -m ulox.char)"
LIMITS = Path("signoff/ulox.limits.toml")
CONFIG = Path("signoff/ulox.toml")
PG_TYPES = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
            "VPB": ("nwell", None), "VNB": ("pwell", None)}


def corner_name(process: str, vdd: float, temp: float) -> str:
    """Kit-style corner name, as tt_027C_1v80 or ss_n40C_1v60."""
    degrees = round(temp)
    if abs(degrees - temp) > 1e-9:
        raise ValueError(f"temperature {temp} is not a whole number of degrees")
    sign = "n" if degrees < 0 else ""
    centivolts = round(vdd * 100)
    return f"{process}_{sign}{abs(degrees):03d}C_{centivolts // 100}v{centivolts % 100:02d}"


def parse_corner(text: str) -> model.Corner:
    """PROCESS,VDD,TEMP as the command line gives it."""
    parts = text.split(",")
    if len(parts) != 3 or parts[0] not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"corner {text!r} is not PROCESS,VDD,TEMP with a process of tt ss ff sf fs")
    process, vdd, temp = parts[0], float(parts[1]), float(parts[2])
    return model.Corner(corner_name(process, vdd, temp), process, vdd, temp)


def limits_corners(path: Path = LIMITS) -> list[model.Corner]:
    """The corners of the locked limits, in their order."""
    data = tomllib.loads(Path(path).read_text())
    corners = []
    for entry in data.get("corner", []):
        corners.append(model.Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not corners:
        raise ValueError(f"{path}: no [[corner]]")
    return corners


def lef_area(path: Path) -> float:
    """Area in um2 from the SIZE line of a cell's LEF."""
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(path).read_text(), re.M)
    if not match:
        raise ValueError(f"{path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def pg_pins(cell: decks.CellSpec) -> list[model.PgPin]:
    pins = []
    for port in cell.supplies:
        pg_type, bias = PG_TYPES[port]
        pins.append(model.PgPin(port, pg_type, bias if bias in cell.supplies else None))
    return pins


def _characterise(job: tuple) -> tuple[model.Cell, float]:
    deck, folder = job
    result = run_deck(deck, folder)
    return characterise(deck, folder, pg_pins(deck.cell)), result.cpu_seconds


def run_all(decks_and_folders: list[tuple], workers: int) -> list[tuple[model.Cell, float]]:
    """Runs every deck in a pool, one run folder a worker; results in the order given."""
    with ProcessPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(_characterise, decks_and_folders))


def library_main(args) -> int:
    """The library's characterisation: every cell of signoff/ulox.toml at every locked corner."""
    corners = limits_corners()
    cells = tomllib.loads(CONFIG.read_text())["library"]["cells"]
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

    library = commands.add_parser("library", help="every cell of signoff/ulox.toml at the locked corners")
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
