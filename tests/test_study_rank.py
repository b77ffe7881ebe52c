"""Study ranking."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ulox.char.liberty import LibertyError, read_liberty, read_table, select_cell, text
from ulox.study import rank
from ulox.study.cells import study_cells

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "study"
LIB = ROOT / "lib"
KITLIB = FIXTURE / "kitlib"
TT, SS = rank.CORNERS

# The study's 50 ps edge read at its 20-80 % time, and its 10 fF load, in the Liberty's units
SLEW_NS = 0.030
FULL_EDGE_NS = 0.050
LOAD_PF = 0.010

CELLS = ("ulox_xor2_tg_1", "ulox_xor2_aoi_1", "ulox_xnor2_oai_1", "sky130_fd_sc_hd__xor2_1",
         "sky130_fd_sc_hd__xnor2_1")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # study_cells() and cell_area() read signoff/ulox.toml and cells/ from the working folder
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def cells():
    return {cell.name: cell for cell in study_cells(ROOT / "signoff" / "ulox.toml", ROOT)}


def signoff_copy(folder: Path) -> Path:
    """The fixture as signoff leaves it: each bench output named command.log."""
    shutil.copytree(FIXTURE, folder)
    for corner in rank.CORNERS:
        output = folder / "spec" / "study" / corner
        (output / "command.txt").rename(output / "command.log")
    return folder


@pytest.fixture(scope="module")
def fixture_run(tmp_path_factory) -> Path:
    return signoff_copy(tmp_path_factory.mktemp("study") / "signoff")


@pytest.fixture(scope="module")
def runs(cells, fixture_run):
    return {corner: rank.read_corner(fixture_run, corner, list(cells.values())) for corner in rank.CORNERS}


@pytest.fixture(scope="module")
def libraries():
    return {corner: read_liberty(LIB / f"ulox__{corner}.lib") for corner in rank.CORNERS}


@pytest.fixture
def signoff(tmp_path: Path) -> Path:
    return signoff_copy(tmp_path / "signoff")


def edited(run: rank.CornerRun, **figures: float) -> rank.CornerRun:
    return rank.CornerRun(run.corner, run.log, {**run.figures, **figures})


def log_path(signoff: Path, corner: str) -> Path:
    return signoff / "spec" / "study" / corner / "command.log"


def replace_line(path: Path, start: str, new: str | None) -> int:
    """Replace (or with None remove) the one line that begins with start; returns its line number."""
    lines = path.read_text().splitlines()
    (number,) = [index for index, line in enumerate(lines) if line.startswith(start)]
    if new is None:
        del lines[number]
    else:
        lines[number] = new
    path.write_text("\n".join(lines) + "\n")
    return number + 1


def run_rank(signoff: Path, tmp_path: Path, capsys, lib: Path = LIB, kitlib: Path = KITLIB) -> tuple[int, str, Path]:
    out = tmp_path / "reports" / "ranking.md"
    code = rank.main(["--signoff", str(signoff), "--out", str(out), "--lib", str(lib), "--kitlib", str(kitlib)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured.err, out


def assert_fails(signoff: Path, tmp_path: Path, capsys, *words: str, lib: Path = LIB, kitlib: Path = KITLIB) -> None:
    code, err, out = run_rank(signoff, tmp_path, capsys, lib, kitlib)
    assert code == 1
    assert not out.exists(), f"{out} was written"
    assert "rank: FAIL" in err
    for word in words:
        assert word in err


def liberty_delay_ps(library, cell: str, pin: str, when: str, table: str, slew_ns: float) -> float:
    (output,) = [group for group in select_cell(library, cell).get_groups("pin") if text(group.args[0]) == "Y"]
    (timing,) = [group for group in output.get_groups("timing")
                 if text(group["related_pin"]) == pin and text(group["when"]) == when]
    return 1000 * rank.interpolate(read_table(timing, table), slew_ns, LOAD_PF)


# Whole command

def test_fixture_gives_the_page(tmp_path, fixture_run):
    print("running python -m ulox.study.rank on the fixture")
    out = tmp_path / "ranking.md"
    result = subprocess.run([sys.executable, "-m", "ulox.study.rank", "--signoff", str(fixture_run), "--out", str(out),
                             "--kitlib", str(KITLIB)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "42 of 42 cross-checks passed" in result.stdout and f"wrote {out}" in result.stdout
    lines = out.read_text().splitlines()
    assert "`make ranking`" in lines[0] and "ulox/study/rank.py" in lines[0] and "by hand" in lines[0]
    assert lines[1].startswith("Run: signoff 1.6c, verdict OPEN, on commit ")

    # Check both tables hold every cell once, in rank order
    starts = [lines.index(f"## {corner}") for corner in rank.CORNERS]
    for start in starts:
        rows = lines[start + 4:start + 9]
        assert [row.split(" | ")[0] for row in rows] == ["| 1", "| 2", "| 3", "| 4", "| 5"]
        assert sorted(row.split(" | ")[1].removesuffix(" (kit)") for row in rows) == sorted(CELLS)
        assert not lines[start + 9].startswith("|")
    assert ("| 1 | ulox_xnor2_oai_1 | XNOR2 | 7.66 | 191.8 | A fall, B=0 | 61.00 | 51.60 | 19.43 | 0.50 | "
            "657.45 | 0.88x | 0.78x | 0.97x | 178.16x |") in lines
    assert ("| 5 | sky130_fd_sc_hd__xor2_1 (kit) | XOR2 | 8.76 | 369.7 | B rise, A=0 | 49.83 | 44.07 | 18.20 | "
            "-1.07 | 15.03 | peer | peer | peer | peer |") in lines
    assert lines.index("## Cross-checks") > starts[1]

    # Check the cross-checks: 5 cells x energy at each corner, and 3 Liberty checks (beside delay 1 ns)
    # of the 3 Ulox cells at each corner and of the 2 kit cells at ss_100C_1v60, where build/kitlib has them
    checks = [line for line in lines if line.startswith(("| delay |", "| energy |", "| leakage |",
                                                         "| input capacitance |"))]
    assert len(checks) == 2 * 5 + 3 * (2 * 3 + 2) and all(line.endswith("| pass |") for line in checks)
    kit_checks = [line for line in checks if "sky130" in line and not line.startswith("| energy |")]
    assert len(kit_checks) == 6 and all(f"| {SS} |" in line for line in kit_checks)
    assert ("| delay | ss_100C_1v60 | sky130_fd_sc_hd__xor2_1 | +0.57 % | A fall, B=0 | 5 % | pass |") in lines
    assert (f"{KITLIB.as_posix()}/sky130_fd_sc_hd_ulox__CORNER.lib (`make kitlib`), which holds the block's corners; "
            f"of the study's corners it holds {SS}. At {TT} the project has no Liberty of the kit's cells") in \
        out.read_text()


def test_miss_fails_and_is_written(signoff, tmp_path, capsys):
    print("ulox_xor2_aoi_1 A rise, B=1 at tt raised from 124.135 to 150 ps, 21 % above its Liberty delay")
    replace_line(log_path(signoff, TT), "ulox_xor2_aoi_1_a_rise_b1_delay_ps",
                 "ulox_xor2_aoi_1_a_rise_b1_delay_ps = 150")
    code, err, out = run_rank(signoff, tmp_path, capsys)
    assert code == 1
    assert "MISS delay of ulox_xor2_aoi_1 at tt_027C_1v80: +20.96 % at A rise, B=1, beyond 5 %" in err
    lines = out.read_text().splitlines()
    assert "| delay | tt_027C_1v80 | ulox_xor2_aoi_1 | +20.96 % | A rise, B=1 | 5 % | miss |" in lines
    assert sum(line.endswith("| miss |") for line in lines) == 1


# Ranking on hand-made figure sets

def hand_figures(cell, delays: dict[str, float] | None = None,
                 energies: dict[str, float] | None = None) -> dict[str, float]:
    """Every figure of one cell at 1, its arcs at 90 ps and its 10 fF energies at 40 fJ, but those given."""
    figures = {name: 1.0 for name in rank.needed(cell)}
    arcs = {arc.label: (delays or {}).get(arc.label, 90.0) for arc in rank.arcs(cell)}
    figures.update({f"{cell.name}_{arc.figure}": arcs[arc.label] for arc in rank.arcs(cell)})
    figures.update({f"{cell.name}_{case.figure('E_10fF')}": (energies or {}).get(case.label, 40.0)
                    for case in rank.cases(cell)})
    figures[f"{cell.name}_worst_arc_ps"] = max(arcs.values())
    return figures


def hand_run(*figure_sets: dict[str, float]) -> rank.CornerRun:
    figures = {"supply_V": 1.8, "load_fF": 10.0, "fast_edge_ps": 50.0, "slow_edge_ps": 1000.0}
    for found in figure_sets:
        figures.update(found)
    return rank.CornerRun(TT, Path("hand"), figures)


@pytest.mark.parametrize("slower_first", [True, False])
def test_slowest_arc_is_picked(cells, slower_first):
    print(f"arcs A rise, B=0 and B fall, A=1 of 150 and 160 ps, the slower {'first' if slower_first else 'last'}")
    cell = cells["ulox_xor2_aoi_1"]
    first, last = (160.0, 150.0) if slower_first else (150.0, 160.0)
    run = hand_run(hand_figures(cell, {"A rise, B=0": first, "B fall, A=1": last}))
    row = rank.summary(cell, run, 1.0)
    assert row.worst_arc_ps == 160.0
    assert row.worst_arc == ("A rise, B=0" if slower_first else "B fall, A=1")


@pytest.mark.parametrize("greater_first", [True, False])
def test_worst_energy_is_picked(cells, greater_first):
    print(f"cases A, B=0 and B, A=1 of 55 and 60 fJ, the greater {'first' if greater_first else 'last'}")
    cell = cells["ulox_xor2_aoi_1"]
    first, last = (60.0, 55.0) if greater_first else (55.0, 60.0)
    row = rank.summary(cell, hand_run(hand_figures(cell, energies={"A, B=0": first, "B, A=1": last})), 1.0)
    assert row.energy_worst_fj == 60.0


def test_headline_worst_arc_must_be_the_slowest_arc(cells):
    print("worst_arc_ps 1 ps below the slowest arc")
    cell = cells["ulox_xor2_aoi_1"]
    figures = hand_figures(cell, {"B rise, A=0": 150.0})
    figures["ulox_xor2_aoi_1_worst_arc_ps"] = 149.0
    with pytest.raises(rank.RankError, match="worst_arc_ps is 149, but the slowest arc"):
        rank.summary(cell, hand_run(figures), 1.0)


@pytest.mark.parametrize("faster_first", [True, False])
def test_ranking_puts_the_faster_first(cells, faster_first):
    print(f"worst arcs 120 and 130 ps, the faster given {'first' if faster_first else 'last'}")
    faster = cells["ulox_xnor2_oai_1"]
    slower = cells["ulox_xor2_aoi_1"]
    run = hand_run(hand_figures(faster, {"A rise, B=0": 120.0}), hand_figures(slower, {"A rise, B=0": 130.0}))
    order = [faster, slower] if faster_first else [slower, faster]
    found = rank.ranked([rank.summary(cell, run, 1.0) for cell in order])
    assert [(position, row.cell.name) for position, row in found] == [(1, faster.name), (2, slower.name)]


def test_equal_worst_arcs_share_a_rank(cells):
    print("worst arcs 150.04, 100, 150.06 and 149.96 ps: the first and last are equal to 0.1 ps")
    worst = {"ulox_xor2_tg_1": 150.04, "ulox_xnor2_oai_1": 100.0, "sky130_fd_sc_hd__xor2_1": 150.06,
             "ulox_xor2_aoi_1": 149.96}
    run = hand_run(*(hand_figures(cells[name], {"B fall, A=0": ps}) for name, ps in worst.items()))
    found = rank.ranked([rank.summary(cells[name], run, 1.0) for name in worst])
    assert [(position, row.cell.name) for position, row in found] == [
        (1, "ulox_xnor2_oai_1"), (2, "ulox_xor2_aoi_1"), (2, "ulox_xor2_tg_1"), (4, "sky130_fd_sc_hd__xor2_1")]


def test_ratio_to_a_zero_kit_figure_fails():
    print("ratio of 5 pW to a kit leakage of 0 pW")
    assert rank.ratio(0.81, 1.0, "area") == "0.81x"
    with pytest.raises(rank.RankError, match="mean leakage is 0"):
        rank.ratio(5.0, 0.0, "mean leakage")


# Hand calculations

def test_bilinear_reading_by_hand(libraries):
    # cell_rise of ulox_xor2_aoi_1, arc A when !B, lib/ulox__tt_027C_1v80.lib, at 0.03 ns and 0.01 pF.
    # The slew lies between index_1 0.02305 and 0.05313 ns, u = (0.03 - 0.02305) / 0.03008 = 0.231051,
    # and the load between index_2 0.0064 and 0.01497 pF, v = (0.01 - 0.0064) / 0.00857 = 0.420070.
    # Along the load, row 0.02305: 0.193795 + v (0.300587 - 0.193795) = 0.238655 ns
    #                 row 0.05313: 0.204503 + v (0.311793 - 0.204503) = 0.249572 ns
    # Along the slew: 0.238655 + u (0.249572 - 0.238655) = 0.241178 ns, where the study gives 241.058 ps
    print("reading cell_rise of ulox_xor2_aoi_1 A when !B at 30 ps and 10 fF")
    found = liberty_delay_ps(libraries[TT], "ulox_xor2_aoi_1", "A", "!B", "cell_rise", SLEW_NS)
    print(f"  {found:.4f} ps against the 241.178 ps worked out above")
    assert found == pytest.approx(241.1775, abs=0.001)


def test_energy_check_by_hand(cells, runs):
    # ulox_xor2_tg_1 at tt_027C_1v80, A switching with B=0: E_noload 25.7709 fJ, and 10 fF charged
    # to 1.8 V once a cycle adds 10 x 1.8^2 = 32.4 fJ, so 58.1709 fJ is expected. The study gives
    # 55.8524 fJ, 55.8524 / 58.1709 - 1 = -3.986 %, the cell's farthest case from zero.
    print("energy check of ulox_xor2_tg_1 at tt_027C_1v80")
    check = rank.energy_check(cells["ulox_xor2_tg_1"], runs[TT])
    assert check.item == "A, B=0" and check.passed
    assert check.difference == pytest.approx(-0.03986, abs=1e-5)


def test_zero_reference_fails(cells):
    print("a leakage reference of 0 pW")
    with pytest.raises(rank.RankError, match="the reference of a0b0 is 0"):
        rank.worst("leakage", TT, cells["ulox_xor2_tg_1"], rank.LEAKAGE_BOUND, [("a0b0", 1.0, 0.0)])


def test_worst_difference_is_picked_in_either_order(cells):
    print("differences of +3 % and -4 %, the larger first and last")
    cell = cells["ulox_xor2_aoi_1"]
    pairs = [("first", 103.0, 100.0), ("last", 96.0, 100.0)]
    for order in (pairs, pairs[::-1]):
        check = rank.worst("delay", TT, cell, rank.DELAY_BOUND, order)
        assert check.item == "last" and check.difference == pytest.approx(-0.04)


# Cross-checks at their bounds

def shares(bound: float) -> list:
    return [pytest.param(sign * (bound + step), step < 0, id=f"{sign * 100 * (bound + step):+.1f}%")
            for sign in (1, -1) for step in (-0.001, 0.001)]


FIRST_LAST = [("first", "A rise, B=0", "A", "!B"), ("last", "B fall, A=1", "B", "A")]


@pytest.mark.parametrize("position, label, pin, when", FIRST_LAST)
@pytest.mark.parametrize("share, passes", shares(rank.DELAY_BOUND))
def test_delay_bound(cells, runs, libraries, position, label, pin, when, share, passes):
    print(f"ulox_xor2_aoi_1 {label} (the {position} arc) at {100 * share:+.1f} % of its Liberty delay")
    cell = cells["ulox_xor2_aoi_1"]
    arc = next(arc for arc in rank.arcs(cell) if arc.label == label)
    # Both arcs make Y rise on an XOR2: A rising with B=0, B falling with A=1
    reference = liberty_delay_ps(libraries[TT], cell.name, pin, when, "cell_rise", SLEW_NS)
    run = edited(runs[TT], **{f"{cell.name}_{arc.figure}": reference * (1 + share)})
    check = rank.delay_check(cell, run, select_cell(libraries[TT], cell.name))
    assert check.item == label and check.difference == pytest.approx(share)
    assert check.passed == passes


@pytest.mark.parametrize("position, label, pin, when", FIRST_LAST)
@pytest.mark.parametrize("share, passes", shares(rank.DELAY_BOUND))
def test_slow_delay_bound(cells, runs, libraries, position, label, pin, when, share, passes):
    print(f"ulox_xor2_aoi_1 {label} (the {position} arc), 1 ns edges, at {100 * share:+.1f} % of its Liberty delay")
    cell = cells["ulox_xor2_aoi_1"]
    arc = next(arc for arc in rank.arcs(cell) if arc.label == label)
    # The 1 ns ramp's 20-80 % time is 0.6 ns
    reference = liberty_delay_ps(libraries[TT], cell.name, pin, when, "cell_rise", 0.6)
    run = edited(runs[TT], **{f"{cell.name}_{arc.slow_figure}": reference * (1 + share)})
    check = rank.delay_check(cell, run, select_cell(libraries[TT], cell.name), slow=True)
    assert check.name == "delay 1 ns"
    assert check.item == label and check.difference == pytest.approx(share)
    assert check.passed == passes


@pytest.mark.parametrize("position, label", [("first", "A, B=0"), ("last", "B, A=1")])
@pytest.mark.parametrize("share, passes", shares(rank.ENERGY_BOUND))
def test_energy_bound(cells, runs, position, label, share, passes):
    print(f"ulox_xnor2_oai_1 case {label} (the {position}) at {100 * share:+.1f} % of E_noload + C V^2")
    cell = cells["ulox_xnor2_oai_1"]
    case = next(case for case in rank.cases(cell) if case.label == label)
    run = runs[SS]
    expected = run.of(cell, case.figure("E_noload")) + 10 * 1.6 ** 2
    check = rank.energy_check(cell, edited(run, **{f"{cell.name}_{case.figure('E_10fF')}": expected * (1 + share)}))
    assert check.item == label and check.difference == pytest.approx(share)
    assert check.passed == passes


@pytest.mark.parametrize("position, state, when", [("first", "a0b0", "!A&!B"), ("last", "a1b1", "A&B")])
@pytest.mark.parametrize("share, passes", shares(rank.LEAKAGE_BOUND))
def test_leakage_bound(cells, runs, libraries, position, state, when, share, passes):
    print(f"ulox_xor2_tg_1 leakage {state} (the {position} state) at {100 * share:+.1f} % of its Liberty value")
    cell = select_cell(libraries[TT], "ulox_xor2_tg_1")
    (group,) = [group for group in cell.get_groups("leakage_power") if text(group["when"]) == when]
    run = edited(runs[TT], **{f"ulox_xor2_tg_1_leak_{state}_pW": 1000 * group["value"] * (1 + share)})
    check = rank.leakage_check(cells["ulox_xor2_tg_1"], run, cell)
    assert check.item == state and check.difference == pytest.approx(share)
    assert check.passed == passes


@pytest.mark.parametrize("pin", ["A", "B"])
@pytest.mark.parametrize("share, passes", shares(rank.CAPACITANCE_BOUND))
def test_capacitance_bound(cells, runs, libraries, pin, share, passes):
    print(f"ulox_xor2_aoi_1 cin_{pin.lower()} at {100 * share:+.1f} % of its Liberty capacitance")
    cell = select_cell(libraries[SS], "ulox_xor2_aoi_1")
    (group,) = [group for group in cell.get_groups("pin") if text(group.args[0]) == pin]
    run = edited(runs[SS], **{f"ulox_xor2_aoi_1_cin_{pin.lower()}_fF": 1000 * group["capacitance"] * (1 + share)})
    check = rank.capacitance_check(cells["ulox_xor2_aoi_1"], run, cell)
    assert check.item == pin and check.difference == pytest.approx(share)
    assert check.passed == passes


# Finding D27: the Liberty read at the full 50 ps edge instead of its 30 ps 20-80 % time

# Arcs of the fixture that miss 5 % when the Liberty is read at 50 ps, and each cell's farthest arc
# there, which makes Y fall. No arc misses at ss_100C_1v60.
FULL_EDGE_MISSES = {
    (TT, "ulox_xor2_tg_1"): ({"A rise, B=0", "A fall, B=0", "A rise, B=1"}, "A fall, B=0"),
    (TT, "ulox_xor2_aoi_1"): ({"A rise, B=1"}, "A rise, B=1"),
    (TT, "ulox_xnor2_oai_1"): ({"B rise, A=0"}, "B rise, A=0"),
    (SS, "ulox_xor2_tg_1"): (set(), None),
    (SS, "ulox_xor2_aoi_1"): (set(), None),
    (SS, "ulox_xnor2_oai_1"): (set(), None),
}


@pytest.mark.parametrize("corner, name", list(FULL_EDGE_MISSES))
def test_liberty_read_at_the_full_edge(cells, runs, libraries, monkeypatch, corner, name):
    print(f"delays of {name} at {corner} against the Liberty read at 50 ps")
    expected, farthest = FULL_EDGE_MISSES[corner, name]
    cell = cells[name]
    run = runs[corner]
    misses = set()
    for arc in rank.arcs(cell):
        rises = cell.level({arc.pin: int(arc.rising), arc.side_pin: arc.side})
        when = arc.side_pin if arc.side else f"!{arc.side_pin}"
        study = run.of(cell, arc.figure)
        full = liberty_delay_ps(libraries[corner], name, arc.pin, when, "cell_rise" if rises else "cell_fall",
                                FULL_EDGE_NS)
        print(f"  {arc.label}, Y {'rises' if rises else 'falls'}: {study:.1f} ps, {100 * (study / full - 1):+.2f} %")
        if abs(study / full - 1) > rank.DELAY_BOUND:
            misses.add(arc.label)
        if arc.label == farthest:
            assert not rises
    assert misses == expected

    # Check the check itself at 30 ps and at 50 ps
    cell_group = select_cell(libraries[corner], name)
    assert rank.delay_check(cell, run, cell_group).passed
    monkeypatch.setattr(rank, "SLEW_SHARE", 1.0)
    check = rank.delay_check(cell, run, cell_group)
    assert check.passed == (farthest is None)
    if farthest:
        assert check.item == farthest


def test_reading_outside_the_table_fails(libraries):
    print("cell_rise of ulox_xor2_aoi_1 read at 2 ns, beyond its last slew of 1.5 ns")
    with pytest.raises(LibertyError, match="slew 2 is outside"):
        liberty_delay_ps(libraries[TT], "ulox_xor2_aoi_1", "A", "!B", "cell_rise", 2.0)


# Inputs that must fail

@pytest.mark.parametrize("name", ["report.json", "spec/values.csv", "spec/study/ss_100C_1v60/command.log"])
def test_missing_file_fails(signoff, tmp_path, capsys, name):
    print(f"{name} removed")
    (signoff / name).unlink()
    assert_fails(signoff, tmp_path, capsys, str(signoff / name), "cannot read")


def test_missing_liberty_fails(signoff, tmp_path, capsys):
    print("a Liberty folder without ulox__ss_100C_1v60.lib")
    lib = tmp_path / "lib"
    lib.mkdir()
    shutil.copy(LIB / "ulox__tt_027C_1v80.lib", lib)
    assert_fails(signoff, tmp_path, capsys, "ulox__ss_100C_1v60.lib", lib=lib)


def test_kit_cells_are_checked_where_kitlib_has_the_corner():
    print(f"build/kitlib holds {', '.join(rank.kit_corners())} of the study's corners")
    assert rank.kit_corners() == [SS]


def test_missing_kitlib_fails(signoff, tmp_path, capsys):
    print("an empty folder as build/kitlib")
    (tmp_path / "kitlib").mkdir()
    assert_fails(signoff, tmp_path, capsys, "sky130_fd_sc_hd_ulox__ss_100C_1v60.lib", kitlib=tmp_path / "kitlib")


def kitlib_copy(tmp_path: Path) -> Path:
    kitlib = tmp_path / "kitlib"
    shutil.copytree(KITLIB, kitlib)
    return kitlib / f"sky130_fd_sc_hd_ulox__{SS}.lib"


def test_kit_cell_missing_from_kitlib_fails(signoff, tmp_path, capsys):
    print("sky130_fd_sc_hd__xnor2_1 renamed in a copy of the kitlib")
    path = kitlib_copy(tmp_path)
    path.write_text(path.read_text().replace('cell ("sky130_fd_sc_hd__xnor2_1")', 'cell ("sky130_fd_sc_hd__nokit_1")'))
    assert_fails(signoff, tmp_path, capsys, str(path), "sky130_fd_sc_hd__xnor2_1", kitlib=path.parent)


def test_kit_delay_twice_its_liberty_is_a_miss(signoff, tmp_path, capsys):
    print("every cell_rise value of sky130_fd_sc_hd__xor2_1 halved in a copy of the kitlib")
    path = kitlib_copy(tmp_path)
    liberty = path.read_text()
    start = liberty.index('cell ("sky130_fd_sc_hd__xor2_1")')
    end = liberty.index('cell ("', start + 1)
    body = re.sub(r"(cell_rise \(\w+\) \{.*?values \()(.*?)(\);)",
                  lambda match: match.group(1) + re.sub(r"\d+\.\d+(?:e-?\d+)?",
                                                        lambda value: f"{float(value.group()) / 2:.6g}",
                                                        match.group(2)) + match.group(3),
                  liberty[start:end], flags=re.S)
    path.write_text(liberty[:start] + body + liberty[end:])
    code, err, out = run_rank(signoff, tmp_path, capsys, kitlib=path.parent)
    assert code == 1
    assert "MISS delay of sky130_fd_sc_hd__xor2_1 at ss_100C_1v60" in err
    lines = out.read_text().splitlines()
    misses = [line for line in lines if line.endswith("| miss |")]
    assert misses and all("sky130_fd_sc_hd__xor2_1" in line and f"| {SS} |" in line for line in misses)


def test_missing_liberty_arc_fails(signoff, tmp_path, capsys):
    print("the when line of ulox_xor2_tg_1's first arc removed from a copy of the tt Liberty")
    lib = tmp_path / "lib"
    shutil.copytree(LIB, lib)
    path = lib / "ulox__tt_027C_1v80.lib"
    liberty = path.read_text()
    start = liberty.index('cell ("ulox_xor2_tg_1")')
    at = liberty.index('when : "!B";', liberty.index("timing ()", start))
    path.write_text(liberty[:at] + liberty[at + len('when : "!B";'):])
    assert_fails(signoff, tmp_path, capsys, str(path), "ulox_xor2_tg_1", "0 timing groups of Y from A when !B",
                 lib=lib)


def test_missing_corner_fails(signoff, tmp_path, capsys):
    print("the study's ss_100C_1v60 folder removed")
    shutil.rmtree(signoff / "spec" / "study" / SS)
    assert_fails(signoff, tmp_path, capsys, "no study run at ss_100C_1v60", str(signoff / "spec" / "study" / SS))


@pytest.mark.parametrize("name", ["ulox_xor2_aoi_1_cin_b_fF", "sky130_fd_sc_hd__xnor2_1_b_a1_E_noload_fJ",
                                  "load_fF"])
def test_missing_figure_fails(signoff, tmp_path, capsys, name):
    print(f"{name} removed from the ss log")
    replace_line(log_path(signoff, SS), f"{name} = ", None)
    assert_fails(signoff, tmp_path, capsys, str(log_path(signoff, SS)), f"no figure {name}")


@pytest.mark.parametrize("line", ["ulox_xor2_aoi_1_cin_b_fF = nan", "ulox_xor2_aoi_1_cin_b_fF = 4.05 fF",
                                  "ulox_xor2_aoi_1_cin_b_fF 4.05951", "ulox_xor2_aoi_1_cin_b_fF = 1e999",
                                  "ulox_xor2_aoi_1_cin_b_fF = 4_059", "", "Traceback (most recent call last):"])
def test_garbled_log_line_fails(signoff, tmp_path, capsys, line):
    print(f"ss log line ulox_xor2_aoi_1_cin_b_fF replaced by {line!r}")
    number = replace_line(log_path(signoff, SS), "ulox_xor2_aoi_1_cin_b_fF = ", line)
    assert_fails(signoff, tmp_path, capsys, f"{log_path(signoff, SS)}:{number}:", "neither")


def test_repeated_log_figure_fails(signoff, tmp_path, capsys):
    print("ulox_xor2_aoi_1_cin_a_fF given twice in the tt log")
    number = replace_line(log_path(signoff, TT), "ulox_xor2_aoi_1_cin_b_fF = ", "ulox_xor2_aoi_1_cin_a_fF = 4.15075")
    assert_fails(signoff, tmp_path, capsys, f"{log_path(signoff, TT)}:{number}:", "given twice")


def test_figure_of_another_cell_fails(signoff, tmp_path, capsys):
    print("a figure of nokit_xor2_1 added to the tt log")
    path = log_path(signoff, TT)
    path.write_text(path.read_text() + "nokit_xor2_1_worst_arc_ps = 200\n")
    assert_fails(signoff, tmp_path, capsys, str(path), "nokit_xor2_1_worst_arc_ps belongs to none")


def test_slowest_arc_above_the_headline_fails(signoff, tmp_path, capsys):
    print("ulox_xor2_tg_1 A rise, B=0 at tt raised to 210 ps, above its worst_arc_ps of 199.797")
    replace_line(log_path(signoff, TT), "ulox_xor2_tg_1_a_rise_b0_delay_ps", "ulox_xor2_tg_1_a_rise_b0_delay_ps = 210")
    assert_fails(signoff, tmp_path, capsys, str(log_path(signoff, TT)), "worst_arc_ps is 199.797",
                 "slowest arc (A rise, B=0) is 210")


def test_load_differing_between_corners_fails(signoff, tmp_path, capsys):
    print("load_fF of the ss log set to 20")
    replace_line(log_path(signoff, SS), "load_fF = ", "load_fF = 20")
    assert_fails(signoff, tmp_path, capsys, "load_fF differs")


@pytest.mark.parametrize("line", ["ulox_xor2_aoi_1_worst_arc,tt_027C_1v80,241.058,ps",
                                  "ulox_xor2_aoi_1_worst_arc,tt_027C_1v80,241.058,ps,layout,extra",
                                  "ulox_xor2_aoi_1_worst_arc,tt_027C_1v80,fast,ps,layout",
                                  "ulox_xor2_aoi_1_worst_arc,tt_027C_1v80,inf,ps,layout",
                                  '"ulox_xor2_aoi_1_worst_arc"x,tt_027C_1v80,241.058,ps,layout', ""])
def test_garbled_values_line_fails(signoff, tmp_path, capsys, line):
    print(f"values.csv row ulox_xor2_aoi_1_worst_arc at tt replaced by {line!r}")
    path = signoff / "spec" / "values.csv"
    number = replace_line(path, "ulox_xor2_aoi_1_worst_arc,tt_027C_1v80,", line)
    assert_fails(signoff, tmp_path, capsys, f"{path}:{number}:")


def test_wrong_values_columns_fail(signoff, tmp_path, capsys):
    print("values.csv header without the netlist column")
    path = signoff / "spec" / "values.csv"
    replace_line(path, "row,where,", "row,where,value,unit")
    assert_fails(signoff, tmp_path, capsys, f"{path}:1:", "columns")


def test_missing_values_row_fails(signoff, tmp_path, capsys):
    print("values.csv row sky130_fd_sc_hd__xnor2_1_leak_mean at ss removed")
    path = signoff / "spec" / "values.csv"
    replace_line(path, "sky130_fd_sc_hd__xnor2_1_leak_mean,ss_100C_1v60,", None)
    assert_fails(signoff, tmp_path, capsys, str(path), "no row sky130_fd_sc_hd__xnor2_1_leak_mean at ss_100C_1v60")


def test_repeated_values_row_fails(signoff, tmp_path, capsys):
    print("values.csv row ulox_xor2_tg_1_energy_mean at tt given twice")
    path = signoff / "spec" / "values.csv"
    path.write_text(path.read_text() + "ulox_xor2_tg_1_energy_mean,tt_027C_1v80,60.6829,fJ,layout\n")
    assert_fails(signoff, tmp_path, capsys, str(path), "given twice")


def test_values_unit_mismatch_fails(signoff, tmp_path, capsys):
    print("values.csv row ulox_xor2_tg_1_worst_arc at ss in ns")
    path = signoff / "spec" / "values.csv"
    number = replace_line(path, "ulox_xor2_tg_1_worst_arc,ss_100C_1v60,",
                          "ulox_xor2_tg_1_worst_arc,ss_100C_1v60,304.093,ns,layout")
    assert_fails(signoff, tmp_path, capsys, f"{path}:{number}:", "in ns, where ps")


@pytest.mark.parametrize("value, passes", [("241.059", True), ("241.063", False)])
def test_values_against_log(signoff, tmp_path, capsys, value, passes):
    # 241.059 is 4.1e-6 from the log's 241.058, inside 1e-5; 241.063 is 2.1e-5 from it
    print(f"values.csv ulox_xor2_aoi_1_worst_arc at tt set to {value}, the log giving 241.058")
    path = signoff / "spec" / "values.csv"
    number = replace_line(path, "ulox_xor2_aoi_1_worst_arc,tt_027C_1v80,",
                          f"ulox_xor2_aoi_1_worst_arc,tt_027C_1v80,{value},ps,layout")
    if passes:
        code, _, out = run_rank(signoff, tmp_path, capsys)
        assert code == 0 and out.exists()
    else:
        assert_fails(signoff, tmp_path, capsys, f"{path}:{number}:", f"is {value} ps, but",
                     str(log_path(signoff, TT)), "gives 241.058")


@pytest.mark.parametrize("change, words", [
    (lambda text: text[:400], ("not JSON",)),
    (lambda text: text.replace('"name": "ulox"', '"name": "kit"', 1), ("named 'kit'",)),
    (lambda text: text.replace('"verdict": "OPEN",', "", 1), ("no verdict",)),
    (lambda text: text.replace('"verdict": "OPEN",', '"verdict": 1,', 1), ("are not all strings",)),
])
def test_garbled_report_fails(signoff, tmp_path, capsys, change, words):
    path = signoff / "report.json"
    print(f"report.json edited, expecting {words[0]!r}")
    path.write_text(change(path.read_text()))
    assert_fails(signoff, tmp_path, capsys, str(path), *words)
