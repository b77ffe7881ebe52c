"""Cell arrays for sign-off cases."""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from ulox import tech
from ulox.cells import CELLS
from ulox.layout.gds import PRECISION, UNIT
from ulox.template import TEMPLATE as T

ROOT = Path(__file__).resolve().parents[1]
GDS_DIR = ROOT / "build" / "gds"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
RAIL_LABEL_LAYER = "met1.label"


class ArrayError(ValueError):
    """A rows file or a cell GDS from which no array can be built."""


@dataclass(frozen=True)
class Placement:
    cell: str
    row: int
    x: int
    y: int
    flipped: bool


def um(nm: int) -> float:
    return nm / tech.NM_PER_UM


def read_rows(path: Path) -> list[list[str]]:
    """Cell names row by row, bottom row first. A '#' starts a comment."""
    try:
        text = Path(path).read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise ArrayError(f"{path}: no such rows file") from None
    except OSError as err:
        raise ArrayError(f"{path}: can't be read ({err.strerror})") from None
    except UnicodeDecodeError as err:
        raise ArrayError(f"{path}: not UTF-8 text ({err.reason} at byte {err.start})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        names = line.split("#", 1)[0].split()
        if not names:
            continue
        for name in names:
            if not NAME.fullmatch(name):
                raise ArrayError(f"{path}:{number}: {name!r} is not a cell name")
            if name not in CELLS:
                raise ArrayError(f"{path}:{number}: unknown cell {name!r} (the library has "
                                 f"{', '.join(CELLS)})")
        rows.append(names)
    if not rows:
        raise ArrayError(f"{path}: no rows")
    return rows


def place(rows: list[list[str]]) -> list[Placement]:
    """Row k at y = k rows; odd rows flipped, so rows 0 and 1 share VPWR, rows 1 and 2 VGND."""
    sites = {name: CELLS[name]().sites for name in {n for row in rows for n in row}}
    widths = [sum(sites[name] for name in row) for row in rows]
    if len(set(widths)) > 1:
        listed = ", ".join(f"row {k} is {w} sites" for k, w in enumerate(widths))
        raise ArrayError(f"rows are not equally wide: {listed}")

    placements = []
    for k, row in enumerate(rows):
        flipped = k % 2 == 1
        y = (k + 1 if flipped else k) * T.row_height
        x = 0
        for name in row:
            placements.append(Placement(name, k, x, y, flipped))
            x += sites[name] * T.site_width
    return placements


def read_cell(name: str, gds_dir: Path) -> gdstk.Cell:
    """The cell from gds_dir/NAME.gds, its boundary checked against the library's width."""
    path = Path(gds_dir) / f"{name}.gds"
    if not path.is_file():
        raise ArrayError(f"{path}: missing; run `make gds` first")
    try:
        library = gdstk.read_gds(str(path), unit=UNIT)
    except Exception as err:
        raise ArrayError(f"{path}: not a readable GDS ({err})") from None
    cell = {c.name: c for c in library.cells}.get(name)
    if cell is None:
        raise ArrayError(f"{path}: holds no cell {name!r}")

    # Check the boundary, so that a stale GDS is not placed at the wrong pitch
    layer, datatype = tech.layers()["prBoundary"]
    boxes = [p.bounding_box() for p in cell.polygons
             if (p.layer, p.datatype) == (layer, datatype)]
    width = CELLS[name]().sites * T.site_width
    expected = ((0, 0), (width, T.row_height))
    found = [tuple((round(x * tech.NM_PER_UM), round(y * tech.NM_PER_UM)) for x, y in box)
             for box in boxes]
    if found != [expected]:
        raise ArrayError(f"{path}: prBoundary {found} nm is not the library's "
                         f"{width} x {T.row_height} nm")
    return cell


def build(rows_path: Path, out: Path, gds_dir: Path = GDS_DIR) -> list[Placement]:
    """Write out with one top cell, named after the file, that references the cells of the rows."""
    rows = read_rows(rows_path)
    placements = place(rows)
    out = Path(out)
    library = gdstk.Library(name="ulox", unit=UNIT, precision=PRECISION)
    top = library.new_cell(out.stem)

    # Read each cell once
    cells = {}
    for name in dict.fromkeys(p.cell for p in placements):
        cells[name] = read_cell(name, gds_dir)
        library.add(cells[name], *cells[name].dependencies(True))

    # Place the references
    for p in placements:
        top.add(gdstk.Reference(cells[p.cell], origin=(um(p.x), um(p.y)), x_reflection=p.flipped))

    # Label every rail
    layer, texttype = tech.layers()[RAIL_LABEL_LAYER]
    for k in range(len(rows) + 1):
        net = "VGND" if k % 2 == 0 else "VPWR"
        top.add(gdstk.Label(net, (um(T.pin_x(0)), um(k * T.row_height)), layer=layer,
                            texttype=texttype))

    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return placements


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ulox.array",
                                     description="Build a cell array from a rows file.")
    parser.add_argument("rows", type=Path, help="rows file, one row of cell names a line, "
                        "bottom row first")
    parser.add_argument("out", type=Path, help="GDS to write; its stem names the top cell")
    parser.add_argument("--gds", type=Path, default=GDS_DIR, help="folder of CELL.gds")
    args = parser.parse_args(argv)
    try:
        placements = build(args.rows, args.out, args.gds)
    except ArrayError as err:
        print(f"array: {err}", file=sys.stderr)
        return 1
    rows = 1 + max(p.row for p in placements)
    print(f"array: wrote {args.out} (top cell {args.out.stem}, {rows} rows, "
          f"{len(placements)} references, from {args.rows})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
