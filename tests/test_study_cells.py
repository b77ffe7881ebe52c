"""Cells of the study."""
from __future__ import annotations

from pathlib import Path

import pytest

from ulox.char import logic
from ulox.study import cells
from ulox.study.cells import StudyCell, StudyError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "study"
KIT_CELLS = CASES / "kit_cells.lib"

XOR_TRUTH = (0, 1, 1, 0)
XNOR_TRUTH = (1, 0, 0, 1)


def study_cell(name, text, kit):
    return StudyCell(name, ("A", "B"), "X" if kit else "Y", logic.parse(text), kit)


# The study's cell list

def write_config(tmp_path, text):
    path = tmp_path / "ulox.toml"
    path.write_text(text)
    return path


def test_bench_cells_in_their_order(tmp_path):
    config = write_config(tmp_path, '[[bench]]\nname = "inverter"\ncell = "ulox_inv_1"\n\n'
                                    '[[bench]]\nname = "study"\ncell = ["ulox_xor2_tg_1", "sky130_fd_sc_hd__xor2_1"]\n')
    assert cells.bench_cells(config) == ["ulox_xor2_tg_1", "sky130_fd_sc_hd__xor2_1"]


@pytest.mark.parametrize("text, message", [
    ('[[bench]]\nname = "inverter"\ncell = "ulox_inv_1"\n', r"0 \[\[bench\]\] named study"),
    ('[[bench]]\nname = "study"\ncell = ["ulox_xor2_tg_1"]\n' * 2, r"2 \[\[bench\]\] named study"),
    ('[[bench]]\nname = "study"\ncell = "ulox_xor2_tg_1"\n', "not a list of cell names"),
    ('[[bench]]\nname = "study"\ncell = []\n', "not a list of cell names"),
    ('[[bench]]\nname = "study"\ncell = ["ulox_xor2_tg_1", "ulox_xor2_aoi_1", "ulox_xor2_tg_1"]\n', "a cell twice"),
    ('[[bench]\nname = "study"\n', "ulox.toml"),
], ids=["no_study", "two_studies", "not_a_list", "empty_list", "repeated_cell", "garbled"])
def test_bad_bench_cells_fail(tmp_path, text, message):
    with pytest.raises(StudyError, match=message):
        cells.bench_cells(write_config(tmp_path, text))


# Kit functions

def test_kit_function_of_an_xor():
    output, function = cells.kit_function("study_kit_xor2", KIT_CELLS)
    truth = tuple(logic.evaluate(function, state) for state in logic.states(["A", "B"]))
    print(f"study_kit_xor2: {output} = {logic.liberty_text(function)}, truth {truth}")
    assert output == "X"
    assert truth == XOR_TRUTH


@pytest.mark.parametrize("cell, message", [
    ("study_kit_nofunction", "0 pins with a function"),
    ("study_kit_garbled", "study_kit_garbled: expected an operand"),
    ("study_kit_absent", "no cell study_kit_absent"),
])
def test_bad_kit_function_fails(cell, message):
    with pytest.raises(StudyError, match=message):
        cells.kit_function(cell, KIT_CELLS)


def test_kit_cell_with_only_a_power_down_function_fails():
    with pytest.raises(StudyError, match="0 pins with a function"):
        cells.kit_function("study_kit_power_down_only", KIT_CELLS)


def test_kit_function_of_a_missing_liberty_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        cells.kit_function("study_kit_xor2", tmp_path / "absent.lib")


# Study cells

def test_study_cell_of_a_ulox_xor():
    cell = cells.study_cell("ulox_xor2_aoi_1", ROOT)
    print(f"{cell.name}: {cell.output} over {cell.inputs}, truth {cell.truth()}")
    assert (cell.inputs, cell.output, cell.kit) == (("A", "B"), "Y", False)
    assert cell.truth() == XOR_TRUTH


def test_study_cell_without_its_verilog_fails(tmp_path):
    with pytest.raises(StudyError, match="ulox_nocell_1.v: cannot read"):
        cells.study_cell("ulox_nocell_1", tmp_path)


# Kit peers

ULOX_XOR = study_cell("ulox_xor2_test", "A ^ B", False)
KIT_XOR = study_cell("kit_xor2_test", "(A&!B) | (!A&B)", True)
KIT_XNOR = study_cell("kit_xnor2_test", "!(A ^ B)", True)


def test_peer_of_the_same_function():
    # Matched on the truth table, so A ^ B finds (A&!B) | (!A&B)
    assert cells.peer(ULOX_XOR, [ULOX_XOR, KIT_XNOR, KIT_XOR]) is KIT_XOR


def test_kit_cell_has_no_peer():
    assert cells.peer(KIT_XOR, [ULOX_XOR, KIT_XOR, KIT_XNOR]) is None


@pytest.mark.parametrize("others, count", [
    ([KIT_XNOR], 0),
    ([KIT_XOR, study_cell("kit_xor2_other", "A ^ B", True)], 2),
], ids=["none", "two"])
def test_peer_count_other_than_one_fails(others, count):
    with pytest.raises(StudyError, match=f"{count} kit cells of the same function"):
        cells.peer(ULOX_XOR, [ULOX_XOR, *others])


# Areas

def test_area_of_a_ulox_cell():
    # 7 sites of 0.46 um by 2.38 um: 3.22 x 2.38 = 7.6636 um2
    area = cells.cell_area(study_cell("ulox_xor2_aoi_1", "A ^ B", False), ROOT)
    print(f"ulox_xor2_aoi_1: {area} um2")
    assert area == pytest.approx(7.6636, rel=1e-9)


def test_area_of_a_kit_cell():
    # Read from the kit's LEF under $PDK_ROOT (default /opt/pdk): 3.22 x 2.72 = 8.7584 um2
    area = cells.cell_area(study_cell("sky130_fd_sc_hd__xor2_1", "A ^ B", True))
    print(f"sky130_fd_sc_hd__xor2_1: {area} um2 from {cells.kit_folder() / cells.KIT_LEF}")
    assert area == pytest.approx(8.7584, rel=1e-9)


def test_area_of_a_cell_the_kit_lacks_fails():
    with pytest.raises(StudyError, match="no MACRO sky130_fd_sc_hd__nokit_1"):
        cells.cell_area(study_cell("sky130_fd_sc_hd__nokit_1", "A ^ B", True))


def test_area_of_a_ulox_cell_without_its_lef_fails(tmp_path):
    with pytest.raises(StudyError, match="ulox_nocell_1"):
        cells.cell_area(study_cell("ulox_nocell_1", "A ^ B", False), tmp_path)
