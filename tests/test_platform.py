"""Platform staging for OpenROAD-flow-scripts."""
from __future__ import annotations

import functools
import json
import re
from pathlib import Path

import pytest

import ulox.platform as pf
from ulox import tech
from ulox.template import TEMPLATE

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "block" / "flow"
TAP = "ulox_tap"
ROW_CELLS = ("ulox_inv_1", "ulox_xor2_aoi_1")
LIBERTY = "ulox__tt_027C_1v80.lib"
TEMPLATES = ("config.mk", "pdn.tcl", "tapcell.tcl")
LEFT_OVER = re.compile(r"@[^\s@]+@")


def write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_config(path: Path, cells: list[str], tap: str | None = TAP) -> Path:
    lines = ["[library]", f"cells = {json.dumps(cells)}"]
    if tap:
        lines.append(f'tap = "{tap}"')
    return write(path, "\n".join(lines) + "\n")


@pytest.fixture
def kit(tmp_path) -> dict[str, Path]:
    """Stand-in stock platform, flow scripts, project root and sign-off config."""
    flow = tmp_path / "flow"
    stock = flow / "platforms" / "sky130hd"

    # Stock platform, with the RC rules linked from sky130hs as in the kit
    for name in ("pdn.tcl", "tapcell.tcl", *pf.STOCK_FILES, *pf.KIT_VIEWS):
        if name != "rcx_patterns.rules":
            write(stock / name, f"stock {name}\n")
    write(flow / "platforms" / "sky130hs" / "rcx_patterns.rules", "stock rules\n")
    (stock / "rcx_patterns.rules").symlink_to("../sky130hs/rcx_patterns.rules")

    # Flow scripts
    for name in ("load.tcl", *pf.NO_OP_STEPS):
        write(flow / "scripts" / name, f"stock {name}\n")

    # Library views
    root = tmp_path / "root"
    write(root / "lib" / LIBERTY, "library (ulox) {}\n")
    write(root / "lef" / "ulox_7t.lef", "SITE ulox_7t\n")
    for cell in (*ROW_CELLS, TAP):
        write(root / "cells" / cell / f"{cell}.lef", f"MACRO {cell}\n")
        write(root / "build" / "gds" / f"{cell}.gds", f"gds {cell}\n")

    config = write_config(tmp_path / "ulox.toml", [ROW_CELLS[0], TAP, ROW_CELLS[1]])
    return {"stock": stock, "scripts": flow / "scripts", "config": config, "root": root}


def stage_with(monkeypatch, kit: dict[str, Path], **changes) -> None:
    """Make `main` stage from the stand-in instead of the project's own inputs."""
    monkeypatch.setattr(pf, "stage", functools.partial(pf.stage, **(kit | changes)))


# Template filling
def test_fill_fills_every_placeholder():
    print("checking that fill replaces every placeholder, each use of one alike")
    text = pf.fill("a @ONE@ b @TWO@ c @ONE@\n", {"ONE": "1", "TWO": "2"}, "t")
    assert text == "a 1 b 2 c 1\n"


def test_fill_without_value_fails():
    print("checking that a placeholder without a value is named")
    with pytest.raises(pf.PlatformError, match="tapcell.tcl: no value for @TWO@"):
        pf.fill("@ONE@ @TWO@", {"ONE": "1"}, "tapcell.tcl")


def test_fill_with_one_value_too_many_fails():
    print("checking that a value that no placeholder uses is named")
    with pytest.raises(pf.PlatformError, match="pdn.tcl: no place for THREE"):
        pf.fill("@ONE@ @TWO@", {"ONE": "1", "TWO": "2", "THREE": "3"}, "pdn.tcl")


def test_fill_with_misspelt_placeholder_fails():
    print("checking that a misspelt placeholder (@Site@) is refused")
    with pytest.raises(pf.PlatformError, match="@Site@"):
        pf.fill("PLACE_SITE = @SITE@\nSC_LEF = @Site@.lef\n", {"SITE": "ulox_7t"}, "config.mk")


# Staging from the stand-in
def test_stage_fills_templates(tmp_path, kit):
    distance = tech.um(TEMPLATE.tapcell_distance)
    rail = tech.um(TEMPLATE.met1_rail_width)
    print(f"checking the staged templates: tapcell distance {distance} um, met1 rail {rail} um")
    platform = pf.stage(tmp_path / "out", **kit)
    texts = {name: (platform / name).read_text() for name in TEMPLATES}
    for name, text in texts.items():
        assert not LEFT_OVER.search(text), name
    assert re.search(r"-distance (\S+)", texts["tapcell.tcl"]).group(1) == distance
    assert re.search(r"-layer \{met1\} -width \{([^}]*)\}", texts["pdn.tcl"]).group(1) == rail


def test_stage_resolves_links(tmp_path, kit):
    print("checking that the linked RC rules are staged as a regular file")
    rules = pf.stage(tmp_path / "out", **kit) / "rcx_patterns.rules"
    assert rules.is_file() and not rules.is_symlink()
    assert rules.read_text() == "stock rules\n"


def test_stage_swaps_cell_views(tmp_path, kit):
    print(f"checking that {', '.join(pf.KIT_VIEWS)} are gone and every Ulox cell's views are in")
    platform = pf.stage(tmp_path / "out", **kit)
    for view in pf.KIT_VIEWS:
        assert not (platform / view).exists(), view
    for cell in (*ROW_CELLS, TAP):
        assert (platform / "lef" / f"{cell}.lef").read_text() == f"MACRO {cell}\n"
        assert (platform / "gds" / f"{cell}.gds").read_text() == f"gds {cell}\n"
    assert (platform / "lib" / LIBERTY).is_file()


def test_stage_replaces_flow_steps(tmp_path, kit):
    print(f"checking that the staged {' and '.join(pf.NO_OP_STEPS)} are block/flow's")
    pf.stage(tmp_path / "out", **kit)
    scripts = tmp_path / "out" / "scripts"
    for name in pf.NO_OP_STEPS:
        assert (scripts / name).read_text() == (FLOW / name).read_text(), name
    assert (scripts / "load.tcl").read_text() == "stock load.tcl\n"


# Missing and garbled inputs
@pytest.mark.parametrize("folder", ["platforms/sky130hd", "scripts"])
def test_missing_flow_folder_fails(tmp_path, kit, monkeypatch, folder):
    print(f"checking that a FLOW_HOME without {folder} fails")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    stand_in = tmp_path / "flow" / folder
    stand_in.rename(tmp_path / "moved")
    with pytest.raises(pf.PlatformError, match=re.escape(f"not found: {stand_in}")):
        pf.stage(tmp_path / "out", config=kit["config"], root=kit["root"])


@pytest.mark.parametrize("view", [f"build/gds/{TAP}.gds", f"cells/{ROW_CELLS[1]}/{ROW_CELLS[1]}.lef",
                                  "lef/ulox_7t.lef", f"lib/{LIBERTY}"])
def test_missing_view_fails(tmp_path, kit, view):
    print(f"checking that a missing {view} fails")
    missing = kit["root"] / view
    missing.unlink()
    with pytest.raises(pf.PlatformError, match=re.escape(f"not found: {missing}")):
        pf.stage(tmp_path / "out", **kit)
    assert not (tmp_path / "out").exists()


def test_config_without_tap_fails(tmp_path, kit):
    print("checking that a config with no [library] tap fails")
    write_config(kit["config"], [*ROW_CELLS, TAP], tap=None)
    with pytest.raises(pf.PlatformError, match=r"no \[library\] tap"):
        pf.stage(tmp_path / "out", **kit)


def test_config_without_cells_fails(tmp_path, kit):
    print("checking that a config with no [library] cells fails")
    write_config(kit["config"], [])
    with pytest.raises(pf.PlatformError, match=r"no \[library\] cells"):
        pf.stage(tmp_path / "out", **kit)


def test_stock_without_tech_lef_fails(tmp_path, kit):
    print("checking that a stock platform without its tech LEF fails")
    (kit["stock"] / "lef" / "sky130_fd_sc_hd.tlef").unlink()
    with pytest.raises(pf.PlatformError, match="sky130_fd_sc_hd.tlef"):
        pf.stage(tmp_path / "out", **kit)


def test_stock_without_kit_cell_lef_fails(tmp_path, kit):
    print("checking that a stock platform whose cell LEF is missing fails, so no kit view stays")
    (kit["stock"] / pf.KIT_VIEWS[0]).unlink()
    with pytest.raises(pf.PlatformError, match="sky130_fd_sc_hd_merged.lef"):
        pf.stage(tmp_path / "out", **kit)
    assert not (tmp_path / "out").exists()


# Command line
def test_main_reports_missing_stock(tmp_path, monkeypatch, capsys):
    with capsys.disabled():
        print("checking that main reports a missing stock platform and returns 1")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    code = pf.main(["--out", str(tmp_path / "out")])
    said = capsys.readouterr().err
    assert code == 1
    assert said.startswith("platform: ") and str(tmp_path / "platforms" / "sky130hd") in said


def test_main_reports_garbled_config(tmp_path, kit, monkeypatch, capsys):
    with capsys.disabled():
        print("checking that main reports a config that is not TOML and returns 1")
    kit["config"].write_text("[library\ncells = \n")
    stage_with(monkeypatch, kit)
    assert pf.main(["--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.startswith("platform: ")


def test_main_reports_config_without_cells(tmp_path, kit, monkeypatch, capsys):
    with capsys.disabled():
        print("checking that main reports a config with no [library] cells and returns 1")
    write_config(kit["config"], [])
    stage_with(monkeypatch, kit)
    assert pf.main(["--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.startswith("platform: ")


# The kit's own sky130hd
def test_stage_from_flow_home(tmp_path, kit):
    stock = pf.flow_home() / "platforms" / pf.STOCK
    print(f"checking a platform staged from {stock}")
    platform = pf.stage(tmp_path / "out", config=kit["config"], root=kit["root"])
    settings = dict(re.findall(r"^export (\w+) \??= (.*)$", (platform / "config.mk").read_text(), re.M))
    assert settings["PLACE_SITE"] == "ulox_7t"
    assert settings["TAP_CELL_NAME"] == TAP
    assert (platform / "rcx_patterns.rules").is_file()
    assert not (platform / "rcx_patterns.rules").is_symlink()
    assert (platform / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib").is_file()


# The kit variant's grid and cell set
STOCK_GRID = """add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -pitch {5.44} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch {27.140} -offset {13.570}
"""
KIT_CELLS = [pf.KIT_PREFIX + name for name in pf.KIT_FUNCTION_SET]


def write_liberty(path: Path, cells: list[str]) -> Path:
    return write(path, "library (kit) {\n" + "".join(f'  cell ("{c}") {{\n  }}\n' for c in cells) + "}\n")


def test_kit_rail_width_reads_followpins(tmp_path):
    print("checking that the met1 followpin width is read from a stock pdn.tcl")
    assert pf.kit_rail_width(write(tmp_path / "pdn.tcl", STOCK_GRID)) == "0.48"


@pytest.mark.parametrize("text", ["", STOCK_GRID + STOCK_GRID.splitlines()[0] + "\n",
                                  STOCK_GRID.replace("met1", "met2")])
def test_kit_rail_width_needs_one_met1_followpin(tmp_path, text):
    print("checking that a grid with no met1 followpins, or two, fails")
    with pytest.raises(pf.PlatformError, match="followpin"):
        pf.kit_rail_width(write(tmp_path / "pdn.tcl", text))


def test_kit_rail_width_missing_file_fails(tmp_path):
    with pytest.raises(pf.PlatformError, match="not found"):
        pf.kit_rail_width(tmp_path / "pdn.tcl")


def test_kit_dont_use_keeps_function_set_and_flow_cells(tmp_path):
    print("checking that the kit's dont-use list spares the function set and the flow's cells")
    flow_cells = [pf.KIT_PREFIX + name for name in ("tapvpwrvgnd_1", "fill_1", "decap_12", "diode_2")]
    unused = [pf.KIT_PREFIX + name for name in ("buf_4", "xnor2_2", "nand4_1", "clkdlybuf4s50_1", "diode_4")]
    liberty = write_liberty(tmp_path / "kit.lib", [*unused, *KIT_CELLS, *flow_cells])
    assert pf.kit_dont_use(liberty) == sorted(unused)


def test_kit_dont_use_without_a_kept_cell_fails(tmp_path):
    liberty = write_liberty(tmp_path / "kit.lib", [c for c in KIT_CELLS if not c.endswith("xnor2_1")])
    with pytest.raises(pf.PlatformError, match="xnor2_1"):
        pf.kit_dont_use(liberty)


@pytest.mark.parametrize("text", ["", "library (kit) {\n  cel (x) {}\n}\n"])
def test_kit_dont_use_without_cells_fails(tmp_path, text):
    with pytest.raises(pf.PlatformError, match="no cell"):
        pf.kit_dont_use(write(tmp_path / "kit.lib", text))


def test_stage_kit_grid_from_flow_home(tmp_path):
    stock = pf.flow_home() / "platforms" / pf.STOCK
    print(f"checking the kit variant's grid and cell set staged from {stock}")
    grid = pf.stage_kit_grid(tmp_path / "out")
    assert "-layer {met1} -width {0.48} -followpins" in grid.read_text()
    assert not LEFT_OVER.search(grid.read_text())
    listed = re.findall(r"^\s+(sky130_fd_sc_hd__\w+)", (grid.parent / "dont_use.mk").read_text(), re.M)
    assert "sky130_fd_sc_hd__buf_4" in listed and "sky130_fd_sc_hd__xnor2_2" in listed
    assert not set(KIT_CELLS) & set(listed)
