"""Register check of final netlists."""
from __future__ import annotations

from pathlib import Path

import pytest

from ulox import registers
from ulox import tech

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "registers"
KIT = tech.pdk_path() / "libs.ref" / "sky130_fd_sc_hd"
KIT_LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_LEF = KIT / "lef" / "sky130_fd_sc_hd.lef"
ULOX_LIBERTY = ROOT / "lib" / "ulox__tt_027C_1v80.lib"
TAP_LEF = ROOT / "cells" / "ulox_tap" / "ulox_tap.lef"


@pytest.fixture(scope="module")
def kit_cells():
    print(f"reading {KIT_LIBERTY.name}")
    return registers.merge_liberty([KIT_LIBERTY])


@pytest.fixture(scope="module")
def kit_lef():
    return registers.merge_lef([KIT_LEF])


# Instances planted in copies of the clean cases, before the last endmodule
DFXTP = """ sky130_fd_sc_hd__dfxtp_1 \\root_q$_DFF_P_  (.CLK(d[0]),
    .D(root),
    .Q());
"""
DLXTP = """ sky130_fd_sc_hd__dlxtp_1 root_latch (.D(root),
    .GATE(d[1]),
    .Q());
"""
NAND2 = """ ulox_nand2_1 _08_ (.A(d[0]),
    .B(d[1]),
    .Y());
"""
SPARE = """ ulox_spare spare0 ();
"""


def planted(folder: Path, case: str, instance: str, name: str) -> Path:
    """A copy of a case with one more instance at the end of its last module."""
    head, tail = (CASES / case).read_text().rsplit("endmodule", 1)
    path = folder / name
    path.write_text(head + instance + "endmodule" + tail)
    return path


def edited(folder: Path, case: str, old: str, new: str, name: str) -> Path:
    """A copy of a case with one piece of its text replaced."""
    text = (CASES / case).read_text()
    assert old in text
    path = folder / name
    path.write_text(text.replace(old, new, 1))
    return path


def run(capsys, *args) -> tuple[int, list[str]]:
    progress = capsys.readouterr().out
    status = registers.main([str(a) for a in args])
    lines = capsys.readouterr().out.splitlines()
    print(progress + "\n".join(lines))
    return status, lines


# Kit cells from the command line
def test_clean_kit_netlist_passes(capsys):
    print("checking that XOR2, INV, taps and fillers of the kit pass")
    status, lines = run(capsys, CASES / "kit_clean.v", "--liberty", KIT_LIBERTY, "--lef", KIT_LEF)
    assert status == 0
    assert lines[-1] == "registers: PASS, no sequential cell among 10 instances"
    assert "  3 sky130_fd_sc_hd__xor2_1" in lines
    assert "  2 sky130_fd_sc_hd__inv_1" in lines
    assert any(line.startswith("  2 sky130_fd_sc_hd__tapvpwrvgnd_1  (no Liberty cell, CLASS "
                               "CORE WELLTAP") for line in lines)


def test_one_flip_flop_fails(capsys, tmp_path):
    print("checking that one dfxtp_1 added to the clean netlist fails")
    netlist = planted(tmp_path, "kit_clean.v", DFXTP, "kit_dfxtp.v")
    status, lines = run(capsys, netlist, "--liberty", KIT_LIBERTY, "--lef", KIT_LEF)
    assert status == 1
    assert lines[-1] == "registers: FAIL, 1 of 11 instances are of sequential or unknown cells"
    assert lines[-2].endswith("kit_dfxtp.v:33: instance root_q$_DFF_P_ is of sequential cell "
                              "sky130_fd_sc_hd__dfxtp_1 (ff group)")


# Kit cells through the module's own functions
def test_latch_fails(kit_cells, kit_lef, tmp_path):
    print("checking that a dlxtp_1 latch fails")
    result = registers.check(planted(tmp_path, "kit_clean.v", DLXTP, "kit_dlxtp.v"), kit_cells, kit_lef)
    assert len(result.failures) == 1
    assert "instance root_latch is of sequential cell sky130_fd_sc_hd__dlxtp_1 (latch group)" \
        in result.failures[0]


def test_unknown_cell_fails(kit_cells, kit_lef, tmp_path):
    print("checking that ulox_nand2_1, in neither the kit's Liberty nor its LEF, fails")
    netlist = planted(tmp_path, "kit_clean.v", NAND2, "kit_unknown.v")
    result = registers.check(netlist, kit_cells, kit_lef)
    assert result.failures == [f"{netlist}:33: instance _08_ is of cell "
                               "ulox_nand2_1, which no Liberty or LEF file holds"]


def test_fillers_without_lef_fail(kit_cells):
    print("checking that the kit's taps and fillers fail when no LEF is given")
    result = registers.check(CASES / "kit_clean.v", kit_cells, {})
    assert len(result.failures) == 5
    assert all("which no Liberty or LEF file holds" in f for f in result.failures)


def test_kit_cell_counts_in_its_liberty(kit_cells):
    print("checking which kit cells the Liberty marks sequential")
    assert kit_cells["sky130_fd_sc_hd__dfxtp_1"].state == ["ff group", "pin CLK with clock : true"]
    assert kit_cells["sky130_fd_sc_hd__dlxtp_1"].state[0] == "latch group"
    assert kit_cells["sky130_fd_sc_hd__xor2_1"].state == []
    assert kit_cells["sky130_fd_sc_hd__dlygate4sd3_1"].state == []


def test_hierarchy_is_not_a_cell(kit_cells):
    print("checking a netlist with an escaped submodule, as OpenROAD writes a kept hierarchy")
    result = registers.check(CASES / "hier_clean.v", kit_cells, {})
    assert result.passed, result.failures
    assert result.netlist.modules == ["top2", "XOR_PAIR_unused_X[0]"]
    assert dict(result.counts) == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__conb_1": 1,
                                   "sky130_fd_sc_hd__xor2_1": 1}


def test_flip_flop_in_submodule_fails(kit_cells, tmp_path):
    print("checking that a dfxtp_1 inside the submodule fails")
    netlist = edited(tmp_path, "hier_clean.v", " sky130_fd_sc_hd__inv_1 _2_ (.A(x),\n    .Y(",
                     " sky130_fd_sc_hd__dfxtp_1 _2_ (.CLK(A),\n    .D(x),\n    .Q(", "hier_dfxtp.v")
    result = registers.check(netlist, kit_cells, {})
    assert len(result.failures) == 1
    assert "hier_dfxtp.v:29: instance _2_ is of sequential cell sky130_fd_sc_hd__dfxtp_1" \
        in result.failures[0]


def test_end_cap_passes_and_core_cell_fails(kit_cells, tmp_path):
    print("checking that a LEF's CLASS ENDCAP passes and its CLASS CORE does not")
    lef = registers.merge_lef([CASES / "physical.lef"])
    assert registers.check(CASES / "physical.v", kit_cells, lef).passed
    result = registers.check(planted(tmp_path, "physical.v", SPARE, "physical_spare.v"), kit_cells, lef)
    assert len(result.failures) == 1
    assert "ulox_spare, which no Liberty file holds, and whose CLASS in physical.lef is CORE" \
        in result.failures[0]


# The library's own views
def test_ulox_netlist_passes(capsys):
    print("checking a netlist of every drawn ulox cell against the library's tt Liberty")
    status, lines = run(capsys, CASES / "ulox_clean.v", "--liberty", ULOX_LIBERTY)
    assert status == 0
    assert "  3 ulox_tap" in lines
    assert lines[-1] == "registers: PASS, no sequential cell among 11 instances"


def test_ulox_tap_lef_is_a_well_tap(kit_cells):
    print("checking that ulox_tap passes through its LEF alone")
    assert registers.read_lef_classes(TAP_LEF) == {"ulox_tap": ("CORE", "WELLTAP")}
    result = registers.check(CASES / "ulox_clean.v", kit_cells, registers.merge_lef([TAP_LEF]))
    assert {f.split("is of cell ")[1].split(",")[0] for f in result.failures} == {
        "ulox_inv_1", "ulox_xor2_aoi_1", "ulox_xor2_tg_1", "ulox_xnor2_oai_1"}
    assert "ulox_tap" in result.notes and "CORE WELLTAP" in result.notes["ulox_tap"]


# What makes a Liberty cell sequential
def test_each_kind_of_state():
    print("checking ff_bank, latch_bank, statetable and clock pins and buses")
    cells = registers.read_liberty(CASES / "state.lib")
    assert {name: cell.state for name, cell in cells.items()} == {
        "plain_inv": [],
        "state_ff_bank": ["ff_bank group"],
        "state_latch_bank": ["latch_bank group"],
        "state_statetable": ["statetable group"],
        "state_clock_pin": ["pin CK with clock : true"],
        "state_clock_bus": ["bus CK with clock : true"],
    }


@pytest.mark.parametrize("order", [("combinational", "sequential"),
                                   ("sequential", "combinational")])
def test_sequential_in_either_file_wins(order):
    print(f"checking twin_1 read {order[0]} first, then {order[1]}")
    cells = registers.merge_liberty([CASES / f"twin_{kind}.lib" for kind in order])
    assert cells["twin_1"].state == ["latch group"]
    assert cells["twin_1"].source.name == "twin_sequential.lib"


# Inputs that can't be judged
def test_garbled_netlist_line_fails(capsys, tmp_path):
    print("checking that a stray character in a connection fails with its line")
    netlist = edited(tmp_path, "kit_clean.v", "    .B(d[3]),\n", "    .B(d[3]) ?,\n", "kit_garbled.v")
    status, lines = run(capsys, netlist, "--liberty", CASES / "state.lib")
    assert status == 2
    assert lines == [f"registers: ERROR, {netlist}:17: cannot parse netlist "
                     "line: .B(d[3]) ?,"]


@pytest.mark.parametrize("old, new, message", [
    (".B(d[1]),", ".B(d[1])", ":15: cannot parse netlist line: .X(\\pair[0] ));"),
    ("(.A(\\pair[0] ),\n    .Y(dn[0]));", "(\\pair[0] , dn[0]);",
     ":19: cannot parse netlist line: sky130_fd_sc_hd__inv_1 _05_ (\\pair[0] , dn[0]);"),
    ("endmodule", "", ":1: module parity4 is not closed by endmodule"),
    ("module parity4", "modul parity4", ":1: cannot parse netlist line: modul parity4 (y,"),
])
def test_broken_statement_fails(tmp_path, kit_cells, old, new, message):
    print(f"checking that {old!r} written as {new!r} fails")
    netlist = edited(tmp_path, "kit_clean.v", old, new, "broken.v")
    with pytest.raises(registers.CheckError) as error:
        registers.check(netlist, kit_cells, {})
    assert str(error.value) == f"{netlist}{message}"


@pytest.mark.parametrize("text, message", [
    ("", "netlist holds no module"),
    ("// only a comment\n", "netlist holds no module"),
    ("module empty (a);\n input a;\nendmodule\n", "netlist holds no instance of a cell"),
])
def test_empty_netlist_fails(tmp_path, kit_cells, text, message):
    print(f"checking that a netlist fails with: {message}")
    netlist = tmp_path / "empty.v"
    netlist.write_text(text)
    with pytest.raises(registers.CheckError, match=message):
        registers.check(netlist, kit_cells, {})


def test_missing_netlist_fails(tmp_path, capsys):
    print("checking that a missing netlist fails")
    status, lines = run(capsys, tmp_path / "none.v", "--liberty", CASES / "state.lib")
    assert status == 2
    assert lines == [f"registers: ERROR, {tmp_path / 'none.v'}: no such netlist file"]


def test_missing_liberty_fails(tmp_path, capsys):
    print("checking that a missing Liberty file fails, though another is given")
    status, lines = run(capsys, CASES / "kit_clean.v", "--liberty", CASES / "state.lib",
                        "--liberty", tmp_path / "nokit.lib")
    assert status == 2
    assert lines == [f"registers: ERROR, {tmp_path / 'nokit.lib'}: no such Liberty file"]


def test_liberty_is_required(capsys):
    print("checking that the command refuses a run without --liberty")
    with pytest.raises(SystemExit) as stop:
        registers.main([str(CASES / "kit_clean.v")])
    assert stop.value.code == 2


def test_liberty_without_cell_fails():
    print("checking that a Liberty file with no cell fails")
    with pytest.raises(registers.CheckError, match="no_cell.lib: Liberty file holds no cell"):
        registers.read_liberty(CASES / "no_cell.lib")


@pytest.mark.parametrize("old, new", [
    pytest.param('      direction : output;\n      function : "!A";',
                 '      direction : output\n      function : "!A";',
                 marks=pytest.mark.xfail(strict=True, reason="liberty-parser accepts a simple "
                                         "attribute without its semicolon (a listed miss)")),
    ('  cell ("state_clock_pin") {', '  cell ("state_clock_pin") {\n    ? garbled'),
    ('capacitive_load_unit (1.0, "pf");', 'capacitive_load_unit (1.0, {"pf"});'),
])
def test_garbled_liberty_fails(tmp_path, old, new):
    print(f"checking that a Liberty file with {new.split()[-1]!r} in place of {old.split()[-1]!r} fails")
    text = (CASES / "state.lib").read_text()
    assert old in text
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(registers.CheckError, match="cannot parse Liberty: .*garbled.lib: Error on line"):
        registers.read_liberty(garbled)


def test_truncated_liberty_fails(tmp_path):
    print("checking that a Liberty file cut off inside a cell fails")
    text = (CASES / "state.lib").read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: text.index("    statetable (")])
    with pytest.raises(registers.CheckError, match="cannot parse Liberty: .*cut.lib: Error on line"):
        registers.read_liberty(cut)


def test_lef_faults_fail(tmp_path):
    print("checking that a missing LEF, one with no MACRO and one with an open MACRO fail")
    with pytest.raises(registers.CheckError, match="no such LEF file"):
        registers.read_lef_classes(tmp_path / "none.lef")
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(registers.CheckError, match="LEF file holds no MACRO"):
        registers.read_lef_classes(empty)
    open_macro = tmp_path / "open.lef"
    open_macro.write_text((CASES / "physical.lef").read_text().replace("END ulox_spare\n", ""))
    with pytest.raises(registers.CheckError, match="open.lef:7: MACRO ulox_spare is not closed"):
        registers.read_lef_classes(open_macro)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_lef_classes_that_disagree_fail(tmp_path, order):
    print(f"checking that ulox_spare as CORE and as CORE SPACER fails, read in order {order}")
    text = (CASES / "physical.lef").read_text()
    spacer = tmp_path / "spacer.lef"
    spacer.write_text(text.replace("  CLASS CORE ;", "  CLASS CORE SPACER ;"))
    files = [CASES / "physical.lef", spacer]
    with pytest.raises(registers.CheckError, match="MACRO ulox_spare is CLASS CORE"):
        registers.merge_lef([files[i] for i in order])


def test_unreadable_netlist_fails(tmp_path, capsys):
    print("checking that a folder and a file that is not text fail as netlists")
    status, lines = run(capsys, tmp_path, "--liberty", CASES / "state.lib")
    assert status == 2 and lines == [f"registers: ERROR, {tmp_path}: no such netlist file"]
    binary = tmp_path / "binary.v"
    binary.write_bytes(b"module \\\xff\xfe;\n")
    status, lines = run(capsys, binary, "--liberty", CASES / "state.lib")
    assert status == 2 and lines[0].startswith(f"registers: ERROR, {binary}: cannot read the "
                                               "netlist file")
