"""Array builder and the tap corner case."""
from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from ulox import array
from ulox.array import ArrayError
from ulox.cells import CELLS
from ulox.layout.draw import draw
from ulox.layout.gds import write

CASES = Path(__file__).parent / "cases"
TAP_CORNER_ROWS = CASES / "tap_corner" / "rows.txt"
ERRORS = CASES / "array"

SITE_NM = 460
ROW_NM = 2380
SITES = {"ulox_tap": 1, "ulox_inv_1": 3}
TAP, INV = "ulox_tap", "ulox_inv_1"
MET1_LABEL = (68, 5)
PR_BOUNDARY = (235, 4)

# Row 0 is upright, with VGND at its bottom and VPWR at its top. Row 1 is flipped, so its bottom is
# VPWR, shared with row 0, and its top is VGND. Row 2 is upright again on that VGND.
RAIL_NET = {0: "VGND", 1: "VPWR", 2: "VGND", 3: "VPWR"}


def rows_of(path: Path) -> list[list[str]]:
    rows = []
    for line in path.read_text().splitlines():
        names = line.split("#")[0].split()
        if names:
            rows.append(names)
    return rows


def spans(row: list[str]) -> list[tuple[int, int, str]]:
    """(left, right, cell) in sites, left to right."""
    out, x = [], 0
    for name in row:
        out.append((x, x + SITES[name], name))
        x += SITES[name]
    return out


def corners(rows: list[list[str]]) -> set[tuple[str, tuple[str, str, str, str]]]:
    """(rail net, (upper left, upper right, lower left, lower right)) where four cells meet."""
    found = set()
    for k in range(len(rows) - 1):
        lower = {right: (a, b) for (_, right, a), (_, _, b)
                 in zip(spans(rows[k]), spans(rows[k])[1:])}
        upper = {right: (a, b) for (_, right, a), (_, _, b)
                 in zip(spans(rows[k + 1]), spans(rows[k + 1])[1:])}
        for x in lower.keys() & upper.keys():
            found.add((RAIL_NET[k + 1], upper[x] + lower[x]))
    return found


# ---------------------------------------------------------------------------------------------
# The case's rows, read here without the builder.

@pytest.fixture(scope="module")
def case_rows() -> list[list[str]]:
    rows = rows_of(TAP_CORNER_ROWS)
    print(f"{TAP_CORNER_ROWS.name}: {len(rows)} rows, {[len(r) for r in rows]} cells")
    return rows


@pytest.mark.parametrize("net", ["VPWR", "VGND"])
@pytest.mark.parametrize("quadrants", [(TAP, INV, INV, TAP), (INV, TAP, TAP, INV)],
                         ids=["tap_upper_left", "tap_upper_right"])
def test_case_has_crossed_tap_and_inverter(case_rows, net, quadrants):
    assert (net, quadrants) in corners(case_rows)


# Quadrants are (upper left, upper right, lower left, lower right); the diagonals are 0-3 and 1-2.
@pytest.mark.parametrize("net", ["VPWR", "VGND"])
@pytest.mark.parametrize("tap_at, inverter_at", [(0, 3), (3, 0), (1, 2), (2, 1)],
                         ids=["tap_upper_left", "tap_lower_right", "tap_upper_right",
                              "tap_lower_left"])
def test_case_has_tap_diagonal_to_inverter(case_rows, net, tap_at, inverter_at):
    assert any(quadrants[tap_at] == TAP and quadrants[inverter_at] == INV
               for rail, quadrants in corners(case_rows) if rail == net)


@pytest.mark.parametrize("net", ["VPWR", "VGND"])
def test_case_has_tap_over_tap(case_rows, net):
    stacked = [(x0, x1) for k in range(len(case_rows) - 1) if RAIL_NET[k + 1] == net
               for x0, x1, name in spans(case_rows[k])
               if name == TAP and (x0, x1, TAP) in spans(case_rows[k + 1])]
    assert stacked


@pytest.mark.parametrize("flipped", [False, True], ids=["upright", "flipped"])
def test_case_has_tap_beside_tap(case_rows, flipped):
    pairs = [k for k, row in enumerate(case_rows) if (k % 2 == 1) == flipped
             for a, b in zip(row, row[1:]) if a == b == TAP]
    assert pairs


def test_case_rows_are_equally_wide(case_rows):
    assert len({sum(SITES[n] for n in row) for row in case_rows}) == 1


# ---------------------------------------------------------------------------------------------
# The written GDS.

@pytest.fixture(scope="module")
def cell_gds(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("gds")
    for name, factory in CELLS.items():
        write(draw(factory()), folder / f"{name}.gds")
    return folder


@pytest.fixture(scope="module")
def case_gds(cell_gds, tmp_path_factory) -> gdstk.Cell:
    out = tmp_path_factory.mktemp("array") / "tap_corner.gds"
    array.build(TAP_CORNER_ROWS, out, cell_gds)
    library = gdstk.read_gds(str(out))
    tops = library.top_level()
    assert [c.name for c in tops] == ["tap_corner"]
    return tops[0]


def nm(value: float) -> int:
    return round(value * 1000)


def boundary(reference: gdstk.Reference) -> tuple[int, int, int, int]:
    boxes = [p.bounding_box() for p in reference.get_polygons(layer=PR_BOUNDARY[0],
                                                              datatype=PR_BOUNDARY[1])]
    assert len(boxes) == 1
    (x0, y0), (x1, y1) = boxes[0]
    return nm(x0), nm(y0), nm(x1), nm(y1)


def test_references_sit_where_the_rows_say(case_rows, case_gds):
    placed = sorted((boundary(r)[1], boundary(r)[0], r.cell.name, boundary(r))
                    for r in case_gds.references)
    expected = sorted((k * ROW_NM, x0 * SITE_NM, name,
                       (x0 * SITE_NM, k * ROW_NM, x1 * SITE_NM, (k + 1) * ROW_NM))
                      for k, row in enumerate(case_rows) for x0, x1, name in spans(row))
    print(f"tap_corner: {len(placed)} references")
    assert placed == expected


def test_rows_share_their_rails(case_gds):
    # Every cell labels VGND and VPWR on its own rails, and the flip decides which edge each is on.
    for reference in case_gds.references:
        _, y0, _, y1 = boundary(reference)
        labels = {(label.text, nm(label.origin[1]))
                  for label in reference.get_labels(layer=MET1_LABEL[0], texttype=MET1_LABEL[1])}
        assert labels == {(RAIL_NET[y0 // ROW_NM], y0), (RAIL_NET[y1 // ROW_NM], y1)}


def test_every_rail_is_labelled_in_the_top_cell(case_gds):
    labels = sorted((nm(label.origin[1]), label.text) for label in case_gds.labels
                    if (label.layer, label.texttype) == MET1_LABEL)
    assert labels == [(0, "VGND"), (2380, "VPWR"), (4760, "VGND"), (7140, "VPWR")]


def test_main_prints_what_it_wrote(cell_gds, tmp_path, capsys):
    out = tmp_path / "tap_corner.gds"
    assert array.main([str(TAP_CORNER_ROWS), str(out), "--gds", str(cell_gds)]) == 0
    assert out.is_file()
    assert f"wrote {out}" in capsys.readouterr().out


# ---------------------------------------------------------------------------------------------
# Rows files that build nothing.

def build_fails(rows: Path, cell_gds: Path, tmp_path: Path, match: str) -> None:
    out = tmp_path / "out.gds"
    with pytest.raises(ArrayError, match=match):
        array.build(rows, out, cell_gds)
    assert not out.exists()


def test_unknown_cell(cell_gds, tmp_path):
    build_fails(ERRORS / "unknown_cell.txt", cell_gds, tmp_path,
                r"unknown_cell\.txt:2: unknown cell 'sky130_fd_sc_hd__inv_1'")


# Rows one site apart fail with the wider row on top and below. Equal rows build.
@pytest.mark.parametrize("case, widths", [
    ("top_row_wider", "row 0 is 4 sites, row 1 is 5 sites"),
    ("bottom_row_wider", "row 0 is 5 sites, row 1 is 4 sites"),
])
def test_rows_one_site_apart(cell_gds, tmp_path, case, widths):
    build_fails(ERRORS / f"{case}.txt", cell_gds, tmp_path, f"not equally wide: {widths}")


def test_equal_rows_build(cell_gds, tmp_path):
    placements = array.build(ERRORS / "equal_rows.txt", tmp_path / "equal.gds", cell_gds)
    assert len(placements) == 4


@pytest.mark.parametrize("case", ["empty", "comments_only"])
def test_no_rows(cell_gds, tmp_path, case):
    build_fails(ERRORS / f"{case}.txt", cell_gds, tmp_path, "no rows")


def test_commas_are_not_cell_names(cell_gds, tmp_path):
    build_fails(ERRORS / "commas.txt", cell_gds, tmp_path, r"commas\.txt:1: 'ulox_inv_1,ulox_tap'")


def test_binary_rows_file(cell_gds, tmp_path):
    rows = tmp_path / "rows.txt"
    rows.write_bytes(b"ulox_tap \xff\xfe\x00ulox_inv_1\n")
    build_fails(rows, cell_gds, tmp_path, "not UTF-8")


def test_missing_rows_file(cell_gds, tmp_path):
    build_fails(tmp_path / "none.txt", cell_gds, tmp_path, "no such rows file")


def test_rows_file_that_is_a_folder(cell_gds, tmp_path):
    build_fails(ERRORS, cell_gds, tmp_path, "can't be read")


def test_main_reports_an_error(cell_gds, tmp_path, capsys):
    out = tmp_path / "out.gds"
    assert array.main([str(ERRORS / "empty.txt"), str(out), "--gds", str(cell_gds)]) == 1
    assert "array: " in capsys.readouterr().err
    assert not out.exists()


# ---------------------------------------------------------------------------------------------
# Cell GDS that can't be placed.

def gds_folder(tmp_path: Path, cell_gds: Path, tap: gdstk.Library | bytes | None) -> Path:
    """The drawn ulox_inv_1, and ulox_tap replaced by `tap` (None leaves it out)."""
    folder = tmp_path / "gds"
    folder.mkdir()
    (folder / "ulox_inv_1.gds").write_bytes((cell_gds / "ulox_inv_1.gds").read_bytes())
    if isinstance(tap, bytes):
        (folder / "ulox_tap.gds").write_bytes(tap)
    elif tap is not None:
        tap.write_gds(str(folder / "ulox_tap.gds"))
    return folder


def boundary_only(name: str, width_nm: int) -> gdstk.Library:
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    cell.add(gdstk.rectangle((0, 0), (width_nm / 1000, 2.38), layer=PR_BOUNDARY[0],
                             datatype=PR_BOUNDARY[1]))
    return library


def test_missing_cell_gds(cell_gds, tmp_path):
    folder = gds_folder(tmp_path, cell_gds, None)
    build_fails(TAP_CORNER_ROWS, folder, tmp_path, r"ulox_tap\.gds: missing")


def test_gds_without_the_cell(cell_gds, tmp_path):
    folder = gds_folder(tmp_path, cell_gds, boundary_only("tap", 460))
    build_fails(TAP_CORNER_ROWS, folder, tmp_path, "holds no cell 'ulox_tap'")


def test_gds_that_is_text(cell_gds, tmp_path):
    folder = gds_folder(tmp_path, cell_gds, b"ulox_tap\n")
    build_fails(TAP_CORNER_ROWS, folder, tmp_path, "not a readable GDS")


# A tap boundary one 5 nm grid step wider than its site fails; exactly one site is placed.
def test_tap_boundary_one_grid_step_wide(cell_gds, tmp_path):
    folder = gds_folder(tmp_path, cell_gds, boundary_only("ulox_tap", 465))
    build_fails(TAP_CORNER_ROWS, folder, tmp_path, r"prBoundary .*465, 2380.* 460 x 2380 nm")


def test_tap_boundary_of_one_site(cell_gds, tmp_path):
    folder = gds_folder(tmp_path, cell_gds, boundary_only("ulox_tap", 460))
    placements = array.build(TAP_CORNER_ROWS, tmp_path / "out.gds", folder)
    assert len(placements) == sum(len(row) for row in rows_of(TAP_CORNER_ROWS))
