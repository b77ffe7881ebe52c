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
    if len(parts) != 3 or parts[0] not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"corner {text!r} is not PROCESS,VDD,TEMP with a process of tt ss ff sf fs")
    process, vdd, temp = parts[0], float(parts[1]), float(parts[2])
    return model.Corner(corner_name(process, vdd, temp), process, vdd, temp)


def limits_corners(path: Path = LIMITS) -> list[model.Corner]:
    """The corners of the locked limits, in their order."""
    data = tomllib.loads(Path(path).read_text())
    corners = []
    for entry in data.get("corner", []):
        corners.append(model.Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
    if not corners:
        raise ValueError(f"{path}: no [[corner]]")
    return corners


def library_cells(path: Path = CONFIG) -> list[str]:
    """The cells of the library's sign-off configuration, in its order."""
    cells = tomllib.loads(Path(path).read_text()).get("library", {}).get("cells", [])
    if not cells:
        raise ValueError(f"{path}: no [library] cells")
    return list(cells)


def lef_area(path: Path) -> float:
    """Area in um2 from the SIZE line of a cell's LEF."""
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(path).read_text(), re.M)
    if not match:
        raise ValueError(f"{path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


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
