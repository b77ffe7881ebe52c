"""Verilog specify blocks from a Liberty file of the writer."""
from __future__ import annotations

import dataclasses
import shutil
import subprocess
from pathlib import Path

import pytest

from char_cells import inverter, library, table, tap, xor2
from ulox.char import specify
from ulox.char.liberty import LibertyError, save_liberty
from ulox.char.model import (LOADS_PF_DRIVE_1, SLEWS_NS, SPECIFY_LOAD_ENTRY, SPECIFY_SLEW_ENTRY, Table,
                             loads_pf)
from ulox.char.specify import SpecifyError, entry_of, module_name, render_verilog, specify_block

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "specify"
INVERTER_V = ROOT / "cells" / "ulox_inv_1" / "ulox_inv_1.v"
TAP_V = ROOT / "cells" / "ulox_tap" / "ulox_tap.v"
XOR2_V = CASES / "test_xor2.v"

# Entry (3, 4) counted from 1 of the tables of char_cells: base + 0.02 + 0.003
INVERTER_PATHS = ["(A -=> Y) = (0.123, 0.223);"]
XOR2_PATHS = [
    "if (B == 1'b0) (A +=> Y) = (1.123, 1.223);",
    "if (B == 1'b1) (A -=> Y) = (1.523, 1.623);",
    "if (A == 1'b0) (B +=> Y) = (2.123, 2.223);",
    "if (A == 1'b1) (B -=> Y) = (2.523, 2.623);",
]
COMMENT = ["  // Delays (ns) are cell_rise and cell_fall at index_1 entry 3 (input slew 0.05313 ns)",
           "  // and index_2 entry 4 (load 0.0064 pF), counted from 1"]


def block_of(paths: list[str], load: str = "0.0064") -> str:
    comment = [COMMENT[0], COMMENT[1].replace("0.0064", load)]
    return "\n".join([*comment, "  specify", *(f"    {p}" for p in paths), "  endspecify"]) + "\n"


@pytest.fixture
def lib(tmp_path):
    return save_liberty(library(), tmp_path / "ulox__tt_027C_1v80.lib")


def write(tmp_path, cells, name="ulox__tt_027C_1v80.lib"):
    return save_liberty(library(cells), tmp_path / name)


def test_entry_constants():
    assert SLEWS_NS[SPECIFY_SLEW_ENTRY] == 0.05313
    assert LOADS_PF_DRIVE_1[SPECIFY_LOAD_ENTRY] == 0.0064


# Blocks

def test_inverter_block(lib):
    block = specify_block(lib, "ulox_inv_1")
    print(block)
    assert block == block_of(INVERTER_PATHS)


def test_two_input_block_both_senses_and_conditions(lib):
    block = specify_block(lib, "test_xor2")
    print(block)
    assert block == block_of(XOR2_PATHS)


def test_tap_has_no_block(lib):
    assert specify_block(lib, "ulox_tap") == ""


def test_drive_2_loads(tmp_path):
    path = write(tmp_path, [inverter(columns=loads_pf(2))])
    assert specify_block(path, "ulox_inv_1") == block_of(INVERTER_PATHS, load="0.0128")


def test_missing_cell_fails(lib):
    with pytest.raises(LibertyError, match="0 cells named ulox_nand2_1"):
        specify_block(lib, "ulox_nand2_1")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        specify_block(tmp_path / "absent.lib", "ulox_inv_1")


@pytest.mark.parametrize("grid, paths", [
    ({"rows": SLEWS_NS[:3], "columns": LOADS_PF_DRIVE_1[:4]}, INVERTER_PATHS),
    ({"rows": SLEWS_NS[:2]}, "lacks entry \\(3, 4\\)"),
    ({"columns": LOADS_PF_DRIVE_1[:3]}, "lacks entry \\(3, 4\\)"),
    ({"rows": SLEWS_NS[1:]}, "index_1 entry 3 is 0.1225 ns"),
    ({"columns": tuple(1.5 * load for load in LOADS_PF_DRIVE_1)}, "off the load grid"),
])
def test_table_entry_just_inside_and_outside(tmp_path, grid, paths):
    path = write(tmp_path, [inverter(**grid)])
    if isinstance(paths, list):
        assert specify_block(path, "ulox_inv_1") == block_of(paths)
    else:
        with pytest.raises(SpecifyError, match=paths):
            specify_block(path, "ulox_inv_1")


def entry_scaled(index: int, factor: float) -> Table:
    """The grid table with its specify slew (index 1) or load (index 2) times factor."""
    grid = table(0.1)
    rows, columns = list(grid.index_1), list(grid.index_2)
    if index == 1:
        rows[SPECIFY_SLEW_ENTRY] *= factor
    else:
        columns[SPECIFY_LOAD_ENTRY] *= factor
    return Table(tuple(rows), tuple(columns), grid.values)


@pytest.mark.parametrize("index", [1, 2])
@pytest.mark.parametrize("factor", [1 - 0.9e-6, 1 + 0.9e-6])
def test_entry_within_1e_6_of_the_grid(index, factor):
    slew, load, value = entry_of(entry_scaled(index, factor), "cell_rise")
    print(f"index_{index} entry scaled by {factor!r}: slew {slew!r} ns, load {load!r} pF, {value} ns")
    assert value == 0.123


@pytest.mark.parametrize("index, message", [(1, "index_1 entry 3 is"), (2, "off the load grid")])
@pytest.mark.parametrize("factor", [1 - 1.1e-6, 1 + 1.1e-6])
def test_entry_1_1e_6_off_the_grid_fails(index, message, factor):
    print(f"index_{index} entry scaled by {factor!r}: must fail")
    with pytest.raises(SpecifyError, match=message):
        entry_of(entry_scaled(index, factor), "cell_rise")


@pytest.mark.parametrize("factor", [0.0, -1.0, 0.6])
def test_entry_load_of_no_drive_fails(factor):
    # 0.6 rounds to drive 1 but is not one
    with pytest.raises(SpecifyError, match="off the load grid"):
        entry_of(entry_scaled(2, factor), "cell_rise")


def edited(lib: Path, old: str, new: str) -> Path:
    data = lib.read_text()
    assert old in data
    lib.write_text(data.replace(old, new, 1))
    return lib


@pytest.mark.parametrize("old, new, message", [
    ("cell_fall (delay_7x7)", "cell_fell (delay_7x7)", "0 tables cell_fall"),
    ('"0.12, 0.121, 0.122, 0.123, 0.124, 0.125, 0.126"', '"0.12, 0.121, 0.122"',
     "table row has 3 values for 7 loads"),
    ("timing_sense : negative_unate;", "timing_sense : non_unate;", "timing_sense non_unate"),
    ("timing_sense : negative_unate;", "", "timing_sense missing"),
    ("timing_type : combinational;", "timing_type : rising_edge;", "timing_type rising_edge"),
    ('related_pin : "A";', "", "no related_pin"),
])
def test_garbled_timing_fails(lib, old, new, message):
    with pytest.raises(SpecifyError, match=message):
        specify_block(edited(lib, old, new), "ulox_inv_1")


def test_pin_without_direction_fails(lib):
    with pytest.raises(SpecifyError, match="ulox_inv_1/Y has no direction"):
        specify_block(edited(lib, "direction : output;", ""), "ulox_inv_1")


def test_entries_must_agree(tmp_path):
    cell = xor2()
    cell.outputs[0].timing[1] = dataclasses.replace(
        cell.outputs[0].timing[1], cell_fall=inverter(columns=loads_pf(2)).outputs[0].timing[0].cell_fall)
    with pytest.raises(SpecifyError, match="differ in slew or load"):
        specify_block(write(tmp_path, [cell]), "test_xor2")


@pytest.mark.parametrize("first, second", [
    (None, "B == 1'b1"),
    ("B == 1'b1", "B == 1'b1"),
])
def test_repeated_path_needs_distinct_conditions(tmp_path, first, second):
    cell = xor2()
    timing = cell.outputs[0].timing
    timing[0] = dataclasses.replace(timing[0], sdf_cond=first)
    timing[1] = dataclasses.replace(timing[1], sdf_cond=second)
    with pytest.raises(SpecifyError, match="2 paths A -> Y without a distinct sdf_cond"):
        specify_block(write(tmp_path, [cell]), "test_xor2")


# Rendering

def test_render_places_block_and_header(lib):
    source = INVERTER_V.read_text()
    rendered = render_verilog(source, specify_block(lib, "ulox_inv_1"))
    print(rendered)
    lines = rendered.splitlines()
    assert lines[0] == source.splitlines()[0]
    assert lines[1] == ("// Its specify block is generated by `python -m ulox.char.specify` "
                        "from the tt Liberty (lib/ulox__tt_027C_1v80.lib).")
    end = lines.index("endmodule")
    assert lines[end - 1] == "  " + specify.END
    assert lines[end - 2] == "  endspecify"
    assert "    " + INVERTER_PATHS[0] in lines


def test_render_twice_is_the_same(lib):
    source = XOR2_V.read_text()
    block = specify_block(lib, "test_xor2")
    once = render_verilog(source, block)
    assert render_verilog(once, block) == once
    assert render_verilog(render_verilog(source, "  specify\n  endspecify\n"), block) == once


def test_render_keeps_the_rest(lib):
    # Taking out the header and the marked block gives back the source
    source = XOR2_V.read_text() + "// trailing line\n"
    rendered = render_verilog(source, specify_block(lib, "test_xor2"))
    lines = rendered.splitlines(keepends=True)
    begin = [i for i, line in enumerate(lines) if line.strip() == specify.BEGIN][0]
    end = [i for i, line in enumerate(lines) if line.strip() == specify.END][0]
    assert "".join(lines[:1] + lines[2:begin] + lines[end + 1:]) == source


def test_render_without_block_removes_the_old_one(lib):
    source = XOR2_V.read_text()
    rendered = render_verilog(source, specify_block(lib, "test_xor2"))
    assert render_verilog(rendered, "") == source


def test_tap_file_unchanged(lib):
    source = TAP_V.read_text()
    assert render_verilog(source, specify_block(lib, "ulox_tap")) == source


@pytest.mark.parametrize("source, message", [
    ("module m;\nendmodule\n", "title comment"),
    ("", "title comment"),
    ("// m\nmodule m;\n", "0 endmodule"),
    ("// m\nmodule m;\nendmodule\nmodule n;\nendmodule\n", "2 endmodule"),
    (f"// m\nmodule m;\n  {specify.BEGIN}\nendmodule\n", "unpaired: 1 begin, 0 end"),
    (f"// m\nmodule m;\n  {specify.END}\n  {specify.BEGIN}\nendmodule\n", "unpaired: 1 begin, 1 end"),
])
def test_render_refuses(source, message):
    with pytest.raises(SpecifyError, match=message):
        render_verilog(source, "  specify\n  endspecify\n")


@pytest.mark.parametrize("source, found", [
    ("// m\nmodule m (A);\nendmodule\n", "m"),
    ("// m\n", "0 modules"),
    ("// m\nmodule m;\nendmodule\nmodule n;\nendmodule\n", "2 modules"),
])
def test_module_name(source, found):
    if found == "m":
        assert module_name(source) == "m"
    else:
        with pytest.raises(SpecifyError, match=found):
            module_name(source)


# Command line

def test_main_writes_the_file(lib, tmp_path, capsys):
    out = tmp_path / "ulox_inv_1.v"
    assert specify.main([str(lib), str(INVERTER_V), str(out)]) == 0
    assert out.read_text() == render_verilog(INVERTER_V.read_text(), block_of(INVERTER_PATHS))
    assert "ulox_inv_1, 1 paths" in capsys.readouterr().out


def test_main_refuses_another_liberty(tmp_path, capsys):
    path = write(tmp_path, [inverter()], name="ulox__ss_100C_1v60.lib")
    assert specify.main([str(path), str(INVERTER_V), str(tmp_path / "out.v")]) == 1
    assert "is not the tt Liberty" in capsys.readouterr().err
    assert not (tmp_path / "out.v").exists()


def test_main_fails_on_missing_cell(tmp_path, capsys):
    path = write(tmp_path, [tap()])
    assert specify.main([str(path), str(INVERTER_V), str(tmp_path / "out.v")]) == 1
    assert "0 cells named ulox_inv_1" in capsys.readouterr().err
    assert not (tmp_path / "out.v").exists()


# Icarus Verilog

def run(command: list[str], cwd: Path) -> str:
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(f"$ {' '.join(command)}\n{output}")
    assert result.returncode == 0, output
    return output


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_rendered_inverter_compiles(lib, tmp_path, defines):
    verilog = tmp_path / "ulox_inv_1.v"
    verilog.write_text(render_verilog(INVERTER_V.read_text(), specify_block(lib, "ulox_inv_1")))
    assert run(["iverilog", "-gspecify", *defines, "-o", "inv.vvp", verilog.name], tmp_path) == ""


@pytest.mark.parametrize("cell, source, changes", [
    # Y leaves x after cell_rise; A rises and falls: Y falls after cell_fall, rises after cell_rise
    ("ulox_inv_1", INVERTER_V, ["Y=1 at 0.123", "Y=0 at 10.223", "Y=1 at 20.123"]),
    # Y leaves x with no delay, since every path of the cell is conditional and Icarus takes
    # none of them at time 0. Then the A paths with B low, B rising with A low, the A paths with
    # B high and B falling with A low.
    ("test_xor2", XOR2_V, ["Y=0 at 0.000", "Y=1 at 11.123", "Y=0 at 21.223", "Y=1 at 32.123",
                           "Y=0 at 41.623", "Y=1 at 51.523", "Y=0 at 62.223"]),
])
def test_simulated_delays(lib, tmp_path, cell, source, changes):
    verilog = tmp_path / f"{cell}.v"
    verilog.write_text(render_verilog(source.read_text(), specify_block(lib, cell)))
    bench = CASES / f"tb_{cell}.v"
    run(["iverilog", "-gspecify", "-o", "sim.vvp", str(bench), verilog.name], tmp_path)
    output = run(["vvp", "-n", "sim.vvp"], tmp_path)
    assert [line for line in output.splitlines() if line.startswith("Y=")] == changes
