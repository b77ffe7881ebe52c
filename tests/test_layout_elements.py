"""Generator elements: half gates, breaks, poly joins, wires, met1, mcons and the net checks.

Numbers are typed from the specification and the kit, never read from the template, as in
tests/test_layout.py: n-diffusion 235..655, p-diffusion 1250..2145, poly pad 765..1095 and poly
licon 845..1015 (template hand sums), tracks y = 170 + 340 k, pin x = 230 + 460 i, and the kit's
rules in nm (licon.1 170, licon.5a 40, licon.11 55, poly.1a 150, poly.2 210, poly.4 75, poly.8 130,
difftap.3 270, li.1 170, li.3 170, li.5 80, ct.1 170, ct.2 190, m1.1 140, m1.2 140, m1.4 30,
m1.5 60). A contact column's diffusion reaches 85 + 40 = 125 past its x, a poly pad 135 = 85 + 50
(licon.8) either side of its licon, and the met1 rail 240 up from VGND.
"""
from __future__ import annotations

import importlib.util
from pathlib import Path

import gdstk
import pytest

from ulox.layout.describe import (Break, Contact, Gate, Mcon, Met1, Pin, PolyJoin, RowCell, Strap,
                                  Wire)
from ulox.layout.draw import check_shapes, draw
from ulox.layout.geom import CellLayout, LayoutError

ROOT = Path(__file__).resolve().parents[1]
PROBE_PATH = ROOT / "tests" / "cases" / "elements_probe" / "probe.py"
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")


def cell(columns, sites=3, straps=(), pins=(), joins=(), wires=(), met1=(), mcons=()) -> RowCell:
    return RowCell("probe_elements", sites, list(columns), list(straps), list(pins), PORTS,
                   list(joins), list(wires), list(met1), list(mcons))


def boxes(layout, layer: str, net: str | None = None) -> list[tuple[int, int, int, int]]:
    return [(r.x0, r.y0, r.x1, r.y1) for r in layout.on(layer) if net is None or r.net == net]


def inverter(**lists) -> RowCell:
    """ulox_inv_1's columns and straps without pins (source 260, gate 475 with its poly licon at
    1140, drain Y at 690 strapped from n to p); a test adds one list."""
    columns = [Contact(260, "VGND", "VPWR"), Gate(475, "A", 1140), Contact(690, "Y", "Y")]
    straps = lists.pop("straps", [Strap("VGND", 260, "vgnd", "n"), Strap("VPWR", 260, "p", "vpwr"),
                                  Strap("Y", 690, "n", "p")])
    return cell(columns, straps=straps, **lists)


# ---------------------------------------------------------------------------------------------
# Half gate columns

def staggered(pitch: int) -> RowCell:
    """An n-half gate A at 475 and a p-half gate B `pitch` to its right. Each pad slides 60 away
    from the other gate: A's at 415 (280..550), B's at 475 + pitch + 60. The n row runs
    VGND 260 / A / Y 690, the p row VPWR 260 / B / Y at the gate + 215 (licon.11)."""
    gate_b = 475 + pitch
    return cell([Contact(260, "VGND", "VPWR"), Gate(475, "A", 415, rows="n"),
                 Contact(690, "Y", None),
                 Gate(gate_b, "B", gate_b + 60, rows="p"), Contact(gate_b + 215, None, "Y")])


def test_half_gates_draw_within_their_rows():
    layout = draw(staggered(360))
    # n half: from 235 - 130 up to the pad top; p half: from the pad bottom to 2145 + 130
    assert boxes(layout, "poly", "A")[0] == (400, 105, 550, 1095)
    assert boxes(layout, "poly", "B")[0] == (760, 765, 910, 2275)
    # The n half stays poly.4 below the p-diffusion, and the p half poly.4 above the n-diffusion
    assert max(r.y1 for r in layout.on("poly") if r.net == "A") <= 1250 - 75
    assert min(r.y0 for r in layout.on("poly") if r.net == "B") >= 655 + 75
    # Each row's diffusion runs from its own first to last contact
    assert boxes(layout, "diff") == [(135, 235, 815, 655), (135, 1250, 1175, 2145)]


@pytest.mark.parametrize("pitch, ok", [
    # Gates 400..550 and 760..910, pads 280..550 and 760..1030: 210 = poly.2 everywhere
    (360, True),
    # 355: the gates lie 205 apart
    (355, False),
])
def test_half_gates_of_two_nets_at_poly_2(pitch, ok):
    if ok:
        draw(staggered(pitch))
    else:
        with pytest.raises(LayoutError,
                           match=r"poly of A and poly of B lie 0\.205 um apart.*poly\.2"):
            draw(staggered(pitch))


def test_half_gates_of_two_nets_in_one_column_overlap():
    columns = [Contact(260, "VGND", "VPWR"), Gate(475, "A", 415, rows="n"),
               Gate(475, "B", 535, rows="p"), Contact(690, "Y", "Y")]
    with pytest.raises(LayoutError, match=r"poly of A and poly of B overlap"):
        draw(cell(columns))


@pytest.mark.parametrize("rows", ["", "pn", "N", "npn"])
def test_gate_rows_must_be_n_p_or_np(rows):
    columns = [Contact(260, "VGND", "VPWR"), Gate(475, "A", 1140, rows=rows),
               Contact(690, "Y", "Y")]
    with pytest.raises(LayoutError, match="rows are 'np', 'n' or 'p'"):
        draw(cell(columns))


def test_contact_with_no_net_is_refused():
    columns = [Contact(260, "VGND", "VPWR"), Gate(475, "A", 1140), Contact(690, None, None)]
    with pytest.raises(LayoutError, match="net on neither row"):
        draw(cell(columns))


# ---------------------------------------------------------------------------------------------
# Diffusion breaks

def two_inverters(second: int, breaks=("n", "p"), at: int | None = None) -> RowCell:
    """Two inverters in 5 sites: VGND/VPWR 260, gate A 475, X 690, then VGND/VPWR at `second`,
    gate B 215 right of it and Y 430 right of it. The first strip ends at 690 + 125 = 815, the
    second starts at second - 125; the breaks sit midway unless `at` is given."""
    x = (815 + second - 125) // 2 if at is None else at
    return cell([Contact(260, "VGND", "VPWR"), Gate(475, "A", 475), Contact(690, "X", "X"),
                 *[Break(x, row) for row in breaks],
                 Contact(second, "VGND", "VPWR"), Gate(second + 215, "B", second + 215),
                 Contact(second + 430, "Y", "Y")], sites=5)


def test_strips_at_difftap_3_pass():
    # 1210 - 125 = 1085 = 815 + 270
    layout = draw(two_inverters(1210))
    assert boxes(layout, "diff") == [(135, 235, 815, 655), (1085, 235, 1765, 655),
                                     (135, 1250, 815, 2145), (1085, 1250, 1765, 2145)]


def test_strips_under_difftap_3_fail():
    with pytest.raises(LayoutError, match=r"0\.265 um apart, under difftap\.3"):
        draw(two_inverters(1205))


def test_strip_joining_two_nets_without_a_gate():
    # Without a p break, X at 690 and VPWR at 1210 share one p strip with no gate between
    with pytest.raises(LayoutError, match=r"p-diffusion joins X at x = 0\.69 um and VPWR"):
        draw(two_inverters(1210, breaks=("n",)))


def test_gate_inside_a_break():
    columns = [Contact(260, "VGND", "VPWR"), Gate(475, "A", 475), Break(475, "n"),
               Contact(690, "X", "X"), Gate(905, "B", 905), Contact(1120, "Y", "Y")]
    with pytest.raises(LayoutError, match=r"gate A at x = 0\.475 um lies in the n-diffusion break"):
        draw(cell(columns))
    # The gate's poly is 400..550: a break at 551 is past it, but before the X contact, so the
    # first n strip ends in the gate
    with pytest.raises(LayoutError, match="ends in gate A"):
        draw(cell([Contact(260, "VGND", "VPWR"), Gate(475, "A", 475), Break(551, "n"),
                   Contact(690, "X", "X"), Gate(905, "B", 905), Contact(1120, "Y", "Y")]))


def test_strip_ending_in_a_gate_names_poly_7():
    columns = [Contact(260, "VGND", "VPWR"), Gate(475, "A", 1140), Contact(690, None, "Y")]
    with pytest.raises(LayoutError, match=r"n-diffusion strip ends in gate A .*\(poly\.7\)"):
        draw(cell(columns))


@pytest.mark.parametrize("at, error", [
    (700, "not in the gap between its strips"),       # the first strip ends at 815
    (1100, "not in the gap between its strips"),      # the second starts at 1085
    (815, None), (1085, None),
])
def test_break_lies_between_its_strips(at, error):
    if error is None:
        draw(two_inverters(1210, at=at))
    else:
        with pytest.raises(LayoutError, match=error):
            draw(two_inverters(1210, at=at))


def test_break_with_no_strip_beside_it():
    columns = [Break(100, "n"), Contact(260, "VGND", "VPWR"), Gate(475, "A", 1140),
               Contact(690, "Y", "Y")]
    with pytest.raises(LayoutError, match="no strip on its left"):
        draw(cell(columns))
    columns = [Contact(260, "VGND", "VPWR"), Gate(475, "A", 1140), Contact(690, "Y", "Y"),
               Break(1000, "p")]
    with pytest.raises(LayoutError, match="no strip on its right"):
        draw(cell(columns))


def test_break_row_must_be_n_or_p():
    with pytest.raises(LayoutError, match="on row 'np'"):
        draw(two_inverters(1210, breaks=("np",)))


# ---------------------------------------------------------------------------------------------
# Poly joins

def joined(neighbour: int = 1195, pad_offset: int = 60, join=(400, 910), pad: int = 655) -> RowCell:
    """A joined by poly from its n half at 475 to its p half at 835, its pad at `pad` on the join.
    B is an n half at `neighbour` with its pad `pad_offset` to its right. n row: VGND 260, A, Y
    690, B, Z at B + 215; p row: VPWR 260, A, Y 1050."""
    columns = [Contact(260, "VGND", "VPWR"), Gate(475, "A", None, rows="n"),
               Contact(690, "Y", None), Gate(835, "A", pad, rows="p"), Contact(1050, None, "Y"),
               Gate(neighbour, "B", neighbour + pad_offset, rows="n"),
               Contact(neighbour + 215, "Z", None)]
    joins = [PolyJoin("A", *join)] if join else []
    return cell(columns, sites=4, joins=joins)


def test_join_draws_on_the_pad_row():
    layout = draw(joined())
    assert (400, 765, 910, 1095) in boxes(layout, "poly", "A")


@pytest.mark.parametrize("case, kwargs, ok", [
    # B's gate 1120..1270 and pad 1120..1390 begin 210 right of the join's end at 910
    ("gate at poly.2", {"neighbour": 1195}, True),
    ("gate at poly.2 - 5", {"neighbour": 1190}, False),
    # With its pad 60 left, B's pad (1120..1390) is nearest: gate 1240..1390
    ("pad at poly.2", {"neighbour": 1315, "pad_offset": -60}, True),
    ("pad at poly.2 - 5", {"neighbour": 1310, "pad_offset": -60}, False),
])
def test_join_to_another_net_at_poly_2(case, kwargs, ok):
    if ok:
        draw(joined(**kwargs))
    else:
        with pytest.raises(LayoutError, match=r"poly of A and poly of B lie 0\.205 um apart"):
            draw(joined(**kwargs))


@pytest.mark.parametrize("join, end", [((395, 910), "0.395"), ((400, 915), "0.915"),
                                       ((475, 1000), "1")])
def test_join_must_end_on_a_gate_of_its_net(join, end):
    with pytest.raises(LayoutError, match=rf"ends at x = {end} um, which is on no gate of A"):
        draw(joined(join=join))


def test_join_runs_left_to_right():
    with pytest.raises(LayoutError, match="runs left to right"):
        draw(joined(join=(910, 400)))


def test_gate_without_pad_or_join():
    # The p half's pad at 895 (760..1030) lies right of it, and B's gate starts 210 further on
    draw(joined(neighbour=1315, pad=895))
    with pytest.raises(LayoutError, match=r"gate A at x = 0\.475 um reaches no poly licon"):
        draw(joined(neighbour=1315, pad=895, join=None))
    # At 655 the pad (520..790) reaches the n half (400..550) by itself
    draw(joined(join=None))


def test_join_across_a_gate_of_another_net():
    """A joins its n half at 475 to its p half at 1265 across B's p half at 835 (pad 760..1030).
    p row: VPWR 260, B, Y 1050, A, Z 1480; n row: VGND 260, A, Y 690."""
    columns = [Contact(260, "VGND", "VPWR"), Gate(475, "A", None, rows="n"),
               Contact(690, "Y", None), Gate(835, "B", 895, rows="p"), Contact(1050, None, "Y"),
               Gate(1265, "A", 1325, rows="p"), Contact(1480, None, "Z")]
    with pytest.raises(LayoutError, match=r"poly of [AB] and poly of [AB] overlap"):
        draw(cell(columns, sites=4, joins=[PolyJoin("A", 400, 1340)]))


# ---------------------------------------------------------------------------------------------
# Wires and strap ends on tracks

def test_wire_draws_li_1_wide_on_its_track():
    layout = draw(inverter(wires=[Wire("Y", 3, 690, 900)]))
    # Track 3 at 1190: 1105..1275, ends 85 past the centres
    assert (605, 1105, 985, 1275) in boxes(layout, "li1", "Y")


@pytest.mark.parametrize("track, ok", [(0, False), (1, True), (5, True), (6, False),
                                       (2.5, False), (True, False)])
def test_wire_on_tracks_1_to_5(track, ok):
    desc = inverter(wires=[Wire("Y", track, 690, 900)])
    if ok:
        draw(desc)
    else:
        with pytest.raises(LayoutError, match=r"tracks 1\.\.5"):
            draw(desc)


def test_wire_runs_left_to_right():
    with pytest.raises(LayoutError, match="runs left to right"):
        draw(inverter(wires=[Wire("Y", 3, 900, 690)]))


@pytest.mark.parametrize("straps, wires, place", [
    # Wire X on track 3 across the Y strap (605..775), and wire Y across a strap X at 950
    ([Strap("Y", 690, "n", "p")], [Wire("X", 3, 400, 900)], r"\(0\.69, 1\.19\)"),
    ([Strap("X", 950, "track2", "track4")], [Wire("Y", 3, 690, 1200)], r"\(0\.95, 1\.19\)"),
], ids=["strap first", "wire first"])
def test_wire_across_a_strap_of_another_net(straps, wires, place):
    with pytest.raises(LayoutError, match=rf"li1 of [XY] and li1 of [XY] overlap at {place} um"):
        draw(inverter(straps=straps, wires=wires))


@pytest.mark.parametrize("start, ok", [
    # Y ends at 780 + 85 = 865; X starts at x - 85: 1120 leaves 170, 1115 leaves 165
    (1120, True), (1115, False),
])
def test_wire_ends_at_li_3(start, ok):
    desc = inverter(wires=[Wire("Y", 3, 690, 780), Wire("X", 3, start, 1200)])
    if ok:
        draw(desc)
    else:
        with pytest.raises(LayoutError, match=r"li1 of Y and li1 of X lie 0\.165 um apart"):
            draw(desc)


def test_wires_on_adjacent_tracks_keep_li_3():
    # Track pitch 340 - li.1 170 = 170; X starts 1030 - 85 = 945, 170 right of the Y strap
    draw(inverter(wires=[Wire("Y", 3, 690, 1200), Wire("X", 4, 1030, 1200)]))


@pytest.mark.parametrize("end, ok", [(1210, True), (1215, False)])
def test_wire_half_li_3_from_the_side(end, ok):
    # 1380 - (1210 + 85) = 85
    desc = inverter(wires=[Wire("Y", 3, 690, end)])
    if ok:
        draw(desc)
    else:
        with pytest.raises(LayoutError, match=r"li1 of Y .* half of li\.3 of a side"):
            draw(desc)


def test_wire_over_a_licon_of_another_net():
    # Without the Y strap, wire X on track 1 (425..595) lies over the Y licon 360..530 at 690
    straps = [Strap("VGND", 260, "vgnd", "n"), Strap("VPWR", 260, "p", "vpwr")]
    with pytest.raises(LayoutError, match="li1 of X covers a licon of Y"):
        draw(inverter(straps=straps, wires=[Wire("X", 1, 600, 900)]))


@pytest.mark.parametrize("start, end, box", [
    # n licon 360..530 less li.5 = 280; track 3 top 1190 + 85 = 1275
    ("n", "track3", (605, 280, 775, 1275)),
    ("track1", "track2", (605, 425, 775, 935)),
    # The p licons 1440..1950 with li.5 (1360..2030) already hold track 4 (1445..1615)
    ("track4", "p", (605, 1360, 775, 2030)),
])
def test_strap_to_a_track(start, end, box):
    layout = draw(inverter(straps=[Strap("Y", 690, start, end)]))
    assert boxes(layout, "li1", "Y") == [box]


@pytest.mark.parametrize("level", ["track0", "track6", "track"])
def test_strap_to_a_track_outside_1_to_5(level):
    with pytest.raises(LayoutError, match="which has no licon there"):
        draw(inverter(straps=[Strap("Y", 690, "n", level)]))


def test_strap_of_another_net_than_its_licons():
    with pytest.raises(LayoutError, match=r"strap X at x = 0\.69 um reaches the n licons of Y"):
        draw(inverter(straps=[Strap("X", 690, "n", "p")]))


def test_strap_into_a_rail_of_another_net():
    # A Y strap from VGND up to the Y licons overlaps the VGND rail
    with pytest.raises(LayoutError, match=r"li1 of VGND and li1 of Y overlap"):
        draw(inverter(straps=[Strap("Y", 690, "vgnd", "n")]))


# ---------------------------------------------------------------------------------------------
# Mcons and met1

@pytest.mark.parametrize("along, met1", [
    # m1.5 = 60 along the named direction, m1.4 = 30 across it
    ("x", (545, 1075, 835, 1305)),
    ("y", (575, 1045, 805, 1335)),
])
def test_mcon_pads(along, met1):
    layout = draw(inverter(mcons=[Mcon("Y", 690, 1190, along)]))
    assert (605, 1105, 775, 1275) in boxes(layout, "mcon", "Y")
    assert (605, 1105, 775, 1275) in boxes(layout, "li1", "Y")
    assert boxes(layout, "met1", "Y") == [met1]


def test_mcon_along_must_be_x_or_y():
    with pytest.raises(LayoutError, match="along 'x' or 'y'"):
        draw(inverter(mcons=[Mcon("Y", 690, 1190, "z")]))


@pytest.mark.parametrize("y, ok", [
    # A VGND mcon on the source strap at x = 230, above the rail's mcon (-85..85):
    # 360 - 85 - 85 = 190
    (360, True), (355, False),
])
def test_mcon_spacing_ct_2(y, ok):
    desc = inverter(mcons=[Mcon("VGND", 230, y, "y")])
    if ok:
        draw(desc)
    else:
        with pytest.raises(LayoutError,
                           match=r"mcon of VGND and of VGND lie 0\.185 um apart.*ct\.2"):
            draw(desc)


@pytest.mark.parametrize("along, ok", [
    # On track 1 (510): met1 from 510 - 85 - 30 = 395 along x, 155 above the rail's 240;
    # along y from 510 - 85 - 60 = 365, 125 above it
    ("x", True), ("y", False),
])
def test_mcon_on_track_1_beside_the_rail(along, ok):
    desc = inverter(mcons=[Mcon("Y", 690, 510, along)])
    if ok:
        draw(desc)
    else:
        with pytest.raises(LayoutError, match=r"met1 of VGND and met1 of Y lie 0\.125 um apart"):
            draw(desc)


def test_met1_draws_m1_1_wide():
    wires = [Met1("Y", 400, 1190, 900, 1190), Met1("X", 1200, 600, 1200, 1800)]
    layout = draw(inverter(met1=wires))
    assert boxes(layout, "met1", "Y") == [(330, 1120, 970, 1260)]
    assert boxes(layout, "met1", "X") == [(1130, 530, 1270, 1870)]


@pytest.mark.parametrize("offset, ok", [(280, True), (275, False)])
def test_met1_spacing_m1_2(offset, ok):
    # Centre lines 280 apart leave 280 - 140 = 140
    desc = inverter(met1=[Met1("Y", 400, 1190, 1000, 1190),
                          Met1("X", 400, 1190 + offset, 1000, 1190 + offset)])
    if ok:
        draw(desc)
    else:
        with pytest.raises(LayoutError,
                           match=r"met1 of Y and met1 of X lie 0\.135 um apart.*m1\.2"):
            draw(desc)


@pytest.mark.parametrize("y, ok", [
    # The wire's bottom y - 70 must lie 140 above the rail's top at 240
    (450, True), (445, False),
])
def test_met1_beside_the_rail(y, ok):
    desc = inverter(met1=[Met1("Y", 400, y, 1000, y)])
    if ok:
        draw(desc)
    else:
        with pytest.raises(LayoutError, match=r"met1 of VGND and met1 of Y lie 0\.135 um apart"):
            draw(desc)


@pytest.mark.parametrize("wire", [Met1("Y", 400, 600, 1000, 700), Met1("Y", 1000, 600, 400, 600),
                                  Met1("Y", 400, 900, 400, 600), Met1("Y", 400, 600, 400, 600)])
def test_met1_is_horizontal_or_vertical_and_ordered(wire):
    with pytest.raises(LayoutError, match="not a horizontal or vertical line"):
        draw(inverter(met1=[wire]))


# ---------------------------------------------------------------------------------------------
# Shape checks on their own

def blank(width: int = 1380) -> CellLayout:
    return CellLayout("probe", width, 2380)


def test_shape_without_a_net_is_refused():
    layout = blank()
    layout.rect("poly", 400, 400, 600, 600)
    with pytest.raises(LayoutError, match="carries no net"):
        check_shapes(layout)


@pytest.mark.parametrize("order", ["A first", "B first"])
@pytest.mark.parametrize("gap, ok", [(170, True), (165, False)])
def test_two_nets_on_li1(order, gap, ok):
    layout = blank()
    shapes = [("A", 300), ("B", 300 + 200 + gap)]
    if order == "B first":
        shapes.reverse()
    for net, x in shapes:
        layout.rect("li1", x, 600, x + 200, 800, net)
    if ok:
        check_shapes(layout)
    else:
        with pytest.raises(LayoutError, match=r"li1 of [AB] and li1 of [AB] lie 0\.165 um apart "
                                              r"at \(0\.582, 0\.7\) um, under li\.3"):
            check_shapes(layout)


def test_two_nets_at_a_corner_are_measured_across_it():
    # 120 and 120 apart diagonally: 170 nm less a fraction, so under li.3; 125 and 120: 173 nm
    layout = blank()
    layout.rect("li1", 300, 300, 500, 500, "A")
    layout.rect("li1", 620, 620, 820, 820, "B")
    with pytest.raises(LayoutError, match=r"li1 of A and li1 of B lie 0\.17 um apart"):
        check_shapes(layout)
    layout = blank()
    layout.rect("li1", 300, 300, 500, 500, "A")
    layout.rect("li1", 625, 620, 825, 820, "B")
    check_shapes(layout)


@pytest.mark.parametrize("layer, rule", [("poly", "poly.2"), ("li1", r"li\.3"), ("met1", r"m1\.2")])
def test_touching_nets_are_refused(layer, rule):
    layout = blank()
    layout.rect(layer, 300, 300, 500, 500, "A")
    layout.rect(layer, 500, 300, 700, 500, "B")
    with pytest.raises(LayoutError, match=rf"{layer} of A and {layer} of B touch .*{rule}"):
        check_shapes(layout)


def test_one_net_apart_unless_bridged():
    # Two poly shapes of A 25 apart are a notch under poly.2 unless a third fills the room
    layout = blank()
    layout.rect("poly", 300, 300, 500, 500, "A")
    layout.rect("poly", 525, 300, 725, 500, "A")
    with pytest.raises(LayoutError, match=r"two poly shapes of A lie 0\.025 um apart"):
        check_shapes(layout)
    layout.rect("poly", 300, 300, 725, 500, "A")
    check_shapes(layout)
    # A bridge over part of the room leaves a notch
    layout = blank()
    layout.rect("poly", 300, 300, 500, 500, "A")
    layout.rect("poly", 525, 300, 725, 500, "A")
    layout.rect("poly", 300, 300, 725, 450, "A")
    with pytest.raises(LayoutError, match=r"two poly shapes of A lie 0\.025 um apart"):
        check_shapes(layout)


def test_one_net_touching_only_at_a_corner():
    layout = blank()
    layout.rect("met1", 300, 300, 500, 500, "A")
    layout.rect("met1", 500, 500, 700, 700, "A")
    with pytest.raises(LayoutError, match="touch only at a corner"):
        check_shapes(layout)


@pytest.mark.parametrize("gap, ok", [(170, True), (165, False)])
def test_licon_spacing_licon_2(gap, ok):
    layout = blank()
    layout.rect("licon1", 300, 300, 470, 470, "A")
    layout.rect("licon1", 470 + gap, 300, 640 + gap, 470, "A")
    if ok:
        check_shapes(layout)
    else:
        with pytest.raises(LayoutError,
                           match=r"licon1 of A and of A lie 0\.165 um apart.*licon\.2"):
            check_shapes(layout)


# ---------------------------------------------------------------------------------------------
# Pin stripes and other nets' licons

def pin_y_beside_poly_licon(contact_x: int) -> RowCell:
    """ulox_inv_1 with pin Y only (690, li.1 wide: 605..775) and the A poly licon at contact_x,
    bare of li1, so that only the pin's own check can see it."""
    columns = [Contact(260, "VGND", "VPWR"), Gate(475, "A", contact_x), Contact(690, "Y", "Y")]
    straps = [Strap("VGND", 260, "vgnd", "n"), Strap("VPWR", 260, "p", "vpwr"),
              Strap("Y", 690, "n", "p")]
    return cell(columns, straps=straps, pins=[Pin("Y", 1, direction="output")])


@pytest.mark.parametrize("contact_x, ok", [
    # The A licon's left edge x - 85 lies x - 85 - 775 from the stripe: 1030 leaves 170 (li.3),
    # 1025 leaves 165. The reach is li.1 / 2 + licon.1 / 2 + li.3 = 340 from the pin's centre; at
    # 85 - 85 + 170 = 170 the licon at 335 would go unseen.
    (1030, True), (1025, False),
])
def test_pin_stripe_near_a_licon_of_another_net(contact_x, ok):
    desc = pin_y_beside_poly_licon(contact_x)
    if ok:
        draw(desc)
    else:
        with pytest.raises(LayoutError,
                           match=r"pin Y \(0\.605 to 0\.775 um\) comes within li\.3 of "
                                 r"the poly licons of A at x = 1\.025 um"):
            draw(desc)


def pin_y_widened(contact_x: int) -> RowCell:
    """The drain at 1090 under pin Y on site 2 (1150), which widens over it to 1150 +- 145
    (1005..1295), and the A poly licon at contact_x."""
    columns = [Contact(260, "VGND", "VPWR"), Gate(475, "A", contact_x), Contact(1090, "Y", "Y")]
    straps = [Strap("VGND", 260, "vgnd", "n"), Strap("VPWR", 260, "p", "vpwr")]
    return cell(columns, straps=straps, pins=[Pin("Y", 2, direction="output")])


@pytest.mark.parametrize("contact_x, ok", [
    # 1005 - (x + 85): 750 leaves 170 from the widened stripe, 755 leaves 165. Before widening the
    # stripe ended at 1065, so the licon at 755 is seen only after it.
    (750, True), (755, False),
])
def test_pin_stripe_near_another_net_after_widening(contact_x, ok):
    desc = pin_y_widened(contact_x)
    if ok:
        layout = draw(desc)
        # Tracks 1..5 (425..1955) grow to the drain's licons with li.5: 280..2030
        assert boxes(layout, "li1.pin") == [(1005, 280, 1295, 2030)]
    else:
        with pytest.raises(LayoutError, match=r"pin Y .* the poly licons of A at x = 0\.755 um"):
            draw(desc)


def test_pin_stripe_widens_over_its_own_net_only():
    # Pin A on 1150 widens over A's poly licon at 1140 (10 + 85 = 95 either side) as before
    desc = inverter(pins=[Pin("A", 2)])
    assert boxes(draw(desc), "li1.pin") == [(1055, 425, 1245, 1955)]


# ---------------------------------------------------------------------------------------------
# The probe cell of tests/cases/elements_probe

def load_probe():
    spec = importlib.util.spec_from_file_location("elements_probe", PROBE_PATH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_probe_uses_every_element_and_draws(tmp_path):
    probe = load_probe()
    desc = probe.description()
    kinds = {type(item).__name__ for item in [*desc.columns, *desc.joins, *desc.wires, *desc.met1,
                                              *desc.mcons]}
    assert kinds == {"Contact", "Gate", "Break", "PolyJoin", "Wire", "Met1", "Mcon"}
    assert {g.rows for g in desc.columns if isinstance(g, Gate)} == {"np", "n", "p"}
    assert any(s.start.startswith("track") or s.end.startswith("track") for s in desc.straps)
    assert len(desc.mcons) == 2
    draw(desc)
    path = probe.write(tmp_path / "elements_probe.gds")
    top = gdstk.read_gds(str(path)).top_level()
    assert [c.name for c in top] == ["elements_probe"]
    assert [r.cell.name for r in top[0].references] == ["ulox_tap", "probe_elements", "ulox_tap"]


# ---------------------------------------------------------------------------------------------
# Straps that enclose their licons across

def test_strap_enclosing_across_is_li_5_wider_each_side_and_ends_at_the_licon():
    # The VGND source at 260 strapped to the rail with its li1 across: the n licon 360..530 gets
    # li1 85 + 80 = 165 either side (95..425) and no li1 above 530
    desc = inverter(straps=[Strap("VGND", 260, "vgnd", "n", enclose="x"),
                            Strap("VPWR", 260, "p", "vpwr"), Strap("Y", 690, "n", "p")])
    shapes = boxes(draw(desc), "li1", "VGND")
    assert (95, 360, 425, 530) in shapes
    assert max(y1 for _, _, _, y1 in shapes) == 530


def test_strap_enclosing_along_another_direction_fails():
    desc = inverter(straps=[Strap("VGND", 260, "vgnd", "n", enclose="z")])
    with pytest.raises(LayoutError, match="along 'x' or 'y'"):
        draw(desc)


def test_tg_xor2_vgnd_strap_must_enclose_across_beside_the_a_pad():
    # In ulox_xor2_tg_1 the A pad's li1 (515..685, 765..1095) lies 235 above the VGND licon top at
    # 530. Enclosed above and below, the VGND li1 reaches 610, 155 under the pad's li1, under li.3.
    from ulox.cells import xor2_tg
    desc = xor2_tg.description()
    draw(desc)
    desc.straps = [Strap(s.net, s.x, s.start, s.end) if (s.net, s.x) == ("VGND", 695) else s
                   for s in desc.straps]
    with pytest.raises(LayoutError, match=r"li1.*(VGND.*A|A.*VGND)"):
        draw(desc)
