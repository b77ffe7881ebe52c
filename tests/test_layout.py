"""The layout generator's own checks, the drawn cells, and their GDS.

Drives: ulox.layout.geom.CellLayout with single shapes; ulox.layout.draw on the descriptions of
ulox_inv_1 and ulox_tap; ulox.layout.gds.write, then gdstk.read_gds on the written file.
Measures: LayoutError and the rule or layer it names; cell widths; pin stripes against the tracks
y = 0.17 + 0.34 k um and the stripe centres x = 0.23 + 0.46 i um; the rectangles and labels read
back from GDS, by GDS layer and datatype. Window: one shape, one cell or one GDS file a case.

The expected numbers are typed here from the specification and the kit, not read from the
template: the site (0.46 um), the tracks, the mcon (0.17 um) and the kit's GDS numbers, as the
kit's KLayout layer properties (libs.tech/klayout/tech/sky130A.lyp) give them.
"""
from __future__ import annotations

from collections import Counter

import gdstk
import pytest

from ulox import tech
from ulox.cells import CELLS
from ulox.layout.draw import draw
from ulox.layout.gds import write
from ulox.layout.geom import CellLayout, LayoutError

SITE_NM = 460
ROW_NM = 2380
TRACK_Y_NM = {k: 170 + 340 * k for k in range(7)}
PIN_TRACKS = range(1, 6)
MCON_HALF_NM = 85           # ct.1 = 0.17 um

# The kit's GDS layer/datatype for each layer the generator draws.
KIT_GDS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44), "li1": (67, 20),
    "li1.pin": (67, 16), "li1.label": (67, 5), "mcon": (67, 44), "met1": (68, 20),
    "met1.pin": (68, 16), "met1.label": (68, 5), "nwell": (64, 20), "nwell.pin": (64, 16),
    "nwell.label": (64, 5), "pwell.pin": (122, 16), "pwell.label": (64, 59), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "areaid.sc": (81, 4), "prBoundary": (235, 4),
}


@pytest.fixture(scope="module")
def cells() -> dict[str, CellLayout]:
    return {name: draw(factory()) for name, factory in CELLS.items()}


def box(r) -> tuple[int, int, int, int]:
    return (r.x0, r.y0, r.x1, r.y1)


def blank() -> CellLayout:
    return CellLayout("probe", SITE_NM, ROW_NM)


# ---------------------------------------------------------------------------------------------
# geom's checks, one shape at a time.

@pytest.mark.parametrize("corners", [(0, 0, 1000, 173), (2, 0, 1000, 170), (0, 0, 1001, 170)])
def test_off_grid_rectangle_names_x1b(corners):
    with pytest.raises(LayoutError, match=r"x\.1b"):
        blank().rect("li1", *corners)


def test_float_coordinate_is_refused():
    with pytest.raises(LayoutError, match=r"x\.1b"):
        blank().rect("li1", 0, 0, 1000, 170.0)


def test_under_min_width_names_the_rule():
    with pytest.raises(LayoutError, match=r"li\.1"):
        blank().rect("li1", 0, 0, 1000, 165)            # 0.165 um
    blank().rect("li1", 0, 0, 1000, 170)                # 0.17 um passes
    with pytest.raises(LayoutError, match=r"m1\.1"):
        blank().rect("met1", 0, 0, 135, 1000)           # 0.135 um, m1.1 = 0.14 um
    with pytest.raises(LayoutError, match=r"poly\.1a"):
        blank().rect("poly", 0, 0, 145, 1000)


@pytest.mark.parametrize("layer", ["li2", "met6", ""])
def test_unknown_layer_is_named(layer):
    with pytest.raises(LayoutError, match=f"unknown layer '{layer}'"):
        blank().rect(layer, 0, 0, 170, 170)


@pytest.mark.parametrize("layer, size", [("licon1", (170, 340)), ("licon1", (180, 180)),
                                         ("mcon", (170, 190)), ("mcon", (340, 170))])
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
        blank().label("li1.label", "A", 232, 510)
    with pytest.raises(LayoutError, match=r"x\.1b"):
        blank().label("li1.label", "A", 230, 511)
    with pytest.raises(LayoutError, match="unknown layer 'li2.label'"):
        blank().label("li2.label", "A", 230, 510)


def test_rectangle_without_area():
    with pytest.raises(LayoutError, match="no area"):
        blank().rect("li1", 0, 0, 0, 170)


# ---------------------------------------------------------------------------------------------
# The drawn cells.

def test_cells_draw(cells):
    assert set(cells) == {"ulox_inv_1", "ulox_tap"}
    inv, tapc = cells["ulox_inv_1"], cells["ulox_tap"]
    assert inv.height == tapc.height == ROW_NM
    assert inv.width % SITE_NM == 0 and inv.width <= 3 * SITE_NM       # 1.38 um or less
    assert tapc.width == SITE_NM
    for c in cells.values():
        for layer in ("prBoundary", "areaid.sc"):
            assert [box(r) for r in c.on(layer)] == [(0, 0, c.width, ROW_NM)], layer


def pin_stripes(cell: CellLayout) -> list:
    return cell.on("li1.pin")


def test_inverter_has_pins_a_and_y(cells):
    inv = cells["ulox_inv_1"]
    assert len(pin_stripes(inv)) == 2
    assert sorted(l.text for l in inv.labels if l.layer == "li1.pin") == ["A", "Y"]
    assert pin_stripes(cells["ulox_tap"]) == []


@pytest.mark.parametrize("name", sorted(CELLS))
def test_pin_stripes_on_the_template(cells, name):
    """Each li1 pin stripe is centred on x = 0.23 + 0.46 i um and holds an mcon landing (0.17 um
    square centred on the stripe and on the track) on at least two of the tracks k = 1..5."""
    cell = cells[name]
    for s in pin_stripes(cell):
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


# ---------------------------------------------------------------------------------------------
# GDS.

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
