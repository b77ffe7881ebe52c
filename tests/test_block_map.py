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
MAPS = ROOT / "block" / "map"
FAULTS = ROOT / "tests" / "faults"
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
    result, out = run_map(tmp_path, MAPS / f"{family}.v")
    assert result.returncode == 0, result.stdout + result.stderr
    cells = Counter(cell for cell, _, _ in instances(out))
    print(f"  {dict(cells)}")
    assert set(cells) <= FAMILIES[family]
    assert sum(n for cell, n in cells.items() if cell != "ulox_inv_1") == 15


@pytest.mark.parametrize("family", sorted(FAMILIES))
def test_every_port_has_one_inverter(family, tmp_path):
    print(f"checking the port inverters of the {family} map")
    result, out = run_map(tmp_path, MAPS / f"{family}.v")
    assert result.returncode == 0, result.stdout + result.stderr
    found = instances(out)
    for bit in range(16):
        loads = [(cell, pin) for cell, _, pins in found for pin, net in pins.items()
                 if net == f"d[{bit}]"]
        assert loads == [("ulox_inv_1", "A")], f"d[{bit}] drives {loads}"
    drivers = [cell for cell, _, pins in found if pins.get("Y") == "parity"]
    assert drivers == ["ulox_inv_1"]


def patched_map(tmp_path: Path, family: str) -> Path:
    """A copy of the family's map with its fault patch applied."""
    copy = tmp_path / "block" / "map" / f"{family}.v"
    copy.parent.mkdir(parents=True)
    shutil.copy(MAPS / f"{family}.v", copy)
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i",
                           str(FAULTS / f"swap_{family}_map.patch")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


@pytest.mark.parametrize("family, exchanged", [
    ("aoi", {"ulox_xor2_aoi_1": "ulox_xnor2_oai_1", "ulox_xnor2_oai_1": "ulox_xor2_aoi_1"}),
    ("tg", {"ulox_xor2_tg_1": "ulox_xor2_tg_1"}),
])
def test_fault_patch_complements_every_gate(family, exchanged, tmp_path):
    print(f"mapping with tests/faults/swap_{family}_map.patch applied")
    assert "Deliberate test bug" in (FAULTS / f"swap_{family}_map.patch").read_text().splitlines()[0]
    (tmp_path / "good").mkdir()
    good, good_out = run_map(tmp_path / "good", MAPS / f"{family}.v")
    bad, bad_out = run_map(tmp_path, patched_map(tmp_path, family))
    assert good.returncode == 0 and bad.returncode == 0, bad.stdout + bad.stderr
    good_cells = Counter(cell for cell, _, _ in instances(good_out))
    bad_cells = Counter(cell for cell, _, _ in instances(bad_out))
    print(f"  {dict(good_cells)} becomes {dict(bad_cells)}")
    for cell, other in exchanged.items():
        assert bad_cells[other] == good_cells[cell]

    # Move the gate inverters of tg from the XNOR gates to the XOR gates, beside 17 port inverters
    if family == "tg":
        gates = good_cells["ulox_xor2_tg_1"]
        assert bad_cells["ulox_inv_1"] - 17 == gates - (good_cells["ulox_inv_1"] - 17)


# Inputs that the map cannot use
def test_unmapped_gate_fails(tmp_path):
    print("checking that the AOI map without its $_XOR_ fails")
    text = (MAPS / "aoi.v").read_text()
    start = text.index("module \\$_XOR_")
    cut = tmp_path / "no_xor.v"
    cut.write_text(text[:start] + text[text.index("endmodule", start) + len("endmodule"):])
    result, out = run_map(tmp_path, cut)
    assert result.returncode != 0
    assert "Assertion failed" in result.stdout + result.stderr
    assert not out.exists()


@pytest.mark.parametrize("case", ["missing map", "garbled map", "missing design"])
def test_unreadable_input_fails(case, tmp_path):
    print(f"checking that a {case} fails")
    map_file, design = MAPS / "aoi.v", DESIGN
    if case == "missing map":
        map_file = tmp_path / "nokit.v"
    elif case == "garbled map":
        map_file = tmp_path / "garbled.v"
        map_file.write_text((MAPS / "aoi.v").read_text()[:-20])
    else:
        design = tmp_path / "none.json"
    result, out = run_map(tmp_path, map_file, design=design)
    assert result.returncode != 0
    if case == "missing map":
        assert "map: no techmap file" in result.stdout + result.stderr
    assert not out.exists()
