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


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ulox.platform")
    ap.add_argument("--out", type=Path, default=BUILD / "platform")
    args = ap.parse_args(argv)
    try:
        platform = stage(args.out)
    except (PlatformError, OSError, ValueError) as error:
        print(f"platform: {error}", file=sys.stderr)
        return 1
    print(f"platform: staged {platform} from {flow_home() / 'platforms' / STOCK}, "
          f"scripts in {args.out / 'scripts'} ({', '.join(NO_OP_STEPS)} left out)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
