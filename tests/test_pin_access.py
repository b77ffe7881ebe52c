"""Pin-access sweep: OpenROAD's pin_access on each cell at every met1 offset and orientation.

The a50fb1b LEF views in tests/cases/pin_access are the cells as committed before their pins were
redrawn: ulox_xnor2_oai_1's Y and ulox_xor2_tg_1's B had no access point, and ulox_xor2_aoi_1's
pins all had one.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from ulox import pin_access as pa

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pin_access"
SITE = CASES / "ulox_7t.lef"
TECH_LEF = pa.kit_tech_lef()
TRACKS = pa.platform_tracks()
ALL = {"R0", "MX", "MY", "R180"}


def sweep(cell: str, lef: Path, folder: Path, **options) -> pa.Result:
    site_lef = options.pop("site_lef", SITE)
    settings = {"tech_lef": TECH_LEF, "tracks": TRACKS} | options
    result = pa.sweep_cell(cell, lef, site_lef, folder, **settings)
    print("\n".join(pa.report(result)))
    return result


# Cells as committed at a50fb1b
@pytest.mark.parametrize("cell, pin", [("ulox_xnor2_oai_1", "Y"), ("ulox_xor2_tg_1", "B")])
def test_cell_as_committed_misses_its_pin(tmp_path, cell, pin):
    print(f"checking that {cell} at a50fb1b fails on {pin} in every orientation")
    result = sweep(cell, CASES / f"{cell}_a50fb1b.lef", tmp_path)
    assert not result.passed
    assert result.problems == []
    assert {m.pin for m in result.misses} == {pin}
    assert {m.orientation for m in result.misses} == ALL


def test_reachable_cell_passes(tmp_path):
    print("checking that ulox_xor2_aoi_1 at a50fb1b passes with 3 pins x 68 instances")
    result = sweep("ulox_xor2_aoi_1", CASES / "ulox_xor2_aoi_1_a50fb1b.lef", tmp_path)
    assert result.passed, result.problems
    assert result.pins == ("A", "B", "Y") and result.instances == 68


# Inputs that can't be judged
def test_missing_lef_fails(tmp_path):
    print("checking that a missing LEF fails")
    result = sweep("ulox_xor2_aoi_1", tmp_path / "none.lef", tmp_path)
    assert not result.passed and "no such LEF file" in result.problems[0]


def test_garbled_lef_fails(tmp_path):
    print("checking that a LEF with a garbled line in a PIN fails in OpenROAD's reader")
    text = (CASES / "ulox_xor2_aoi_1_a50fb1b.lef").read_text()
    garbled = tmp_path / "garbled.lef"
    garbled.write_text(text.replace("    DIRECTION INPUT ;", "    DIRECTION INPUT ;;; ?", 1))
    result = sweep("ulox_xor2_aoi_1", garbled, tmp_path / "run")
    assert not result.passed
    assert any("LEFPARS" in p or "ODB-0292" in p for p in result.problems)


def test_truncated_lef_fails(tmp_path):
    print("checking that a LEF cut off inside its MACRO fails")
    text = (CASES / "ulox_xor2_aoi_1_a50fb1b.lef").read_text()
    cut = tmp_path / "cut.lef"
    cut.write_text(text[: len(text) // 2])
    result = sweep("ulox_xor2_aoi_1", cut, tmp_path)
    assert not result.passed and "no MACRO ulox_xor2_aoi_1" in result.problems[0]


def test_absent_cell_fails(tmp_path):
    print("checking that a cell the LEF does not hold fails")
    result = sweep("ulox_nokit_1", CASES / "ulox_xor2_aoi_1_a50fb1b.lef", tmp_path)
    assert not result.passed and "no MACRO ulox_nokit_1" in result.problems[0]


def test_missing_openroad_fails(tmp_path):
    print("checking that a missing OpenROAD fails")
    result = sweep("ulox_xor2_aoi_1", CASES / "ulox_xor2_aoi_1_a50fb1b.lef", tmp_path,
                   openroad="nokit-openroad")
    assert not result.passed and "not found on PATH" in result.problems[0]


@pytest.mark.parametrize("what", ["tech_lef", "tracks", "site_lef"])
def test_missing_input_fails(tmp_path, what):
    print(f"checking that a missing {what} fails")
    result = sweep("ulox_xor2_aoi_1", CASES / "ulox_xor2_aoi_1_a50fb1b.lef", tmp_path,
                   **{what: tmp_path / "none"})
    assert not result.passed and "no such" in result.problems[0]


def test_cell_of_another_height_fails():
    print("checking that a cell one track higher than the site is refused")
    macro = pa.Macro("ulox_nokit_1", 1380, 2720, ("A",))
    with pytest.raises(pa.SweepError, match="high"):
        pa.placements(macro, 460, 2380, 170, 340)


def test_cell_of_part_site_fails():
    print("checking that a cell 10 nm over whole sites is refused")
    macro = pa.Macro("ulox_nokit_1", 1390, 2380, ("A",))
    with pytest.raises(pa.SweepError, match="whole number"):
        pa.placements(macro, 460, 2380, 170, 340)


# Placement
@pytest.mark.parametrize("sites", range(1, 21))
def test_every_offset_once(sites):
    macro = pa.Macro("probe", sites * 460, 2380, ("A",))
    instances = pa.placements(macro, 460, 2380, 170, 340)
    for orientation in ALL:
        offsets = sorted(i.offset for i in instances if i.orientation == orientation)
        assert offsets == list(range(10, 340, 20)), sites
    xs = sorted(i.x for i in instances if i.orientation == "R0")
    assert all(b - a > sites * 460 for a, b in zip(xs, xs[1:]))


def test_offset_by_hand():
    print("checking two offsets against the tracks at 0.17 + 0.34 k um: at x = 0 the first one "
          "inside is at 0.17 um, at x = 1.84 um it is at 1.87 um, 0.03 um in")
    macro = pa.Macro("ulox_inv_1", 1380, 2380, ("A", "Y"))
    instances = [i for i in pa.placements(macro, 460, 2380, 170, 340) if i.orientation == "R0"]
    assert (instances[0].x, instances[0].offset) == (0, 170)
    assert (instances[1].x, instances[1].offset) == (1840, 30)


def test_tracks_script_read(tmp_path):
    print("checking the met1 x offset and pitch read from the platform's tracks script")
    assert pa.met1_x_tracks(TRACKS) == (170, 340)
    script = tmp_path / "make_tracks.tcl"
    script.write_text("make_tracks li1 -x_offset 0.23 -x_pitch 0.46\nmake_tracks met1 -y_pitch 0.34\n")
    with pytest.raises(pa.SweepError, match="no -x_offset"):
        pa.met1_x_tracks(script)
    script.write_text("make_tracks li1 -x_offset 0.23 -x_pitch 0.46\n")
    with pytest.raises(pa.SweepError, match="no make_tracks line for met1"):
        pa.met1_x_tracks(script)


def test_row_cells_leave_out_the_tap(tmp_path):
    config = tmp_path / "ulox.toml"
    config.write_text('[library]\ncells = ["ulox_inv_1", "ulox_tap", "ulox_xor2_aoi_1"]\n'
                      'tap = "ulox_tap"\n')
    assert pa.row_cells(config) == ["ulox_inv_1", "ulox_xor2_aoi_1"]


# OpenROAD's output, line by line
MACRO = pa.Macro("ulox_inv_1", 1380, 2380, ("A", "Y"))
PLACED = pa.placements(MACRO, 460, 2380, 170, 340)
CLEAN_HEAD = """OpenROAD 26Q2
[INFO ODB-0227] LEF file: x.lef, created 1 library cells
[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported. Skipping for layer mcon

Units:                1000
#scanned instances     = 68
[INFO DRT-0164] Number of unique instances = 4.
"""


def points(count_of=lambda name, pin: 1) -> str:
    return "".join(f"ULOX_POINTS {i.name} {pin} {count_of(i.name, pin)}\n"
                   for i in PLACED for pin in MACRO.signal_pins)


def judged(text: str, status: int = 0) -> pa.Result:
    result = pa.judge("ulox_inv_1", MACRO, PLACED, pa.parse_log(text), status)
    print("\n".join(pa.report(result)))
    return result


def test_clean_log_passes():
    print("checking that a clean log with one access point on every pin passes")
    result = judged(CLEAN_HEAD + points() + "ULOX_END\n")
    assert result.passed and result.unique == 4


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_one_pin_without_points_fails(first, second):
    print(f"checking that {first} access points on A of the first instance and {second} on its Y "
          "fail on the pin with none")
    name = PLACED[0].name
    counts = {(name, "A"): first, (name, "Y"): second}
    result = judged(CLEAN_HEAD + points(lambda n, p: counts.get((n, p), 1)) + "ULOX_END\n")
    assert [m.pin for m in result.misses] == ["A" if first == 0 else "Y"]
    assert result.misses[0].orientation == "R0" and result.misses[0].offset == 170


def test_no_access_lines_name_the_pins():
    print("checking that DRT-0073 lines and the stop they cause name pin, orientation and offset")
    stop = "".join(f"[ERROR DRT-0073] No access point for {i.name}/Y (ulox_inv_1).\n"
                   for i in PLACED if i.offset == 170)
    result = judged(CLEAN_HEAD + stop + "ULOX_STOPPED DRT-0073\n" +
                    points(lambda n, p: 0) + "ULOX_END\n")
    assert result.problems == []
    assert sorted(str(m) for m in result.misses) == sorted(
        f"ulox_inv_1: pin Y has no access point in {o}, with the first met1 track 0.17 um from "
        "the instance's left edge" for o in ALL)


@pytest.mark.parametrize("text, words", [
    (CLEAN_HEAD + "a line of no known form\n" + points() + "ULOX_END\n", "unread line"),
    (CLEAN_HEAD + "Error: run.tcl, 4 ODB-0292\n" + points() + "ULOX_END\n", "unread line"),
    (CLEAN_HEAD + "[ERROR ODB-0292] LEF data is discarded due to errors\n" + points() + "ULOX_END\n",
     "ODB-0292"),
    (CLEAN_HEAD + "[WARNING ODB-0092] error: unknown library cell referenced\n" + points() +
     "ULOX_END\n", "ODB-0092"),
    (CLEAN_HEAD + points(), "no ULOX_END"),
    (CLEAN_HEAD + points() + "ULOX_END\nlate line\n", "after the end"),
    (CLEAN_HEAD + points() + points() + "ULOX_END\n", "counted twice"),
    (CLEAN_HEAD + points().split("\n", 1)[1] + "ULOX_END\n", "no count"),
    (CLEAN_HEAD + points() + "ULOX_POINTS u_R0_999 A 1\nULOX_END\n", "did not place"),
    (CLEAN_HEAD + "ULOX_STOPPED DRT-0001\n" + points() + "ULOX_END\n", "pin_access stopped"),
    (CLEAN_HEAD + "ULOX_STOPPED DRT-0073\n" + points() + "ULOX_END\n", "pin_access stopped"),
    (CLEAN_HEAD + "[ERROR DRT-0073] No access point for u_R0_170/Y (ulox_inv_1).\n" + points() +
     "ULOX_END\n", "did not stop"),
    (CLEAN_HEAD + "[ERROR DRT-0073] No access point for u_R0_5/Y (ulox_inv_1).\n"
     "ULOX_STOPPED DRT-0073\n" + points() + "ULOX_END\n", "no signal pin"),
    (CLEAN_HEAD + "[INFO DRT-0164] Number of unique instances = many.\n" + points() + "ULOX_END\n",
     "unique instances"),
])
def test_unreadable_or_failed_log_fails(text, words):
    print(f"checking that a log with {words!r} fails")
    result = judged(text)
    assert not result.passed
    assert any(words in p for p in result.problems), result.problems


def test_exit_status_fails():
    print("checking that a clean log with exit status 1 fails")
    result = judged(CLEAN_HEAD + points() + "ULOX_END\n", status=1)
    assert result.problems == ["OpenROAD exited with status 1"]


def test_config_without_cells_fails(tmp_path):
    print("checking that a configuration with no [library] cells fails")
    config = tmp_path / "ulox.toml"
    config.write_text('[library]\ntap = "ulox_tap"\n')
    with pytest.raises(pa.SweepError, match="no \\[library\\] cells"):
        pa.row_cells(config)
