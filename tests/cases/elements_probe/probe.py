"""Generator element probe: a test cell, not a library cell."""
from __future__ import annotations

import sys
from pathlib import Path

import gdstk

from ulox.layout.describe import (GROUND, GROUND_BODY, POWER, POWER_BODY, Break, Contact, Gate,
                                  Mcon, Met1, Pin, PolyJoin, RowCell, Strap, TapCell, Wire)
from ulox.layout.draw import draw
from ulox.layout.gds import PRECISION, UNIT, to_library
from ulox.template import TEMPLATE as T

NAME = "probe_elements"
SITES = 6


def description() -> RowCell:
    """ulox_inv_1 (A to AN) on sites 0 to 2, a break in both rows, then an inverter from AN to Y
    whose n and p gates are half columns apart, joined by poly. Met1 takes AN to the joined
    gates' pad, and an li1 wire on track 1 joins the Y drains."""
    # Place the second inverter 170 (li.3) right of pin A's stripe (1055..1245), its VGND strap
    # at 1500. The AN pad's li1 (1655..1825, 765..1095) lies 0.07 um right of and 0.155 um above
    # that strap's top (0.1701 um across the corner) and 0.17 um above the Y strap at 1980. Y's p
    # drain at 2400 puts its strap over pin Y's stripe (2445..2615).
    ground, gate_n, drain_n, gate_p, drain_p = 1500, 1765, 1980, 2185, 2400
    pad = 1740
    track2 = T.track_y(2)
    return RowCell(
        name=NAME,
        sites=SITES,
        columns=[
            Contact(260, GROUND, POWER),
            Gate(475, "A", contact_x=1140),
            Contact(690, "AN", "AN"),
            Break(1100, "n"),
            Break(1100, "p"),
            Contact(ground, GROUND, POWER),
            Gate(gate_n, "AN", contact_x=pad, rows="n"),
            Contact(drain_n, "Y", None),
            Gate(gate_p, "AN", contact_x=None, rows="p"),
            Contact(drain_p, None, "Y"),
        ],
        straps=[
            Strap(GROUND, 260, "vgnd", "n"),
            Strap(POWER, 260, "p", "vpwr"),
            Strap("AN", 690, "n", "p"),
            Strap(GROUND, ground, "vgnd", "n"),
            Strap(POWER, ground, "p", "vpwr"),
            Strap("AN", pad, "poly", "track2"),
            Strap("Y", drain_n, "n", "track1"),
            Strap("Y", drain_p, "track1", "p"),
        ],
        pins=[Pin("A", site=2), Pin("Y", site=5, first=1, last=2, direction="output")],
        ports=("A", GROUND, GROUND_BODY, POWER_BODY, POWER, "Y"),
        joins=[PolyJoin("AN", gate_n - 75, gate_p + 75)],
        wires=[Wire("Y", 1, drain_n, T.pin_x(5))],
        met1=[Met1("AN", 690, track2, pad, track2)],
        mcons=[Mcon("AN", 690, track2), Mcon("AN", pad, track2)],
    )


def write(out: Path) -> Path:
    """The probe between two taps, as one top cell of references."""
    probe, tap = draw(description()), draw(TapCell("ulox_tap"))
    library = gdstk.Library(name="ulox", unit=UNIT, precision=PRECISION)
    cells = {}
    for layout in (tap, probe):
        cells[layout.name] = to_library(layout).cells[0]
        library.add(cells[layout.name])
    top = library.new_cell(out.stem)
    x = 0
    for layout in (tap, probe, tap):
        top.add(gdstk.Reference(cells[layout.name], origin=(x / 1000, 0)))
        x += layout.width
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    return out


if __name__ == "__main__":
    path = write(Path(sys.argv[1]))
    print(f"elements probe: wrote {path}")
