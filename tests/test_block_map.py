"""Family maps of the block."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "block" / "map" / "map.tcl"
DESIGN = ROOT / "designs" / "ulox_parity.json"
LIBERTY = ROOT / "lib" / "ulox__tt_027C_1v80.lib"
CASES = ROOT / "tests" / "cases" / "block_map"
FAMILIES = {
    "aoi": {"ulox_inv_1", "ulox_xor2_aoi_1", "ulox_xnor2_oai_1"},
    "tg": {"ulox_inv_1", "ulox_xor2_tg_1"},
}
INSTANCE = re.compile(r"^\s*(\w+) (\S+) \(\n((?:\s*\.\w+\([^)]*\),?\n)+)\s*\);", re.M)
PIN = re.compile(r"\.(\w+)\(([^)]*)\)")


def run_map(tmp_path: Path, map_file: Path, design: Path = DESIGN) -> tuple[subprocess.CompletedProcess, Path]:
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    out = tmp_path / "mapped.v"
    env = {**os.environ, "DESIGN": str(design), "MAP": str(map_file), "LIBERTY": str(LIBERTY),
           "OUT": str(out), "TMPDIR": "/tmp"}
    result = subprocess.run([yosys, "-q", "-c", str(SCRIPT)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    return result, out


def instances(netlist: Path) -> list[tuple[str, str, dict[str, str]]]:
    text = netlist.read_text()
    found = [(cell, name, dict(PIN.findall(pins))) for cell, name, pins in INSTANCE.findall(text)]
    assert found, f"{netlist}: no instance read"
    return found


@pytest.mark.parametrize("family", sorted(FAMILIES))
def test_map_uses_the_family_cells_alone(family, tmp_path):
    print(f"mapping ulox_parity with block/map/{family}.v")
    result, out = run_map(tmp_path, ROOT / "block" / "map" / f"{family}.v")
    assert result.returncode == 0, result.stdout + result.stderr
    cells = Counter(cell for cell, _, _ in instances(out))
    print(f"  {dict(cells)}")
    assert set(cells) <= FAMILIES[family]
    assert sum(n for cell, n in cells.items() if cell != "ulox_inv_1") == 15


@pytest.mark.parametrize("family", sorted(FAMILIES))
def test_every_port_has_one_inverter(family, tmp_path):
    print(f"checking the port inverters of the {family} map")
    result, out = run_map(tmp_path, ROOT / "block" / "map" / f"{family}.v")
    assert result.returncode == 0, result.stdout + result.stderr
    found = instances(out)
    for bit in range(16):
        loads = [(cell, pin) for cell, _, pins in found for pin, net in pins.items()
                 if net == f"d[{bit}]"]
        assert loads == [("ulox_inv_1", "A")], f"d[{bit}] drives {loads}"
    drivers = [cell for cell, _, pins in found if pins.get("Y") == "parity"]
    assert drivers == ["ulox_inv_1"]


def test_swapped_maps_exchange_the_xor_cells(tmp_path):
    print("checking that the swapped AOI map puts the XNOR2 cell where the map has the XOR2")
    (tmp_path / "good").mkdir()
    good, good_out = run_map(tmp_path / "good", ROOT / "block" / "map" / "aoi.v")
    bad, bad_out = run_map(tmp_path, CASES / "aoi_swapped.v")
    assert good.returncode == 0 and bad.returncode == 0
    good_cells = Counter(cell for cell, _, _ in instances(good_out))
    bad_cells = Counter(cell for cell, _, _ in instances(bad_out))
    assert bad_cells["ulox_xor2_aoi_1"] == good_cells["ulox_xnor2_oai_1"]
    assert bad_cells["ulox_xnor2_oai_1"] == good_cells["ulox_xor2_aoi_1"]
    for case in ("aoi_swapped.v", "tg_swapped.v"):
        assert "Deliberate test bug" in (CASES / case).read_text().splitlines()[0]


# Inputs that the map cannot use
def test_unmapped_gate_fails(tmp_path):
    print("checking that a map without $_XOR_ fails")
    result, out = run_map(tmp_path, CASES / "no_xor.v")
    assert result.returncode != 0
    assert "Assertion failed" in result.stdout + result.stderr
    assert not out.exists()


def test_missing_map_fails(tmp_path):
    print("checking that a missing map file fails")
    result, out = run_map(tmp_path, tmp_path / "nokit.v")
    assert result.returncode != 0
    assert "map: no techmap file" in result.stdout + result.stderr
    assert not out.exists()


def test_garbled_map_fails(tmp_path):
    print("checking that a map cut short fails")
    garbled = tmp_path / "garbled.v"
    garbled.write_text((ROOT / "block" / "map" / "aoi.v").read_text()[:-20])
    result, out = run_map(tmp_path, garbled)
    assert result.returncode != 0
    assert not out.exists()


def test_missing_design_fails(tmp_path):
    print("checking that a missing design JSON fails")
    result, out = run_map(tmp_path, ROOT / "block" / "map" / "aoi.v", design=tmp_path / "none.json")
    assert result.returncode != 0
    assert not out.exists()
