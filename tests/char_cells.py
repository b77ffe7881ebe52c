"""Small libraries for the Liberty and specify tests."""
from __future__ import annotations

from ulox.char.model import (SLEWS_NS, Cell, Corner, InputPin, Leakage, Library, OutputPin, PgPin,
                             Power, Table, Timing, loads_pf)

CORNER = Corner("tt_027C_1v80", "tt", 1.8, 27.0)
BODY_PINS = [PgPin("VGND", "primary_ground"), PgPin("VNB", "pwell"), PgPin("VPB", "nwell"),
             PgPin("VPWR", "primary_power", "VPB")]
TAP_PINS = [PgPin("VGND", "primary_ground"), PgPin("VPWR", "primary_power")]


def table(base: float, rows: tuple[float, ...] = SLEWS_NS,
          columns: tuple[float, ...] = loads_pf(1)) -> Table:
    """Entry (i, j), counted from 0, holds base + 0.01 i + 0.001 j, so every entry differs."""
    return Table(rows, columns,
                 [[round(base + 0.01 * i + 0.001 * j, 9) for j in range(len(columns))]
                  for i in range(len(rows))])


def timing(related: str, sense: str, base: float, when=None, sdf_cond=None, **grid) -> Timing:
    """Bases: cell_rise base, cell_fall base + 0.1, rise_transition + 0.2, fall_transition + 0.3."""
    return Timing(related, sense, when, sdf_cond,
                  cell_rise=table(base, **grid), cell_fall=table(base + 0.1, **grid),
                  rise_transition=table(base + 0.2, **grid), fall_transition=table(base + 0.3, **grid))


def inverter(**grid) -> Cell:
    return Cell("ulox_inv_1", 2.1896, BODY_PINS,
                inputs=[InputPin("A", 0.00231, 0.00245)],
                outputs=[OutputPin("Y", "(!A)", 0.08,
                                   timing=[timing("A", "negative_unate", 0.1, **grid)],
                                   power=[Power("A", None, table(0.5), table(0.6))])],
                leakage=[Leakage("!A", 0.75), Leakage("A", 0.25)])


def xor2() -> Cell:
    """Y = A ^ B, each input with one group per level of the other."""
    return Cell("test_xor2", 5.0048, BODY_PINS,
                inputs=[InputPin("A", 0.0041, 0.0043), InputPin("B", 0.0045, 0.0044)],
                outputs=[OutputPin("Y", "(A^B)", 0.08, timing=[
                    timing("A", "positive_unate", 1.1, "!B", "B == 1'b0"),
                    timing("A", "negative_unate", 1.5, "B", "B == 1'b1"),
                    timing("B", "positive_unate", 2.1, "!A", "A == 1'b0"),
                    timing("B", "negative_unate", 2.5, "A", "A == 1'b1"),
                ], power=[
                    Power("A", "!B", table(3.1), table(3.2)),
                    Power("A", "B", table(3.3), table(3.4)),
                ])],
                leakage=[Leakage("!A&!B", 1.5), Leakage("!A&B", 2.5), Leakage("A&!B", 3.5),
                         Leakage("A&B", 4.5)])


def tap() -> Cell:
    return Cell("ulox_tap", 1.0948, TAP_PINS)


def library(cells: list[Cell] | None = None) -> Library:
    return Library("ulox__tt_027C_1v80", CORNER,
                   [inverter(), xor2(), tap()] if cells is None else cells,
                   generator="tests/char_cells.py",
                   source="tables made up by the tests")
