"""Write a CellLayout to GDS with gdstk: one top cell a file, 1 nm database unit."""
from __future__ import annotations

from pathlib import Path

import gdstk

from ulox import tech
from ulox.layout.geom import CellLayout

UNIT = 1e-6        # user unit: 1 um
PRECISION = 1e-9   # database unit: 1 nm


def to_library(cell: CellLayout) -> gdstk.Library:
    lib = gdstk.Library(name="ulox", unit=UNIT, precision=PRECISION)
    top = lib.new_cell(cell.name)
    layers = tech.layers()
    per_um = tech.NM_PER_UM
    for r in cell.rects:
        layer, datatype = layers[r.layer]
        top.add(gdstk.rectangle((r.x0 / per_um, r.y0 / per_um), (r.x1 / per_um, r.y1 / per_um),
                                layer=layer, datatype=datatype))
    for lab in cell.labels:
        layer, texttype = layers[lab.layer]
        top.add(gdstk.Label(lab.text, (lab.x / per_um, lab.y / per_um), layer=layer,
                            texttype=texttype))
    return lib


def write(cell: CellLayout, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    to_library(cell).write_gds(str(path))
    return path
