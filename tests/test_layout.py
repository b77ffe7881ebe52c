"""Layout generator checks, drawn cells and their GDS.

Numbers are typed from the specification and the kit, never read from the template: the site
(0.46 um), the tracks (y = 0.17 + 0.34 k um), the kit's rules in nm as its DRC manual gives them
(x.1b 5, difftap.3 270, poly.1a 150, poly.2 210, licon.1 170, licon.5a 40, licon.7 120,
licon.8 50, licon.8a 80, licon.11 55, licon.14 190, li.1 170, li.3 170, li.5 80, ct.1 170, m1.1 140),
and the GDS numbers of the kit's KLayout layer properties.
"""
from __future__ import annotations

import importlib.util
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from ulox import tech
from ulox.build import _lef_pins
from ulox.cells import CELLS, inv, xor2_aoi
from ulox.layout import draw as draw_module
from ulox.layout.describe import Contact, Gate, Pin, RowCell, Strap, TapCell
from ulox.layout.draw import draw
from ulox.layout.gds import write
from ulox.layout.geom import CellLayout, LayoutError
from ulox.template import derive

SITE_NM = 460
ROW_NM = 2380
TRACK_Y_NM = {k: 170 + 340 * k for k in range(7)}
PIN_TRACKS = range(1, 6)
MCON_HALF_NM = 85           # ct.1 = 0.17 um
WIDTH_NM = {"ulox_inv_1": 3 * SITE_NM, "ulox_tap": SITE_NM, "ulox_xor2_tg_1": 9 * SITE_NM,
            "ulox_xor2_aoi_1": 7 * SITE_NM, "ulox_xnor2_oai_1": 7 * SITE_NM}

# The kit's GDS layer/datatype for each layer the generator draws.
KIT_GDS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44), "li1": (67, 20),
    "li1.pin": (67, 16), "li1.label": (67, 5), "mcon": (67, 44), "met1": (68, 20),
    "met1.pin": (68, 16), "met1.label": (68, 5), "nwell": (64, 20), "nwell.pin": (64, 16),
    "nwell.label": (64, 5), "pwell.pin": (122, 16), "pwell.label": (64, 59), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "areaid.sc": (81, 4), "prBoundary": (235, 4),
}

# Inverter columns
# Drain on pin track 1: x = 230 + 460 = 690.
# Gate: 690 - licon.1 / 2 - licon.11 - poly.1a / 2 = 690 - 85 - 55 - 75 = 475.
# Source: 475 - 75 - 55 - 85 = 260, which puts its diffusion edge at 260 - 85 - licon.5a (40)
# = 135 = difftap.3 / 2 from the left side.
# Poly licon: 1380 - poly.2 / 2 - licon.8 - licon.1 / 2 = 1380 - 105 - 50 - 85 = 1140, so its pad
# ends 105 = poly.2 / 2 from the right side.
SOURCE_X, GATE_X, DRAIN_X, POLY_LICON_X = 260, 475, 690, 1140


def inverter(source_x=SOURCE_X, gate_x=GATE_X, drain_x=DRAIN_X, contact_x=POLY_LICON_X,
             length=150, columns=None, straps=None, pins=None, sites=3) -> RowCell:
    """An inverter-like description; a test moves one column or swaps one list."""
    if columns is None:
        columns = [Contact(source_x, "VGND", "VPWR"), Gate(gate_x, "A", contact_x, length),
                   Contact(drain_x, "Y", "Y")]
    if straps is None:
        straps = [Strap("VGND", source_x, "vgnd", "n"), Strap("VPWR", source_x, "p", "vpwr"),
                  Strap("Y", drain_x, "n", "p")]
    if pins is None:
        pins = [Pin("A", site=2), Pin("Y", site=1, direction="output")]
    return RowCell("probe_inv", sites, columns, straps, pins,
                   ("A", "VGND", "VNB", "VPB", "VPWR", "Y"))


@pytest.fixture(scope="module")
def cells() -> dict[str, CellLayout]:
    return {name: draw(factory()) for name, factory in CELLS.items()}


def box(r) -> tuple[int, int, int, int]:
    return (r.x0, r.y0, r.x1, r.y1)


def blank() -> CellLayout:
    return CellLayout("probe", SITE_NM, ROW_NM)


# ---------------------------------------------------------------------------------------------
# Single shapes

@pytest.mark.parametrize("corners", [(0, 0, 1000, 171), (1, 0, 1000, 170), (0, 0, 1001, 170)])
def test_off_grid_rectangle_names_x1b(corners):
    with pytest.raises(LayoutError, match=r"x\.1b"):
        blank().rect("li1", *corners)


def test_float_coordinate_is_refused():
    with pytest.raises(LayoutError, match=r"x\.1b"):
        blank().rect("li1", 0, 0, 1000, 170.0)


@pytest.mark.parametrize("layer, rule, under, at", [
    ("li1", r"li\.1", 165, 170),
    ("met1", r"m1\.1", 135, 140),
    ("poly", r"poly\.1a", 145, 150),
])
def test_min_width_just_under_and_at(layer, rule, under, at):
    with pytest.raises(LayoutError, match=rule):
        blank().rect(layer, 0, 0, 1000, under)
    blank().rect(layer, 0, 0, 1000, at)


@pytest.mark.parametrize("layer", ["li2", "met6", ""])
def test_unknown_layer_is_named(layer):
    with pytest.raises(LayoutError, match=f"unknown layer '{layer}'"):
        blank().rect(layer, 0, 0, 170, 170)


@pytest.mark.parametrize("layer, size", [
    ("licon1", (175, 170)), ("licon1", (170, 175)), ("licon1", (170, 340)),
    ("mcon", (175, 170)), ("mcon", (170, 175)), ("mcon", (340, 170)),
])
def test_cut_not_017_square(layer, size):
    with pytest.raises(LayoutError, match="0.17 um square"):
        blank().rect(layer, 0, 0, *size)


def test_cut_017_square_passes():
    c = blank()
    c.rect("licon1", 0, 0, 170, 170)
    c.rect("mcon", 0, 0, 170, 170)


def test_label_checks():
    blank().label("li1.label", "A", 230, 510)
    with pytest.raises(LayoutError, match=r"x\.1b"):
        blank().label("li1.label", "A", 231, 510)
    with pytest.raises(LayoutError, match=r"x\.1b"):
        blank().label("li1.label", "A", 230, 511)
    with pytest.raises(LayoutError, match="unknown layer 'li2.label'"):
        blank().label("li2.label", "A", 230, 510)


def test_rectangle_without_area():
    # li1.pin has no width rule of its own, so only the area check stands between it and GDS
    with pytest.raises(LayoutError, match="no area"):
        blank().rect("li1.pin", 0, 0, 0, 170)
    with pytest.raises(LayoutError, match="no area"):
        blank().rect("li1.pin", 0, 170, 170, 170)
    blank().rect("li1.pin", 0, 0, 5, 170)


# ---------------------------------------------------------------------------------------------
# Descriptions just past each check of the drawing

def test_inverter_columns_are_the_hand_sums():
    assert inv.description().columns == inverter().columns
    draw(inverter())


@pytest.mark.parametrize("sites", [0, -1, 1.5, "1", True])
def test_sites_must_be_a_whole_positive_count(sites):
    with pytest.raises(LayoutError, match="whole number of sites"):
        draw(TapCell("probe_tap", sites=sites))
    with pytest.raises(LayoutError, match="whole number of sites"):
        draw(inverter(sites=sites))


def test_one_site_tap_draws():
    assert draw(TapCell("probe_tap", sites=1)).width == 460


def test_row_cell_needs_both_kinds_of_column():
    gate = Gate(GATE_X, "A", POLY_LICON_X)
    contacts = [Contact(SOURCE_X, "VGND", "VPWR"), Contact(DRAIN_X, "Y", "Y")]
    with pytest.raises(LayoutError, match="needs contact and gate columns"):
        draw(inverter(columns=contacts, pins=[]))
    with pytest.raises(LayoutError, match="needs contact and gate columns"):
        draw(inverter(columns=[gate], straps=[], pins=[]))


def test_columns_right_to_left_are_refused():
    # Drawn as given, the diffusion would run from the last contact to the first and leave both
    # contact columns outside it.
    with pytest.raises(LayoutError, match="left-to-right"):
        draw(inverter(columns=list(reversed(inverter().columns))))


@pytest.mark.parametrize("case, inside, past", [
    # Left: the diffusion edge is x - 85 - 40; 260 leaves 135 = difftap.3 / 2, 255 leaves 130.
    ("left", {"source_x": 260}, {"source_x": 255}),
    # Right: 1380 - (x + 125); 1120 leaves 135, 1125 leaves 130. There the Y strap would cover
    # the poly licon at 1140 and pin A the drain's licons, so the poly licon moves to x = 240 and
    # the case has no pins.
    ("right", {"drain_x": 1120, "contact_x": 240, "pins": []},
     {"drain_x": 1125, "contact_x": 240, "pins": []}),
])
def test_diffusion_side_clearance(case, inside, past):
    draw(inverter(**inside))
    with pytest.raises(LayoutError, match=r"difftap\.3 / 2"):
        draw(inverter(**past))


@pytest.mark.parametrize("case, inside, past", [
    # Drain licon edge 690 - 85 = 605, gate edge 475 + 75 = 550: 55 nm = licon.11. At 685, 50 nm.
    ("right of the gate", {"drain_x": 690}, {"drain_x": 685}),
    # Source licon edge 260 + 85 = 345, gate edge 475 - 75 = 400: 55 nm. At 265, 50 nm.
    ("left of the gate", {"source_x": 260}, {"source_x": 265}),
])
def test_licon_11_to_the_gate(case, inside, past):
    draw(inverter(**inside))
    with pytest.raises(LayoutError, match=r"licon\.11"):
        draw(inverter(**past))


@pytest.mark.parametrize("length", [151, 145, 155])
def test_gate_length_must_halve_onto_the_grid(length):
    # Halved by 2 onto the 5 nm grid, a 151 nm gate would be drawn 150 nm long without a word.
    with pytest.raises(LayoutError, match="does not halve"):
        draw(inverter(length=length))


def test_gate_length_under_poly_1a():
    # 140 nm is the first length under poly.1a = 150 nm whose halves lie on the grid.
    with pytest.raises(LayoutError, match=r"poly\.1a"):
        draw(inverter(length=140))
    draw(inverter(length=150))


def test_gate_length_defaults_to_poly_1a():
    assert Gate(0, "A", 0).length == 150


@pytest.mark.parametrize("case, inside, past", [
    # Right: pad edge x + 85 + 50; 1380 - (1140 + 135) = 105 = poly.2 / 2, 1145 leaves 100.
    ("right", POLY_LICON_X, 1145),
    # Left: pad edge x - 135; 240 - 135 = 105, 235 leaves 100.
    ("left", 240, 235),
])
def test_poly_pad_half_poly_2_from_the_side(case, inside, past):
    draw(inverter(contact_x=inside))
    with pytest.raises(LayoutError, match=r"half of poly\.2"):
        draw(inverter(contact_x=past))


def test_no_licon_fits_a_narrow_nfet(monkeypatch):
    # A licon with licon.7 at both ends needs 170 + 2 x 120 = 410 nm of n-diffusion. The template
    # accepts any Wn from difftap.2_sc (360 nm) up, so Wn = 405 nm must be refused here.
    monkeypatch.setattr(draw_module, "T", derive(wn_nm=410))
    draw(inverter())
    monkeypatch.setattr(draw_module, "T", derive(wn_nm=405))
    with pytest.raises(LayoutError, match="no licon fits"):
        draw(inverter())


def wide_nfet_template():
    """A stand-in template whose n-diffusion runs from 235 to 915 nm (Wn = 680 nm). nsd.2 = 200
    moves only the implants, so that the n-tap still fits above the wider n row."""
    return derive(lambda name: 200 if name == "nsd.2" else tech.rule(name), wn_nm=680)


def test_straps_and_pins_cover_the_licons_drawn_on_a_wide_nfet(monkeypatch):
    # Wn = 680 nm less licon.7 (120) at both ends leaves 440 nm: one licon, since two take
    # 170 + 170 + 170 = 510. Centred, it runs from (235 + 915 - 170) / 2 = 490 to 660 nm. A stack
    # worked out again with a smaller enclosure would hold two licons here.
    monkeypatch.setattr(draw_module, "T", wide_nfet_template())
    cell = draw(inverter())
    licons = [s for s in cell.on("licon1") if 235 <= s.y0 and s.y1 <= 915]
    print(f"n-row licons on Wn = 680 nm: {[box(s) for s in licons]}")
    assert sorted((s.x0 + s.x1) // 2 for s in licons) == [SOURCE_X, DRAIN_X]
    assert all((s.y0, s.y1) == (490, 660) for s in licons)

    # Check that each diffusion licon lies under li1 of its net, li.5 (80) past it along y
    rows = [(235, 915), (1510, 2145)]
    for licon in cell.on("licon1"):
        if not any(y0 <= licon.y0 and licon.y1 <= y1 for y0, y1 in rows):
            continue
        covering = [s for s in cell.on("li1") if s.net == licon.net and s.x0 <= licon.x0
                    and licon.x1 <= s.x1 and s.y0 <= licon.y0 - 80 and licon.y1 + 80 <= s.y1]
        print(f"licon of {licon.net} at {box(licon)}: {len(covering)} li1 shapes cover it")
        assert covering

    # Check that every li1 end on a diffusion row sits li.5 past a drawn licon of its column
    for s in cell.on("li1"):
        x = (s.x0 + s.x1) // 2
        if x not in (SOURCE_X, DRAIN_X):
            continue
        cuts = [c for c in cell.on("licon1") if c.net == s.net and (c.x0 + c.x1) // 2 == x]
        for end, sign in ((s.y0, 1), (s.y1, -1)):
            if any(y0 <= end <= y1 for y0, y1 in rows):
                reached = end + sign * 80
                print(f"li1 of {s.net} at x = {x} ends at {end}; licon edge wanted at {reached}")
                assert reached in [c.y0 if sign > 0 else c.y1 for c in cuts]


@pytest.mark.parametrize("strap", [Strap("Y", DRAIN_X + 5, "n", "p"),
                                   Strap("Y", DRAIN_X, "n", "vdd")])
def test_strap_to_a_level_without_licon(strap):
    with pytest.raises(LayoutError, match="which has no licon there"):
        draw(inverter(straps=[strap]))


@pytest.mark.parametrize("first, last", [(0, 2), (4, 6), (3, 3), (3, 2)])
def test_pin_tracks_outside_1_to_5(first, last):
    with pytest.raises(LayoutError, match=r"tracks 1\.\.5"):
        draw(inverter(pins=[Pin("A", 2, first, last)]))


@pytest.mark.parametrize("first, last", [(1, 2), (4, 5), (1, 5)])
def test_pin_tracks_inside_1_to_5(first, last):
    draw(inverter(pins=[Pin("A", 2, first, last)]))


def with_rule(name: str, nm: int):
    """The kit's rule lookup with one rule changed."""
    kit = tech.rule
    return lambda rule: nm if rule == name else kit(rule)


@pytest.mark.parametrize("li_1, strap", [
    # li.1 wider than licon.1 (170): the strap is li.1 wide, 690 - 100 to 690 + 100
    (200, (590, 790)),
    # li.1 narrower: the strap still covers the licon, 690 - 85 to 690 + 85
    (150, (605, 775)),
])
def test_strap_width_is_the_wider_of_li_1_and_licon_1(monkeypatch, li_1, strap):
    monkeypatch.setattr(draw_module, "r", with_rule("li.1", li_1))
    cell = draw(inverter(straps=[Strap("Y", DRAIN_X, "n", "p")], pins=[]))
    assert [(r.x0, r.x1) for r in cell.on("li1") if r.x0 > 0] == [strap]
    tap = draw(TapCell("probe_tap"))
    # The tap's straps sit on x = 230 the same way
    assert {(r.x0, r.x1) for r in tap.on("li1") if r.x0 > 0} == {(strap[0] - 460, strap[1] - 460)}


@pytest.mark.parametrize("poly_2, contact_x", [
    # 1380 - 210 / 2 - 50 - 85 = 1140, left of pin track 2 (1150): the spacing wins
    (210, 1140),
    # 1380 - 170 / 2 - 50 - 85 = 1160, right of 1150: the pin track wins
    (170, 1150),
])
def test_inverter_poly_licon_takes_the_lesser_x(monkeypatch, poly_2, contact_x):
    monkeypatch.setattr(tech, "rule", with_rule("poly.2", poly_2))
    gate = inv.description().columns[1]
    assert gate.contact_x == contact_x


def test_pin_defaults_to_tracks_1_to_5():
    pin = Pin("A", 0)
    assert (pin.first, pin.last) == (1, 5)


def shifted_left_cell(shift: int) -> RowCell:
    """The inverter moved right by `shift` nm, with a pin B on site 0 over its first column."""
    x0, x1, x2 = SOURCE_X + shift, GATE_X + shift, DRAIN_X + shift
    columns = [Contact(x0, "B", "B"), Gate(x1, "A", POLY_LICON_X), Contact(x2, "Y", "Y")]
    straps = [Strap("B", x0, "n", "p"), Strap("Y", x2, "n", "p")]
    return inverter(columns=columns, straps=straps, pins=[Pin("B", 0), Pin("A", 2)])


def shifted_right_cell(drain_x: int) -> RowCell:
    """The inverter with its drain at drain_x, pin Y on site 2 over it, and the poly licon moved
    out of that pin's reach to x = 240."""
    return inverter(drain_x=drain_x, contact_x=240, pins=[Pin("Y", 2, direction="output")])


@pytest.mark.parametrize("case, inside, past", [
    # Left: pin B at x = 230 widens to cover the licon at x, out to 230 - (x - 230) - 85. With
    # x = 290 that is 85 = li.3 / 2 from the side; with 295, 80.
    ("left", lambda: shifted_left_cell(30), lambda: shifted_left_cell(35)),
    # Right: pin Y at x = 1150 widens over the drain licons at x, out to 1150 + (1150 - x) + 85.
    # With x = 1090 that is 1295, 85 from the side; with 1085, 1300, 80 from it.
    ("right", lambda: shifted_right_cell(1090), lambda: shifted_right_cell(1085)),
])
def test_pin_stripe_half_li_3_from_the_side(case, inside, past):
    draw(inside())
    with pytest.raises(LayoutError, match=r"half of li\.3"):
        draw(past())


def test_pin_stripe_widens_over_the_licons_it_reaches():
    # Pin Y on x = 1150 over the drain licons at 1090 reaches 1150 - 1090 + 85 = 145 each way
    stripes = draw(shifted_right_cell(1090)).on("li1.pin")
    assert [(r.x0, r.x1) for r in stripes] == [(1005, 1295)]
    # Pin A on x = 1150 over the poly licon at 1140 reaches 10 + 85 = 95 each way; pin Y on
    # x = 690 over the drain licons at 690 is li.1 wide, 690 - 85 to 690 + 85
    stripes = draw(inverter()).on("li1.pin")
    assert sorted((r.x0, r.x1) for r in stripes) == [(605, 775), (1055, 1245)]


@pytest.mark.parametrize("site", [-1, 3])
def test_pin_site_outside_the_cell(site):
    # A 3-site cell holds pin sites 0..2
    with pytest.raises(LayoutError, match=r"half of li\.3"):
        draw(inverter(pins=[Pin("A", site)]))


# ---------------------------------------------------------------------------------------------
# The drawn cells

def test_cells_draw(cells):
    assert set(cells) == {"ulox_inv_1", "ulox_tap", "ulox_xor2_tg_1", "ulox_xor2_aoi_1",
                          "ulox_xnor2_oai_1"}
    for name, c in cells.items():
        assert (c.width, c.height) == (WIDTH_NM[name], ROW_NM), name
        for layer in ("prBoundary", "areaid.sc"):
            assert [box(r) for r in c.on(layer)] == [(0, 0, WIDTH_NM[name], ROW_NM)], layer


def pin_stripes(cell: CellLayout) -> list:
    return cell.on("li1.pin")


def test_inverter_has_pins_a_and_y(cells):
    inv_cell = cells["ulox_inv_1"]
    assert len(pin_stripes(inv_cell)) == 2
    assert sorted(l.text for l in inv_cell.labels if l.layer == "li1.pin") == ["A", "Y"]


def test_tap_has_no_pin_stripes(cells):
    assert pin_stripes(cells["ulox_tap"]) == []


ROW_CELLS = sorted(name for name, factory in CELLS.items() if isinstance(factory(), RowCell))


@pytest.mark.parametrize("name", ROW_CELLS)
def test_pin_stripes_on_the_template(cells, name):
    """Each li1 pin stripe is centred on x = 0.23 + 0.46 i um and holds an mcon landing (0.17 um
    square centred on the stripe and on the track) on at least two of the tracks k = 1..5."""
    cell = cells[name]
    stripes = pin_stripes(cell)
    assert stripes, f"{name} has no pin stripes"
    for s in stripes:
        xc2 = s.x0 + s.x1                        # twice the centre, to stay in whole nm
        assert (xc2 - SITE_NM) % (2 * SITE_NM) == 0, f"{name}: stripe centre {xc2 / 2} nm"
        xc = xc2 // 2
        assert s.x0 <= xc - MCON_HALF_NM and xc + MCON_HALF_NM <= s.x1
        landings = [k for k in PIN_TRACKS
                    if s.y0 <= TRACK_Y_NM[k] - MCON_HALF_NM and TRACK_Y_NM[k] + MCON_HALF_NM <= s.y1]
        assert len(landings) >= 2, f"{name}: stripe at x = {xc} nm lands on tracks {landings}"
        assert box(s) in [box(r) for r in cell.on("li1")], "the pin stripe is not drawn on li1"
        labels = [l for l in cell.labels if l.layer == "li1.pin"
                  and s.x0 <= l.x <= s.x1 and s.y0 <= l.y <= s.y1]
        assert len(labels) == 1


def test_supply_labels(cells):
    def texts(cell, layer):
        return sorted(l.text for l in cell.labels if l.layer == layer)
    inv_cell, tap_cell = cells["ulox_inv_1"], cells["ulox_tap"]
    assert texts(inv_cell, "met1.pin") == ["VGND", "VPWR"]
    assert texts(inv_cell, "pwell.pin") == ["VNB"]
    assert texts(inv_cell, "nwell.pin") == ["VPB"]
    assert texts(tap_cell, "met1.pin") == ["VGND", "VPWR"]
    assert texts(tap_cell, "pwell.pin") == texts(tap_cell, "nwell.pin") == []


def test_lef_pin_uses():
    assert _lef_pins(inv.description()) == [
        ("A", "input", "signal"), ("VGND", "inout", "ground"), ("VNB", "inout", "ground"),
        ("VPB", "inout", "power"), ("VPWR", "inout", "power"), ("Y", "output", "signal")]
    assert _lef_pins(TapCell("probe_tap")) == [("VGND", "inout", "ground"),
                                               ("VPWR", "inout", "power")]
    with pytest.raises(ValueError, match="port B has no pin"):
        _lef_pins(RowCell("probe_inv", 3, inverter().columns, pins=[Pin("A", 2)],
                          ports=("A", "B")))


# ---------------------------------------------------------------------------------------------
# GDS

def test_project_layers_are_the_kit_numbers():
    assert {name: tech.layers()[name] for name in KIT_GDS} == KIT_GDS


def shapes_read_back(path) -> tuple[Counter, Counter, list[str]]:
    lib = gdstk.read_gds(str(path), unit=1e-9)           # coordinates in nm
    tops = lib.top_level()
    assert len(tops) == 1
    rects, labels = Counter(), Counter()
    for poly in tops[0].polygons:
        pts = [(round(x), round(y)) for x, y in poly.points]
        xs, ys = sorted({p[0] for p in pts}), sorted({p[1] for p in pts})
        assert len(pts) == 4 and len(xs) == 2 and len(ys) == 2, f"not a rectangle: {pts}"
        rects[(poly.layer, poly.datatype, xs[0], ys[0], xs[1], ys[1])] += 1
    for lab in tops[0].labels:
        x, y = lab.origin
        labels[(lab.layer, lab.texttype, lab.text, round(x), round(y))] += 1
    return rects, labels, [c.name for c in tops]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_gds_round_trip(cells, tmp_path, name):
    cell = cells[name]
    path = write(cell, tmp_path / f"{name}.gds")
    rects, labels, tops = shapes_read_back(path)
    assert tops == [name]
    want_rects = Counter((*KIT_GDS[r.layer], r.x0, r.y0, r.x1, r.y1) for r in cell.rects)
    want_labels = Counter((*KIT_GDS[l.layer], l.text, l.x, l.y) for l in cell.labels)
    assert rects == want_rects
    assert labels == want_labels
    drawn = {KIT_GDS[r.layer] for r in cell.rects}
    if name == "ulox_tap":
        assert {(65, 44), (94, 20), (93, 44), (64, 20), (81, 4), (68, 20), (67, 20)} <= drawn
    else:
        assert {(65, 20), (66, 20), (67, 20), (68, 20), (64, 20), (93, 44), (94, 20), (95, 20),
                (81, 4)} <= drawn


def test_gds_of_the_boundary_in_um(cells, tmp_path):
    # The GDS user unit is 1 um: the inverter's boundary reads back as 1.38 x 2.38 um.
    path = write(cells["ulox_inv_1"], tmp_path / "inv.gds")
    lib = gdstk.read_gds(str(path))
    assert lib.unit == pytest.approx(1e-6)
    boundary = [p for p in lib.top_level()[0].polygons if (p.layer, p.datatype) == (235, 4)]
    assert len(boundary) == 1
    xs = sorted({round(x, 6) for x, _ in boundary[0].points})
    ys = sorted({round(y, 6) for _, y in boundary[0].points})
    assert (xs, ys) == ([0, 1.38], [0, 2.38])


# ---------------------------------------------------------------------------------------------
# Fault F2

def test_aoi_inner_node_cut_still_draws(tmp_path):
    """The F2 patch applies to the description, removes the one met1 wire of P, and the cut cell
    still draws, so that the fault's `make gds` builds."""
    source = Path("ulox/cells/xor2_aoi.py")
    copy = tmp_path / source
    copy.parent.mkdir(parents=True)
    shutil.copy(source, copy)
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i",
                           str(Path("tests/faults/cut_aoi_inner.patch").resolve())],
                          capture_output=True, text=True)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stderr

    spec = importlib.util.spec_from_file_location("cut_xor2_aoi", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    whole, cut = xor2_aoi.description(), module.description()
    assert [w for w in whole.met1 if w.net == "P"] != []
    assert [w for w in cut.met1 if w.net == "P"] == []
    assert [w for w in whole.met1 if w not in cut.met1] == [w for w in whole.met1 if w.net == "P"]

    # Only the met1 pads of P's two mcons stay, one on each contact
    pads = [r for r in draw(cut).on("met1") if r.net == "P"]
    assert len(pads) == 2 and pads[0].x1 < pads[1].x0
