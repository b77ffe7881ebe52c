# Kit cells for make kitlib
from __future__ import annotations

import re
import tomllib
from pathlib import Path

from ulox import tech
from ulox.char import deck as decks
from ulox.char import logic, model
from ulox.char.library import library_corners, size_area
from ulox.platform import KIT_LIBERTY

KIT_CONFIG = Path("signoff/kit.toml")
BLOCK_CONFIGS = Path("signoff/block")
KITLIB = Path("build/kitlib")
EXTRACTED = Path("build/extracted")

# The library's name says whose characterisation of whose cells it is
LIBRARY_PREFIX = "sky130_fd_sc_hd_ulox"

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


class KitError(ValueError):
    pass


def kit_folder() -> Path:
    return tech.pdk_path() / "libs.ref" / "sky130_fd_sc_hd"


def kitlib_name(corner: str) -> str:
    return f"{LIBRARY_PREFIX}__{corner}"


def kitlib_file(corner: str, out: Path = KITLIB) -> Path:
    return Path(out) / f"{kitlib_name(corner)}.lib"


def _read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: {error}") from error


def _read_text(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error.strerror})") from None


def expand(path: str, where: str) -> Path:
    """A path of signoff's configuration, with $PDK_ROOT the only variable it may hold here."""
    expanded = path.replace("$PDK_ROOT", str(tech.pdk_root()))
    if "$" in expanded:
        raise KitError(f"{where}: {path} holds a variable other than $PDK_ROOT")
    return Path(expanded)


def kit_cells(config: Path = KIT_CONFIG) -> tuple[list[str], Path, list[Path]]:
    """The cells of the kit configuration, with its CDL and LEF files."""
    library = _read_toml(config).get("library", {})
    cells = library.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise KitError(f"{config}: [library] cells is not a list of cell names")
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        raise KitError(f"{config}: {', '.join(repeated)} named twice")
    schematic = library.get("schematic")
    lef = library.get("lef")
    if not isinstance(schematic, str):
        raise KitError(f"{config}: [library] schematic is not a path")
    if not isinstance(lef, list) or not lef or not all(isinstance(path, str) for path in lef):
        raise KitError(f"{config}: [library] lef is not a list of paths")
    return list(cells), expand(schematic, str(config)), [expand(path, str(config)) for path in lef]


def cdl_cells(path: Path) -> set[str]:
    return set(SUBCKT.findall(_read_text(path)))


def kit_function(cell: str, liberty: Path) -> tuple[str, logic.Expr]:
    """The output pin and function of a kit cell, from the kit's Liberty."""
    text = _read_text(liberty)
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise KitError(f"{liberty}: no cell {cell}")
    end = text.find("cell (", start + 1)
    body = text[start:end if end > 0 else len(text)]
    found = re.findall(r'(?<!\w)pin \("(\w+)"\)\s*\{(?:(?!\bpin \().)*?\bfunction\s*:\s*"([^"]*)"\s*;', body, re.S)
    if len(found) != 1:
        raise KitError(f"{liberty}: {cell} has {len(found)} pins with a function, where one is expected")
    output, function = found[0]
    try:
        return output, logic.parse(function)
    except logic.LogicError as error:
        raise KitError(f"{liberty}: {cell}: {error}") from error


def _macro_area(cell: str, text: str, where: str) -> float | None:
    """Area in um2 from the SIZE line of the cell's MACRO; None when the LEF has no such MACRO."""
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        return None
    area = size_area(match.group(1))
    if area is None:
        raise KitError(f"{where}: MACRO {cell} has no SIZE line")
    return area


def kit_area(cell: str, lef: Path) -> float:
    """Area in um2 from the SIZE line of the cell's MACRO in the kit's LEF."""
    area = _macro_area(cell, _read_text(lef), str(lef))
    if area is None:
        raise KitError(f"{lef}: no MACRO {cell}")
    return area


def kitlib_corners(configs: list[Path], out: Path = KITLIB) -> list[str]:
    """The corners whose Liberty the configurations read from out, in the order first named.

    Each such path must be the file that `make kitlib` writes for the [[corner]] that names it."""
    prefix = Path(out).as_posix().rstrip("/") + "/"
    corners: list[str] = []
    for config in configs:
        for index, entry in enumerate(_read_toml(config).get("corner", [])):
            where = f"{config}: [[corner]] {index + 1}"
            if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
                raise KitError(f"{where}: no name")
            paths = [path for key in ("lib", "extra_lib") for path in entry.get(key, [])]
            if not all(isinstance(path, str) for path in paths):
                raise KitError(f"{where}: lib and extra_lib must be lists of paths")
            for path in paths:
                if not path.startswith(prefix):
                    continue
                expected = kitlib_file(entry["name"], out).as_posix()
                if path != expected:
                    raise KitError(f"{where}: {path} is not {expected}, the file that make kitlib "
                                   f"writes for {entry['name']}")
                if entry["name"] not in corners:
                    corners.append(entry["name"])
    if not corners:
        raise KitError(f"no configuration of {', '.join(str(config) for config in configs)} reads "
                       f"Liberty from {out}")
    return corners


def block_configs(folder: Path = BLOCK_CONFIGS) -> list[Path]:
    configs = sorted(Path(folder).glob("*.toml"))
    if not configs:
        raise KitError(f"{folder}: no configuration")
    return configs


def kit_corners(names: list[str], limits: Path, config: Path) -> list[model.Corner]:
    """The named corners with the process, vdd and temp that the library's configuration gives."""
    known = {corner.name: corner for corner in library_corners(limits, config)}
    missing = [name for name in names if name not in known]
    if missing:
        raise KitError(f"build/kitlib is read at {', '.join(missing)}, but {config} and {limits} give no "
                       "process, vdd and temp for it, so make kitlib cannot characterise it")
    return [known[name] for name in names]


def kit_specs(config: Path = KIT_CONFIG, extracted: Path = EXTRACTED,
              liberty: Path | None = None) -> list[decks.CellSpec]:
    """A deck's view of each kit cell: its extracted netlist, its function and its area."""
    cells, schematic, lefs = kit_cells(config)
    known = cdl_cells(schematic)
    missing = [cell for cell in cells if cell not in known]
    if missing:
        raise KitError(f"{config}: {', '.join(missing)} not in the kit's CDL {schematic}")
    # The function is the same at every corner, so the Liberty that the platform reads gives it
    liberty = liberty or kit_folder() / KIT_LIBERTY
    texts = [(lef, _read_text(lef)) for lef in lefs]
    specs = []
    for cell in cells:
        output, function = kit_function(cell, liberty)
        areas = [area for lef, text in texts
                 for area in [_macro_area(cell, text, str(lef))] if area is not None]
        if len(areas) != 1:
            raise KitError(f"{config}: {cell} has a MACRO in {len(areas)} of its LEF files, where one is "
                           "expected")
        specs.append(decks.cell_spec(cell, Path(extracted) / f"{cell}.spice", {output: function}, areas[0]))
    return specs
