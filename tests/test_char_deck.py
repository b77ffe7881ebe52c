# Characterisation decks and the reading of ngspice's log
import shutil
from pathlib import Path

import pytest

from ulox.char import deck as decks
from ulox.char import library as libraries
from ulox.char import logic, model
from ulox.char.library import (corner_name, lef_area, library_cells, library_corners, limits_corners,
                               parse_corner)
from ulox.char.characterise import read_op
from ulox.char.measure import MeasureError
from ulox.char.run import RunError, check_log, run_spice

CASES = Path("tests/cases/char")
CORNERS = CASES / "corners"
INVERTER = Path("build/extracted/ulox_inv_1.spice")
TT = model.Corner("tt_027C_1v80", "tt", 1.8, 27)


def inverter_spec(netlist=CASES / "inverter.spice"):
    return decks.cell_spec("ulox_inv_1", netlist, {"Y": logic.parse("~A")}, 1.0)


def test_ports_read_across_continuation_lines():
    assert decks.subckt_ports(CASES / "continued.spice", "two_line") == ["A", "B", "VGND", "VNB", "VPB",
                                                                          "VPWR", "X"]


def test_missing_netlist_or_subckt_fails():
    with pytest.raises(decks.DeckError):
        decks.subckt_ports(CASES / "nothere.spice", "ulox_inv_1")
    with pytest.raises(decks.DeckError):
        decks.subckt_ports(CASES / "inverter.spice", "nokit_inv_1")


def test_port_that_is_no_supply_and_no_input_fails():
    with pytest.raises(decks.DeckError):
        decks.cell_spec("two_line", CASES / "continued.spice", {"X": logic.parse("~A")})
    with pytest.raises(decks.DeckError):
        decks.cell_spec("ulox_inv_1", CASES / "inverter.spice", {"Z": logic.parse("~A")})


def test_inverter_deck_has_two_leakage_states_and_every_grid_point():
    built = decks.build_deck(inverter_spec(), TT)
    kinds = [job.kind for job in built.jobs]
    assert kinds.count("leakage") == 2
    assert kinds.count("edge") == len(model.SLEWS_NS) * len(model.LOADS_PF_DRIVE_1) == 49
    assert ".lib " in built.text and built.text.splitlines()[1].endswith(" tt")
    lines = built.text.splitlines()
    for job in built.jobs:
        assert lines[job.line - 1] == f"echo @@job {built.jobs.index(job)}"


def test_grids_of_drive_1_and_2():
    assert decks.cell_drive("ulox_xor2_tg_2") == 2 and decks.cell_drive("ulox_tap") == 1
    assert model.loads_pf(2) == tuple(round(2 * load, 9) for load in model.LOADS_PF_DRIVE_1)
    assert model.loads_pf(1)[0] == 0.0005 and model.loads_pf(1)[-1] == 0.08
    assert model.SLEWS_NS[0] == 0.01 and model.SLEWS_NS[-1] == 1.5
    with pytest.raises(ValueError):
        model.loads_pf(0)


def test_ramp_is_the_slew_over_the_20_to_80_share():
    assert decks.ramp_ns(0.06) == pytest.approx(0.1)


def test_corner_names():
    assert corner_name("tt", 1.8, 27) == "tt_027C_1v80"
    assert corner_name("ss", 1.6, 100) == "ss_100C_1v60"
    assert corner_name("ff", 1.95, -40) == "ff_n40C_1v95"
    assert parse_corner("ss,1.6,100") == model.Corner("ss_100C_1v60", "ss", 1.6, 100.0)
    for text in ("nokit,1.8,27", "tt,1.8", "tt,1.8,27,0", "tt,x,27"):
        with pytest.raises(ValueError):
            parse_corner(text)


def test_corner_temperature_within_1e_9_of_a_whole_degree():
    for temp, name in ((27 + 0.9e-9, "tt_027C_1v80"), (-40 - 0.9e-9, "tt_n40C_1v80")):
        print(f"{temp!r} C: {corner_name('tt', 1.8, temp)}")
        assert corner_name("tt", 1.8, temp) == name
    for temp in (27 + 1.1e-9, -40 - 1.1e-9, 27.5):
        print(f"{temp!r} C: must fail")
        with pytest.raises(ValueError, match="not a whole number of degrees"):
            corner_name("tt", 1.8, temp)


def test_locked_corners_are_read_in_order():
    names = [corner.name for corner in limits_corners()]
    assert names == ["tt_027C_1v80", "ss_100C_1v60"]
    with pytest.raises(ValueError):
        limits_corners(CASES / "no_corner.toml")


def test_library_corners_are_the_locked_then_the_own():
    names = [corner.name for corner in library_corners()]
    print(f"library corners: {names}")
    assert names == ["tt_027C_1v80", "ss_100C_1v60", "tt_025C_1v80", "ff_n40C_1v95"]


def test_own_corners_follow_the_locked_in_their_order():
    corners = library_corners(CORNERS / "limits.toml", CORNERS / "own.toml")
    assert corners == [model.Corner("tt_027C_1v80", "tt", 1.8, 27.0), model.Corner("ss_100C_1v60", "ss", 1.6, 100.0),
                       model.Corner("ff_n40C_1v95", "ff", 1.95, -40.0), model.Corner("tt_025C_1v80", "tt", 1.8, 25.0)]
    names = [corner.name for corner in library_corners(CORNERS / "limits.toml", CORNERS / "none_own.toml")]
    assert names == ["tt_027C_1v80", "ss_100C_1v60"]


@pytest.mark.parametrize("config, message", [
    ("own_twice.toml", "ff_n40C_1v95 is given twice"),
    ("locked_again.toml", "ss_100C_1v60 is given twice"),
    ("no_temp.toml", "no temp"),
    ("no_name.toml", "no name"),
    ("lib_only.toml", "no process, vdd, temp"),
    ("vdd_text.toml", "vdd '1.95 V' is not a number"),
    ("temp_bool.toml", "temp True is not a number"),
    ("process_nokit.toml", "process 'nokit' is not one of"),
    ("not_a_table.toml", "is not a table"),
    ("unparsed.toml", "unparsed.toml: Expected newline"),
    ("misnamed_vdd.toml", "ff_n40C_1v95 is named ff_n40C_1v90"),
    ("misnamed_temp.toml", "ff_n40C_1v95 is named ff_040C_1v95"),
    ("misnamed_process.toml", "ff_n40C_1v95 is named fs_n40C_1v95"),
    ("nothere.toml", None),
])
def test_bad_own_corner_fails(config, message):
    print(f"{config}: must fail")
    if message is None:
        with pytest.raises(OSError):
            library_corners(CORNERS / "limits.toml", CORNERS / config)
    else:
        with pytest.raises(ValueError, match=message):
            library_corners(CORNERS / "limits.toml", CORNERS / config)


@pytest.mark.parametrize("limits, message", [("limits_twice.toml", "tt_027C_1v80 is given twice"),
                                             ("misnamed_temp.toml", "is named ff_040C_1v95"),
                                             ("no_corner.toml", "no \\[\\[corner\\]\\]")])
def test_bad_locked_corner_fails(limits, message):
    path = CORNERS / limits if (CORNERS / limits).is_file() else CASES / limits
    print(f"{path}: must fail")
    with pytest.raises(ValueError, match=message):
        library_corners(path, CORNERS / "own.toml")


def test_library_cells_are_read_in_order():
    assert library_cells()[:2] == ["ulox_inv_1", "ulox_tap"]
    with pytest.raises(ValueError, match="no \\[library\\] cells"):
        library_cells(CASES / "no_cells.toml")


@pytest.mark.parametrize("workers, used", [(0, 1), (-2, 1), (1, 1), (3, 3)])
def test_pool_takes_at_least_one_worker(monkeypatch, workers, used):
    # Record the pool's size in place of starting it
    sizes = []

    class Pool:
        def __init__(self, max_workers):
            sizes.append(max_workers)

        def __enter__(self):
            return self

        def __exit__(self, *exc):
            return False

        def map(self, function, items):
            return []

    monkeypatch.setattr(libraries, "ProcessPoolExecutor", Pool)
    assert libraries.run_all([], workers) == []
    print(f"{workers} workers asked, {sizes[0]} used")
    assert sizes == [used]


def test_area_from_lef_size():
    assert lef_area(Path("cells/ulox_inv_1/ulox_inv_1.lef")) == pytest.approx(3 * 0.46 * 2.38)
    with pytest.raises(ValueError):
        lef_area(CASES / "no_size.lef")


def test_log_error_names_deck_line_of_its_job():
    built = decks.build_deck(inverter_spec(), TT, points=[(0, 0)])
    log = (CASES / "log_error.txt").read_text()
    with pytest.raises(RunError, match=rf"deck.sp:line {built.jobs[2].line} \(job 2\)"):
        check_log(built, Path("deck.sp"), log)


def test_log_without_end_marker_fails():
    built = decks.build_deck(inverter_spec(), TT, points=[(0, 0)])
    with pytest.raises(RunError, match="stopped"):
        check_log(built, Path("deck.sp"), (CASES / "log_cut.txt").read_text())


def test_clean_log_passes():
    built = decks.build_deck(inverter_spec(), TT, points=[(0, 0)])
    check_log(built, Path("deck.sp"), (CASES / "log_clean.txt").read_text())


@pytest.mark.parametrize("line", ["Error: no such vector v(z)", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation aborted", "Warning: singular matrix:  check node y",
                                  "could not find a valid modelname", "no such vector i(vs_vpwr)"])
def test_each_failure_line_of_the_log_fails(line):
    built = decks.build_deck(inverter_spec(), TT, points=[(0, 0)])
    lines = (CASES / "log_clean.txt").read_text().splitlines()
    lines.insert(lines.index("@@job 2") + 1, line)
    print(f"log line {line!r} in job 2: must fail")
    with pytest.raises(RunError, match=rf"line {built.jobs[2].line} \(job 2\)"):
        check_log(built, Path("deck.sp"), "\n".join(lines) + "\n")


def test_failure_before_the_first_job_is_named_so():
    built = decks.build_deck(inverter_spec(), TT, points=[(0, 0)])
    lines = (CASES / "log_clean.txt").read_text().splitlines()
    lines.insert(lines.index("@@job 0"), "Error on line 2: unknown subckt")
    with pytest.raises(RunError, match="before the first job"):
        check_log(built, Path("deck.sp"), "\n".join(lines) + "\n")


@pytest.mark.parametrize("marker, known", [("@@job 2", True), ("@@job 3", False), ("@@job x", False)])
def test_marker_of_a_job_the_deck_lacks_fails(marker, known):
    # The deck at one grid point has jobs 0 to 2: two leakage states and one edge
    built = decks.build_deck(inverter_spec(), TT, points=[(0, 0)])
    lines = (CASES / "log_clean.txt").read_text().splitlines()
    lines = [marker if line == "@@job 2" else line for line in lines]
    print(f"log marker {marker!r} with jobs 0 to {len(built.jobs) - 1}: {'passes' if known else 'must fail'}")
    if known:
        check_log(built, Path("deck.sp"), "\n".join(lines) + "\n")
    else:
        with pytest.raises(RunError, match="the deck has jobs 0 to 2"):
            check_log(built, Path("deck.sp"), "\n".join(lines) + "\n")


def test_run_without_ngspice_on_path_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice not found on PATH"):
        run_spice(tmp_path, "deck", "* empty\n.end\n")


@pytest.mark.parametrize("status", [0, 1])
def test_run_fails_on_an_ngspice_exit_status_above_0(monkeypatch, tmp_path, status):
    # Leave only stdbuf and a stand-in ngspice on PATH, which prints the end marker and exits with status
    found = shutil.which("stdbuf")
    if found is None:
        pytest.fail("stdbuf is not on PATH")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "stdbuf").symlink_to(found)
    stand_in = bin_dir / "ngspice"
    stand_in.write_text(f"#!/bin/sh\necho @@end\nexit {status}\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", str(bin_dir))
    folder = tmp_path / "run"
    folder.mkdir()
    print(f"ngspice exits with {status}: {'passes' if status == 0 else 'must fail'}")
    if status == 0:
        assert run_spice(folder, "deck", "* empty\n.end\n")[1] == "@@end\n"
    else:
        with pytest.raises(RunError, match=f"ngspice exited with {status}"):
            run_spice(folder, "deck", "* empty\n.end\n")


def test_deck_without_the_kit_models_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(decks, "models_file", lambda: tmp_path / "sky130.lib.spice")
    with pytest.raises(decks.DeckError, match="model file is missing"):
        decks.build_deck(inverter_spec(), TT)


def test_operating_point_file():
    values = read_op(CASES / "op_good.txt", ["i(vs_vpwr)"])
    assert values == {"i(vs_vpwr)": pytest.approx(-2.66815e-10)}
    for name in ("op_garbled.txt", "op_two_rows.txt", "nothere.txt"):
        with pytest.raises(MeasureError):
            read_op(CASES / name, ["i(vs_vpwr)"])
    with pytest.raises(MeasureError):
        read_op(CASES / "op_good.txt", ["i(vs_vpb)"])


@pytest.mark.parametrize("name, message", [
    ("op_header_only.txt", "found 1 lines"),
    ("op_two_rows.txt", "found 3 lines"),
    ("op_short_row.txt", "2 values for 3 names"),
    ("op_long_row.txt", "4 values for 3 names"),
    ("op_nan.txt", "i\\(vs_vpwr\\) is not finite"),
    ("op_inf.txt", "i\\(vs_vpwr\\) is not finite"),
])
def test_operating_point_file_refused(name, message):
    with pytest.raises(MeasureError, match=message):
        read_op(CASES / name, ["i(vs_vpwr)", "i(vs_vgnd)"])


def test_operating_point_placeholder_column_is_no_value():
    # The first column of an op wrdata is ngspice's placeholder scale, here named a
    assert read_op(CASES / "op_good.txt", ["i(vs_vgnd)"]) == {"i(vs_vgnd)": pytest.approx(2.681366e-10)}
    with pytest.raises(MeasureError, match="no column a"):
        read_op(CASES / "op_good.txt", ["a"])
