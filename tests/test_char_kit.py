"""The kit's cells characterised by the project (`make kitlib`): inputs, corners and failures."""
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from ulox.char import kit
from ulox.char.__main__ import main
from ulox.platform import KIT_FUNCTION_SET, KIT_PREFIX

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kitlib"
BLOCK_CORNERS = ["ss_100C_1v60", "tt_025C_1v80", "ff_n40C_1v95"]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def run(capsys, *args: str) -> tuple[int, str]:
    code = main(["kit", *args])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured.out + captured.err


# The project's configuration

def test_kit_cells_are_the_like_for_like_set_with_arcs():
    print("signoff/kit.toml against KIT_FUNCTION_SET of ulox/platform.py, conb_1 left out")
    cells, schematic, lefs = kit.kit_cells()
    assert sorted(cells) == sorted(KIT_PREFIX + name for name in KIT_FUNCTION_SET if name != "conb_1")
    assert KIT_PREFIX + "xnor2_2" not in cells
    assert schematic.is_file() and all(lef.is_file() for lef in lefs)


def test_block_configurations_read_kitlib_at_the_block_corners():
    corners = kit.kitlib_corners(kit.block_configs())
    print(f"build/kitlib is read at {', '.join(corners)}")
    assert corners == BLOCK_CORNERS

    # Every Ulox variant takes the driver from build/kitlib at every corner
    ulox = tomllib.loads((ROOT / "signoff" / "block" / "ulox.toml").read_text())
    assert [(corner["name"], corner["extra_lib"]) for corner in ulox["corner"]] == \
        [(name, [kit.kitlib_file(name).as_posix()]) for name in BLOCK_CORNERS]
    own = tomllib.loads((ROOT / "signoff" / "block" / "kit_own.toml").read_text())
    assert [(corner["name"], corner["lib"]) for corner in own["corner"]] == \
        [(name, [kit.kitlib_file(name).as_posix()]) for name in BLOCK_CORNERS]


def test_library_name_says_whose_characterisation():
    assert kit.kitlib_name("ss_100C_1v60") == "sky130_fd_sc_hd_ulox__ss_100C_1v60"
    assert kit.kitlib_file("ff_n40C_1v95") == Path("build/kitlib/sky130_fd_sc_hd_ulox__ff_n40C_1v95.lib")


def test_specs_of_the_kit_cells():
    print("functions from the kit's Liberty, areas from its LEF, drives from the names")
    specs = {spec.name: spec for spec in kit.kit_specs(extracted=CASES / "extracted")}
    assert len(specs) == 7
    xor = specs[KIT_PREFIX + "xor2_2"]
    assert (xor.outputs, xor.inputs, xor.drive) == (["X"], ["A", "B"], 2)
    assert xor.area == pytest.approx(5.98 * 2.72)
    nand = specs[KIT_PREFIX + "nand2_1"]
    assert (nand.outputs, nand.drive, nand.area) == (["Y"], 1, pytest.approx(1.38 * 2.72))
    assert specs[KIT_PREFIX + "buf_2"].drive == 2


# Failures

def test_cell_missing_from_the_cdl_fails_and_is_named(capsys):
    code, text = run(capsys, "--config", str(CASES / "nokit.toml"))
    assert code == 1
    assert "sky130_fd_sc_hd__nokit_1 not in the kit's CDL" in text
    assert "CPU s" not in text


def test_corner_the_library_lacks_fails_and_is_named(capsys):
    code, text = run(capsys, "--blocks", str(CASES / "unknown_corner"), "--config", str(CASES / "nokit.toml"))
    assert code == 1
    assert "build/kitlib is read at ss_n40C_1v28" in text
    assert "ss_100C_1v60," not in text


def test_path_other_than_the_corner_file_fails_and_is_named(capsys):
    code, text = run(capsys, "--blocks", str(CASES / "wrong_file"))
    assert code == 1
    assert "build/kitlib/sky130_fd_sc_hd_ulox__tt_025C_1v80.lib is not " \
           "build/kitlib/sky130_fd_sc_hd_ulox__ss_100C_1v60.lib" in text


def test_no_configuration_reading_kitlib_fails(tmp_path, capsys):
    (tmp_path / "ulox.toml").write_text('[[corner]]\nname = "ss_100C_1v60"\nlib = ["lib/ulox__ss_100C_1v60.lib"]\n')
    code, text = run(capsys, "--blocks", str(tmp_path))
    assert code == 1 and "reads Liberty from build/kitlib" in text


def test_empty_block_folder_fails(tmp_path, capsys):
    code, text = run(capsys, "--blocks", str(tmp_path))
    assert code == 1 and "no configuration" in text


def test_garbled_block_configuration_fails(tmp_path, capsys):
    (tmp_path / "kit_own.toml").write_text('[[corner]]\nname = "ss_100C_1v60"\nlib = ["build/kitlib/x.lib"\n')
    code, text = run(capsys, "--blocks", str(tmp_path))
    assert code == 1 and "kit_own.toml" in text


@pytest.mark.parametrize("library, message", [
    ('cells = "sky130_fd_sc_hd__inv_1"', "not a list of cell names"),
    ('cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_1"]', "sky130_fd_sc_hd__inv_1 named twice"),
    ('cells = ["sky130_fd_sc_hd__inv_1"]\nlef = ["x.lef"]', "schematic is not a path"),
    ('cells = ["sky130_fd_sc_hd__inv_1"]\nschematic = "x.cdl"', "lef is not a list of paths"),
    ('cells = ["sky130_fd_sc_hd__inv_1"]\nschematic = "$NOKIT_ROOT/x.cdl"\nlef = ["x.lef"]',
     "a variable other than $PDK_ROOT"),
    ('cells = ["sky130_fd_sc_hd__inv_1"', "kit.toml"),
])
def test_garbled_kit_configuration_fails(tmp_path, library, message):
    config = tmp_path / "kit.toml"
    config.write_text(f"[library]\n{library}\n")
    with pytest.raises(kit.KitError, match=message.replace("$", r"\$")):
        kit.kit_cells(config)


def test_missing_cdl_fails(tmp_path):
    config = tmp_path / "kit.toml"
    config.write_text(f'[library]\ncells = ["sky130_fd_sc_hd__inv_1"]\nschematic = "{tmp_path}/absent.cdl"\n'
                      'lef = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"]\n')
    with pytest.raises(kit.KitError, match="absent.cdl: cannot read"):
        kit.kit_specs(config)


def test_missing_netlist_fails():
    with pytest.raises(ValueError, match="no such netlist"):
        kit.kit_specs(extracted=CASES / "absent")


def lef_text(*macros: tuple[str, str]) -> str:
    return "".join(f"MACRO {name}\n  CLASS CORE ;\n{size}END {name}\n" for name, size in macros)


def test_area_from_the_lef(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text(lef_text(("sky130_fd_sc_hd__inv_1", "  SIZE 1.38 BY 2.72 ;\n"),
                            ("sky130_fd_sc_hd__inv_12", "  SIZE 5.52 BY 2.72 ;\n")))
    assert kit.kit_area("sky130_fd_sc_hd__inv_1", lef) == pytest.approx(3.7536)
    assert kit.kit_area("sky130_fd_sc_hd__inv_12", lef) == pytest.approx(15.0144)


@pytest.mark.parametrize("macros, message", [
    ((("sky130_fd_sc_hd__inv_12", "  SIZE 5.52 BY 2.72 ;\n"),), "no MACRO sky130_fd_sc_hd__inv_1"),
    ((("sky130_fd_sc_hd__inv_1", "  SIZE 1.38 2.72 ;\n"),), "has no SIZE line"),
])
def test_bad_lef_fails(tmp_path, macros, message):
    lef = tmp_path / "cells.lef"
    lef.write_text(lef_text(*macros))
    with pytest.raises(kit.KitError, match=message):
        kit.kit_area("sky130_fd_sc_hd__inv_1", lef)


def test_macro_in_two_lef_files_fails(tmp_path):
    pdk_lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    config = tmp_path / "kit.toml"
    config.write_text(f'[library]\ncells = ["sky130_fd_sc_hd__inv_1"]\n'
                      f'schematic = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"\n'
                      f'lef = ["{pdk_lef}", "{pdk_lef}"]\n')
    with pytest.raises(kit.KitError, match="a MACRO in 2 of its LEF files"):
        kit.kit_specs(config, extracted=CASES / "extracted")
