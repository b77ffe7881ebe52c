"""`make check-tools` names each missing tool and a missing kit, and passes when all are there.

Drives: `make check-tools` in the repository, with PATH set to a temporary bin folder that holds
symlinks to the tools the Makefile's TOOLS lists (all of them, or all but magic), and with PDK_ROOT
set to the kit's folder or to an empty one.
Measures: make's exit code and what it prints.
Window: one call of make per case, about 0.1 s each.
The list of tools is read from the Makefile (TOOLS), its one source. A tool that is not on this
machine's PATH fails the test: it can't be linked, so the case can't run.
"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")


def make_variable(name: str) -> list[str]:
    """The words of a variable of the Makefile, as make expands them."""
    assert MAKE, "make is not on PATH"
    out = subprocess.run(
        [MAKE, "-s", "--no-print-directory", "--eval", f"print-variable: ; @echo $({name})",
         "print-variable"],
        cwd=ROOT, capture_output=True, text=True, check=True,
    )
    return out.stdout.split()


TOOLS = make_variable("TOOLS")


def real_tool(name: str) -> str:
    """The file to link for a tool. python3.11 may be a pyenv shim, which needs bash and pyenv on
    PATH; link the interpreter it runs instead."""
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH, so this test can't link it")
    if name == "python3.11":
        out = subprocess.run([found, "-c", "import sys; print(sys.executable)"],
                             capture_output=True, text=True, check=True)
        return os.path.realpath(out.stdout.strip())
    return found


def bin_folder(tmp_path: Path, leave_out: set[str]) -> Path:
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in TOOLS:
        if name not in leave_out:
            (folder / name).symlink_to(real_tool(name))
    return folder


def check_tools(path: Path, home: Path, pdk_root: Path | None = None,
                flow_home: Path | None = None) -> subprocess.CompletedProcess:
    env = {"PATH": str(path), "HOME": str(home)}
    if flow_home is not None:
        env["FLOW_HOME"] = str(flow_home)
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    elif "PDK_ROOT" in os.environ:
        env["PDK_ROOT"] = os.environ["PDK_ROOT"]  # else the Makefile's default
    return subprocess.run([MAKE, "--no-print-directory", "check-tools"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_tools_list_names_every_needed_tool():
    for name in ("python3.11", "magic", "netgen", "klayout", "ngspice", "yosys", "openroad", "sta",
                 "time", "signoff"):
        assert name in TOOLS, f"TOOLS in the Makefile lacks {name}"


def test_missing_magic_is_named(tmp_path):
    result = check_tools(bin_folder(tmp_path, {"magic"}), tmp_path)
    said = result.stdout + result.stderr
    assert result.returncode != 0, said
    assert "check-tools: magic not found on PATH (Magic" in said, said
    for name in TOOLS:
        if name != "magic":
            assert f"check-tools: {name} not found" not in said, said


def test_all_tools_present_passes(tmp_path):
    result = check_tools(bin_folder(tmp_path, set()), tmp_path)
    said = result.stdout + result.stderr
    assert result.returncode == 0, said
    assert "not found" not in said, said


def test_missing_kit_is_named(tmp_path):
    pdk_root = tmp_path / "pdk"
    pdk_root.mkdir()
    result = check_tools(bin_folder(tmp_path, set()), tmp_path, pdk_root)
    said = result.stdout + result.stderr
    assert result.returncode != 0, said
    assert f"check-tools: {pdk_root}/sky130A not found" in said, said
    assert "not found on PATH" not in said, said


def test_missing_flow_tracks_are_named(tmp_path):
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    result = check_tools(bin_folder(tmp_path, set()), tmp_path, flow_home=flow_home)
    said = result.stdout + result.stderr
    print(f"checking that an empty FLOW_HOME is named: {said.strip().splitlines()[0]}")
    assert result.returncode != 0, said
    assert f"check-tools: {flow_home}/platforms/sky130hd/make_tracks.tcl not found" in said, said
    assert "not found on PATH" not in said, said


def test_missing_flow_makefile_is_named(tmp_path):
    flow_home = tmp_path / "flow"
    tracks = flow_home / "platforms" / "sky130hd" / "make_tracks.tcl"
    tracks.parent.mkdir(parents=True)
    tracks.write_text("")
    result = check_tools(bin_folder(tmp_path, set()), tmp_path, flow_home=flow_home)
    said = result.stdout + result.stderr
    print(f"checking that a FLOW_HOME without the flow's Makefile is named: {said.strip().splitlines()[0]}")
    assert result.returncode != 0, said
    assert f"check-tools: {flow_home}/Makefile not found" in said, said
    assert "make_tracks.tcl not found" not in said, said
