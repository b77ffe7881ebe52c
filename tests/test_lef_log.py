"""Magic's log of the LEF step."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from ulox import build

FIXTURES = Path(__file__).parent / "fixtures" / "magic_lef"
CASES = Path(__file__).parent / "cases" / "magic_lef"


def kinds(problems: list[str]) -> set[str]:
    return {p.split(":")[0] for p in problems}


def log(name: str) -> str:
    return (FIXTURES / name).read_text()


@pytest.mark.parametrize("cell", ["ulox_inv_1", "ulox_tap"])
def test_clean_log_passes(cell):
    assert build.lef_log_problems(log(f"clean_{cell}.txt"), cell) == []


# The kinds of problem in each captured log, read off its lines (see the fixture's README).
NOT_READ = "no line 'Reading \"ulox_inv_1\".'"
ERROR_LOGS = {
    "gds_missing.txt": {"GDS not opened", "cell not read", "empty cell made", "pin not found", NOT_READ},
    "gds_empty.txt": {"GDS read error", "cell not read", "empty cell made", "pin not found", NOT_READ},
    "gds_truncated_head.txt": {"GDS read error", "pin not found"},
    "gds_truncated_tail.txt": {"GDS read error"},
    "gds_garbled.txt": {"GDS read error", "cell not read", "empty cell made", "pin not found", NOT_READ},
    "gds_bad_record.txt": {"GDS read error", "pin not found"},
    "cell_not_in_gds.txt": {"cell not read", "empty cell made", "pin not found", NOT_READ},
}


@pytest.mark.parametrize("name", sorted(ERROR_LOGS))
def test_error_log_fails(name):
    problems = build.lef_log_problems(log(name), "ulox_inv_1")
    print(f"{name}: {len(problems)} problems, first {problems[0]}")
    assert kinds(problems) == ERROR_LOGS[name]


def test_truncated_tail_names_each_error_line():
    # Three "Error while reading cell" lines at byte 3144, the file's 3152 bytes less 8.
    problems = build.lef_log_problems(log("gds_truncated_tail.txt"), "ulox_inv_1")
    assert len(problems) == 3
    assert all("(byte position 3144): Unexpected EOF." in p for p in problems)


@pytest.mark.parametrize("line, kind", [
    ('Error while reading cell "ulox_inv_1" (byte position 300): Unexpected EOF.', "GDS read error"),
    ("Cannot open x.gds.gds, x.gds.strm or x.gds to read GDS-II stream input.", "GDS not opened"),
    ("Cell ulox_inv_1 couldn't be read", "cell not read"),
    ("Creating new cell", "empty cell made"),
    ("No port found with name A.", "pin not found"),
])
def test_one_error_line_in_a_clean_log_fails(line, kind):
    text = log("clean_ulox_inv_1.txt") + line + "\n"
    assert kinds(build.lef_log_problems(text, "ulox_inv_1")) == {kind}


def test_empty_log_fails():
    problems = build.lef_log_problems((CASES / "empty.txt").read_text(), "ulox_inv_1")
    assert problems == ["no line 'Reading \"ulox_inv_1\".'",
                        "no line 'Generating LEF output ulox_inv_1.lef for cell ulox_inv_1:'"]


def test_log_that_stops_after_the_read_fails():
    problems = build.lef_log_problems((CASES / "stopped_after_read.txt").read_text(), "ulox_inv_1")
    assert problems == ["no line 'Generating LEF output ulox_inv_1.lef for cell ulox_inv_1:'"]


def test_clean_log_of_another_cell_fails():
    problems = build.lef_log_problems(log("clean_ulox_inv_1.txt"), "ulox_tap")
    assert problems == ["no line 'Reading \"ulox_tap\".'",
                        "no line 'Generating LEF output ulox_tap.lef for cell ulox_tap:'"]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory) -> Path:
    out = tmp_path_factory.mktemp("gds")
    build.gds(out)
    return out


def test_lef_step_writes_every_cell_from_a_clean_gds(drawn, tmp_path):
    paths = build.lef(drawn, tmp_path / "lef")
    assert sorted(p.name for p in paths) == ["ulox_7t.lef", "ulox_inv_1.lef", "ulox_tap.lef",
                                             "ulox_xnor2_oai_1.lef", "ulox_xor2_aoi_1.lef",
                                             "ulox_xor2_tg_1.lef"]


def test_lef_step_stops_on_a_truncated_gds(drawn, tmp_path):
    gds = tmp_path / "gds"
    shutil.copytree(drawn, gds)
    whole = (gds / "ulox_inv_1.gds").read_bytes()
    (gds / "ulox_inv_1.gds").write_bytes(whole[:-8])
    with pytest.raises(RuntimeError, match="GDS read error"):
        build.lef(gds, tmp_path / "lef")
    assert not (tmp_path / "lef" / "ulox_inv_1.lef").exists()
