"""The generator's mcon landing rule for pins.

Numbers are typed from the kit and the template as in tests/test_layout_elements.py: ct.1 170,
m1.1 140, m1.2 140, m1.4 30, m1.5 60, tracks y = 170 + 340 k, pin x = 230 + 460 i. A landing's met1
reaches 85 + 60 = 145 along its long side and 85 + 30 = 115 across it.
"""
from __future__ import annotations

import importlib.util
from pathlib import Path

import pytest

from ulox.cells import xor2_aoi
from ulox.layout.describe import Contact, Gate, Mcon, Met1, Pin, RowCell, Strap
from ulox.layout.draw import draw
from ulox.layout.geom import LayoutError

CASES = Path(__file__).resolve().parent / "cases" / "pin_landing"
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")


def probe(wire_x: int, mcons=(), reverse=False) -> RowCell:
    """An inverter in 4 sites with pin A on x = 1150 (site 2), tracks 1 and 2, and a met1 of Y that
    leaves Y's drain strap at 690 on track 5 and runs down at `wire_x` to track 1. `reverse`
    draws the down wire before the track 5 wire."""
    met1 = [Met1("Y", 690, 1870, wire_x, 1870), Met1("Y", wire_x, 510, wire_x, 1870)]
    return RowCell(
        "probe_landing", 4,
        [Contact(260, "VGND", "VPWR"), Gate(475, "A", 1140), Contact(690, "Y", "Y")],
        straps=[Strap("VGND", 260, "vgnd", "n"), Strap("VPWR", 260, "p", "vpwr"),
                Strap("Y", 690, "n", "p")],
        pins=[Pin("A", site=2, first=1, last=2), Pin("Y", site=1, direction="output")],
        ports=PORTS,
        met1=met1[::-1] if reverse else met1,
        mcons=[Mcon("Y", 690, 1870), *mcons])


# The wire's left edge at wire_x - 70 against the landing's right edge at 1150 + 115
# The track 5 wire lies far from the landings, so the near wire must decide in either order.
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("wire_x, ok", [
    (1475, True),   # 1405 - 1265 = 140, m1.2
    (1470, False),  # 135
])
def test_landing_beside_met1_of_another_net(wire_x, ok, reverse):
    gap = wire_x - 70 - 1265
    print(f"checking pin A with Y's met1 {gap} nm from its best landing, down wire drawn "
          f"{'first' if reverse else 'last'}: {'drawn' if ok else 'refused'}")
    if ok:
        draw(probe(wire_x, reverse=reverse))
    else:
        with pytest.raises(LayoutError, match=r"pin A keeps no mcon landing .* Y 0\.135 um away"):
            draw(probe(wire_x, reverse=reverse))


def test_own_mcon_is_a_landing():
    print("checking that pin A passes with Y's met1 135 nm off its stripe when A has an mcon")
    draw(probe(1470, mcons=[Mcon("A", 1140, 930, along="y")]))


def test_landing_off_the_stripe_on_the_net_li1():
    print("checking that ulox_xor2_aoi_1's Y lands on its li1 wire on track 1 at x = 2.07 um")
    draw(xor2_aoi.description())


@pytest.mark.parametrize("name, pin", [("xnor2_oai_a50fb1b", "Y"), ("xor2_tg_a50fb1b", "B")])
def test_cells_as_drawn_at_a50fb1b_are_refused(name, pin):
    print(f"checking that {name} is refused on pin {pin}")
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    with pytest.raises(LayoutError, match=rf"pin {pin} keeps no mcon landing"):
        draw(module.description())
