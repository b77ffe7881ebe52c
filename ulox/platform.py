"""Ulox platform for OpenROAD-flow-scripts."""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from pathlib import Path

from ulox import tech
from ulox.build import typical_liberty
from ulox.pin_access import CONFIG, SweepError, flow_home, library_tap, row_cells
from ulox.template import SITE_NAME, TEMPLATE

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PLATFORM = "ulox7t"
STOCK = "sky130hd"
TEMPLATES = ROOT / "block" / "platform"
FLOW_SCRIPTS = ROOT / "block" / "flow"
NO_OP_STEPS = ("resize.tcl", "cts.tcl")

# Views of the stock cells, which a Ulox block never places
KIT_VIEWS = ("lef/sky130_fd_sc_hd_merged.lef", "gds/sky130_fd_sc_hd.gds")
# Stock files that the staged platform reads, among them the kit's Liberty for the ports' driver
STOCK_FILES = ("config.mk", "lef/sky130_fd_sc_hd.tlef", "lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
               "make_tracks.tcl", "fastroute.tcl", "setRC.tcl", "rcx_patterns.rules", "fill.json",
               "sky130hd.lyt", "sky130hd.lyp")
PLACEHOLDER = re.compile(r"@(\w+)@")
KIT_GRID = "kit"
KIT_LIBERTY = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_PREFIX = "sky130_fd_sc_hd__"
# Kit cells that the reference block may use: the families' functions and drives, and the flow's own
KIT_FUNCTION_SET = ("inv_1", "buf_2", "nand2_1", "nor2_1", "xor2_1", "xor2_2", "xnor2_1", "conb_1")
KIT_FLOW_CELLS = re.compile(r"(tapvpwrvgnd_1|fill_\d+|decap_\d+|diode_2)")
LIBERTY_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", re.M)
FOLLOWPINS = re.compile(r"^\s*add_pdn_stripe\b(?=.*-followpins)(?=.*-layer\s+\{?met1\}?)"
                        r".*-width\s+\{?([0-9.]+)\}?", re.M)


class PlatformError(Exception):
    """An input that the platform cannot be staged from."""


def fill(text: str, values: dict[str, str], name: str) -> str:
    """Replace each @KEY@ of a template; a key without a value, or a value no key uses, fails."""
    used = set(PLACEHOLDER.findall(text))
    missing = sorted(used - values.keys())
    if missing:
        raise PlatformError(f"{name}: no value for {', '.join('@' + k + '@' for k in missing)}")
    unused = sorted(values.keys() - used)
    if unused:
        raise PlatformError(f"{name}: no place for {', '.join(unused)}")
    return PLACEHOLDER.sub(lambda m: values[m.group(1)], text)


def _require(path: Path, what: str) -> Path:
    if not path.is_file():
        raise PlatformError(f"{what} not found: {path}")
    return path


def template_values(cells: list[str], tap: str, liberty: str) -> dict[str, dict[str, str]]:
    """The values of each template, from the template's numbers and the library's names."""
    return {
        "config.mk": {
            "PLATFORM": PLATFORM,
            "SITE": SITE_NAME,
            "CELL_LEFS": " ".join(f"$(PLATFORM_DIR)/lef/{cell}.lef" for cell in cells),
            "CELL_GDS": " ".join(f"$(PLATFORM_DIR)/gds/{cell}.gds" for cell in cells),
            "LIBERTY": liberty,
            "TAP_CELL": tap,
            "FILL_CELLS": tap,
        },
        "pdn.tcl": {"RAIL_WIDTH": tech.um(TEMPLATE.met1_rail_width)},
        "tapcell.tcl": {"TAPCELL_DISTANCE": tech.um(TEMPLATE.tapcell_distance)},
    }


def stage(out: Path = BUILD / "platform", *, stock: Path | None = None,
          scripts: Path | None = None, config: Path = CONFIG, root: Path = ROOT) -> Path:
    """Copy the stock platform and the flow's scripts, and put the library's views in."""
    home = flow_home()
    stock = stock or home / "platforms" / STOCK
    scripts = scripts or home / "scripts"
    for folder, what in ((stock, "the sky130hd platform"), (scripts, "the flow's scripts")):
        if not folder.is_dir():
            raise PlatformError(f"{what} not found: {folder} (set FLOW_HOME)")

    for name in (*STOCK_FILES, *KIT_VIEWS):
        _require(stock / name, "stock platform file")
    no_ops = {name: _require(FLOW_SCRIPTS / name, "flow script") for name in NO_OP_STEPS}

    # Library cells and views
    tap = library_tap(config)
    if not tap:
        raise PlatformError(f"{config}: no [library] tap")
    try:
        cells = [*row_cells(config), tap]
    except SweepError as error:
        raise PlatformError(str(error)) from None
    liberty = typical_liberty(root / "lib")
    views = {f"lef/{SITE_NAME}.lef": _require(root / "lef" / f"{SITE_NAME}.lef", "site LEF"),
             f"lib/{liberty.name}": _require(liberty, "Liberty")}
    for cell in cells:
        views[f"lef/{cell}.lef"] = _require(root / "cells" / cell / f"{cell}.lef", "LEF")
        views[f"gds/{cell}.gds"] = _require(root / "build" / "gds" / f"{cell}.gds",
                                            "GDS (run `make gds`)")
    filled = {}
    for name, values in template_values(cells, tap, liberty.name).items():
        text = _require(TEMPLATES / name, "platform template").read_text()
        filled[name] = fill(text, values, name)

    # Stock platform, links resolved
    platform = out / PLATFORM
    if platform.exists():
        shutil.rmtree(platform)
    shutil.copytree(stock, platform, symlinks=False)
    for view in KIT_VIEWS:
        (platform / view).unlink()
    for name, text in filled.items():
        (platform / name).write_text(text)
    for name, source in views.items():
        shutil.copyfile(source, platform / name)

    # Flow scripts with the steps that the library cannot serve yet
    staged_scripts = out / "scripts"
    if staged_scripts.exists():
        shutil.rmtree(staged_scripts)
    shutil.copytree(scripts, staged_scripts, symlinks=False)
    for name, source in no_ops.items():
        shutil.copyfile(source, staged_scripts / name)
    return platform


def kit_rail_width(pdn: Path) -> str:
    """The met1 followpin width of a stock pdn.tcl, as written there."""
    widths = FOLLOWPINS.findall(_require(pdn, "stock grid").read_text())
    if len(widths) != 1:
        raise PlatformError(f"{pdn}: {len(widths)} met1 followpin stripes, not one")
    return widths[0]


def kit_dont_use(liberty: Path) -> list[str]:
    """Every cell of the kit's Liberty outside the function set and the flow's own cells."""
    cells = LIBERTY_CELL.findall(_require(liberty, "kit Liberty").read_text())
    if not cells:
        raise PlatformError(f"{liberty}: no cell")
    missing = [name for name in KIT_FUNCTION_SET if KIT_PREFIX + name not in cells]
    if missing:
        raise PlatformError(f"{liberty}: no {', '.join(KIT_PREFIX + name for name in missing)}")
    kept = {KIT_PREFIX + name for name in KIT_FUNCTION_SET}
    return sorted(cell for cell in set(cells) if cell not in kept and not (
        cell.startswith(KIT_PREFIX) and KIT_FLOW_CELLS.fullmatch(cell[len(KIT_PREFIX):])))


def stage_kit_grid(out: Path = BUILD / "platform", *, stock: Path | None = None) -> Path:
    """The library's power grid for the kit's cells on stock sky130hd, at the kit's rail width, and
    the kit's cells that the reference leaves unused."""
    stock = stock or flow_home() / "platforms" / STOCK
    width = kit_rail_width(stock / "pdn.tcl")
    text = fill(_require(TEMPLATES / "pdn.tcl", "platform template").read_text(), {"RAIL_WIDTH": width},
                "pdn.tcl")
    dont_use = kit_dont_use(stock / KIT_LIBERTY)
    folder = out / KIT_GRID
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pdn.tcl").write_text(text)
    lines = [f"# Kit cells that the reference block leaves unused, written by python -m ulox.platform",
             f"# from {stock / KIT_LIBERTY}: all but {', '.join(KIT_FUNCTION_SET)} and the flow's",
             "# tap, fill, decap and diode cells.",
             "export DONT_USE_CELLS += \\",
             *(f"    {cell} \\" for cell in dont_use[:-1]), f"    {dont_use[-1]}", ""]
    (folder / "dont_use.mk").write_text("\n".join(lines))
    return folder / "pdn.tcl"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ulox.platform")
    ap.add_argument("--out", type=Path, default=BUILD / "platform")
    args = ap.parse_args(argv)
    try:
        platform = stage(args.out)
        kit_grid = stage_kit_grid(args.out)
    except (PlatformError, OSError, ValueError) as error:
        print(f"platform: {error}", file=sys.stderr)
        return 1
    print(f"platform: staged {platform} from {flow_home() / 'platforms' / STOCK}, "
          f"scripts in {args.out / 'scripts'} ({', '.join(NO_OP_STEPS)} left out)")
    print(f"platform: staged {kit_grid} and {kit_grid.with_name('dont_use.mk')} for the kit's cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
