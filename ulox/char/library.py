# Library inputs and the characterisation pool
from __future__ import annotations

import re
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ulox.char import deck as decks
from ulox.char import model
from ulox.char.characterise import characterise
from ulox.char.run import run_deck

GENERATOR = "ulox.char (python -m ulox.char)"
LIMITS = Path("signoff/ulox.limits.toml")
CONFIG = Path("signoff/ulox.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PG_TYPES = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
            "VPB": ("nwell", None), "VNB": ("pwell", None)}


def corner_name(process: str, vdd: float, temp: float) -> str:
    """Kit-style corner name, as tt_027C_1v80 or ss_n40C_1v60."""
    degrees = round(temp)
    if abs(degrees - temp) > 1e-9:
        raise ValueError(f"temperature {temp} is not a whole number of degrees")
    temperature = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    centivolts = round(vdd * 100)
    return f"{process}_{temperature}C_{centivolts // 100}v{centivolts % 100:02d}"


def parse_corner(text: str) -> model.Corner:
    """PROCESS,VDD,TEMP as the command line gives it."""
    parts = text.split(",")
    if len(parts) != 3 or parts[0] not in PROCESSES:
        raise ValueError(f"corner {text!r} is not PROCESS,VDD,TEMP with a process of {' '.join(PROCESSES)}")
    process, vdd, temp = parts[0], float(parts[1]), float(parts[2])
    return model.Corner(corner_name(process, vdd, temp), process, vdd, temp)


def _read_toml(path: Path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from error


def _corner_entry(entry, where: str) -> model.Corner:
    """One [[corner]] table that gives name, process, vdd and temp, its name checked against the rest."""
    if not isinstance(entry, dict):
        raise ValueError(f"{where}: {entry!r} is not a table")
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
    if missing:
        raise ValueError(f"{where}: no {', '.join(missing)}")
    name, process, vdd, temp = entry["name"], entry["process"], entry["vdd"], entry["temp"]
    if not isinstance(name, str):
        raise ValueError(f"{where}: name {name!r} is not a string")
    if process not in PROCESSES:
        raise ValueError(f"{where}: process {process!r} is not one of {' '.join(PROCESSES)}")

    # Refuse booleans, which TOML keeps apart but Python counts as numbers
    for key, value in (("vdd", vdd), ("temp", temp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{where}: {key} {value!r} is not a number")
    expected = corner_name(process, float(vdd), float(temp))
    if name != expected:
        raise ValueError(f"{where}: {name} is named {expected} by its process, vdd and temp")
    return model.Corner(name, process, float(vdd), float(temp))


def _add_corner(corners: list[model.Corner], entry, where: str) -> None:
    corner = _corner_entry(entry, where)
    if corner.name in [known.name for known in corners]:
        raise ValueError(f"{where}: {corner.name} is given twice")
    corners.append(corner)


def limits_corners(path: Path = LIMITS) -> list[model.Corner]:
    """The corners of the locked limits, in their order."""
    corners = []
    for index, entry in enumerate(_read_toml(path).get("corner", [])):
        _add_corner(corners, entry, f"{path}: [[corner]] {index + 1}")
    if not corners:
        raise ValueError(f"{path}: no [[corner]]")
    return corners


def library_corners(limits: Path = LIMITS, config: Path = CONFIG) -> list[model.Corner]:
    """The locked corners, then those that the configuration adds with their process, vdd and temp."""
    corners = limits_corners(limits)
    locked = [corner.name for corner in corners]
    for index, entry in enumerate(_read_toml(config).get("corner", [])):

        # Skip the entries that only add a locked corner's Liberty
        given = entry.keys() & {"process", "vdd", "temp"} if isinstance(entry, dict) else None
        if given == set() and entry.get("name") in locked:
            continue
        _add_corner(corners, entry, f"{config}: [[corner]] {index + 1}")
    return corners


def library_cells(path: Path = CONFIG) -> list[str]:
    """The cells of the library's sign-off configuration, in its order."""
    cells = tomllib.loads(Path(path).read_text()).get("library", {}).get("cells", [])
    if not cells:
        raise ValueError(f"{path}: no [library] cells")
    return list(cells)


def size_area(text: str) -> float | None:
    """Area in um2 from the first SIZE line of LEF text; None when it has none."""
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    return round(float(match.group(1)) * float(match.group(2)), 6) if match else None


def lef_area(path: Path) -> float:
    """Area in um2 from the SIZE line of a cell's LEF."""
    area = size_area(Path(path).read_text())
    if area is None:
        raise ValueError(f"{path}: no SIZE line")
    return area


def pg_pins(cell: decks.CellSpec) -> list[model.PgPin]:
    pins = []
    for port in cell.supplies:
        pg_type, bias = PG_TYPES[port]
        pins.append(model.PgPin(port, pg_type, bias if bias in cell.supplies else None))
    return pins


def _characterise(job: tuple) -> tuple[model.Cell, float]:
    deck, folder = job
    result = run_deck(deck, folder)
    return characterise(deck, folder, pg_pins(deck.cell)), result.cpu_seconds


def run_all(decks_and_folders: list[tuple], workers: int) -> list[tuple[model.Cell, float]]:
    """Runs every deck in a pool, one run folder a worker; results in the order given."""
    with ProcessPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(_characterise, decks_and_folders))
