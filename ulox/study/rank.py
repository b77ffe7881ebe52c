# Study ranking
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from liberty.types import Group

from ulox.block_report import ReportError, read_report, tree_state, write_whole
from ulox.char import logic
from ulox.char.kit import KITLIB, KitError, block_configs, kitlib_corners, kitlib_file
from ulox.char.liberty import LibertyError, read_liberty, read_table, select_cell, text
from ulox.char.model import Table
from ulox.study.cells import BENCH, StudyCell, StudyError, cell_area, peer, study_cells
from ulox.study.xor import arc_name, other, state_name

# The corners of the study's stretch rows
CORNERS = ("tt_027C_1v80", "ss_100C_1v60")

RUN_NAME = "ulox"
REPORT_KEYS = ("version", "name", "verdict")
LIBERTY = "ulox__{corner}.lib"
BENCH_FIGURES = ("supply_V", "load_fF", "fast_edge_ps", "slow_edge_ps")
HEADLINES = (("worst_arc", "ps"), ("energy_mean", "fJ"), ("leak_mean", "pW"))
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
FUNCTIONS = {(0, 1, 1, 0): "XOR2", (1, 0, 0, 1): "XNOR2"}

# command.log and values.csv both print 6 significant digits
SAME = 1e-5

# Cross-checks in the page's order, and their bounds on the relative difference
CHECKS = ("delay", "delay 1 ns", "energy", "leakage", "input capacitance")
DELAY_BOUND = 0.05
ENERGY_BOUND = 0.10
LEAKAGE_BOUND = 0.05
CAPACITANCE_BOUND = 0.10

# The study's edges are 0-100 % ramps and the Liberty's index_1 is the 20-80 % time
SLEW_SHARE = 0.6

# Worst arcs equal at this many decimals (ps) share a rank
TIE_DECIMALS = 1


class RankError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    pin: str
    rising: bool
    side_pin: str
    side: int

    @property
    def figure(self) -> str:
        return f"{arc_name(self.pin, self.rising, self.side_pin, self.side)}_delay_ps"

    @property
    def slow_figure(self) -> str:
        return f"{arc_name(self.pin, self.rising, self.side_pin, self.side)}_delay_1ns_ps"

    @property
    def label(self) -> str:
        return f"{self.pin} {'rise' if self.rising else 'fall'}, {self.side_pin}={self.side}"


@dataclass(frozen=True)
class Case:
    pin: str
    side_pin: str
    side: int

    def figure(self, name: str) -> str:
        return f"{self.pin.lower()}_{self.side_pin.lower()}{self.side}_{name}_fJ"

    @property
    def label(self) -> str:
        return f"{self.pin}, {self.side_pin}={self.side}"


@dataclass(frozen=True)
class CornerRun:
    corner: str
    log: Path
    figures: dict[str, float]

    def of(self, cell: StudyCell, key: str) -> float:
        return self.figures[f"{cell.name}_{key}"]


@dataclass(frozen=True)
class Row:
    cell: StudyCell
    area_um2: float
    worst_arc_ps: float
    worst_arc: str
    energy_worst_fj: float
    energy_mean_fj: float
    noload_mean_fj: float
    short_circuit_mean_fj: float
    leak_mean_pw: float


@dataclass(frozen=True)
class Check:
    name: str
    corner: str
    cell: str
    item: str
    difference: float
    bound: float

    @property
    def passed(self) -> bool:
        return abs(self.difference) <= self.bound


def arcs(cell: StudyCell) -> list[Arc]:
    return [Arc(pin, rising, other(cell, pin), side)
            for pin in cell.inputs for side in (0, 1) for rising in (True, False)]


def cases(cell: StudyCell) -> list[Case]:
    return [Case(pin, other(cell, pin), side) for pin in cell.inputs for side in (0, 1)]


def states(cell: StudyCell) -> list[dict[str, int]]:
    return logic.states(list(cell.inputs))


def needed(cell: StudyCell) -> list[str]:
    names = [arc.figure for arc in arcs(cell)] + [arc.slow_figure for arc in arcs(cell)]
    names += [case.figure(name) for case in cases(cell) for name in ("E_10fF", "E_noload", "short_circuit")]
    names += [f"cin_{pin.lower()}_fF" for pin in cell.inputs]
    names += [f"leak_{state_name(state)}_pW" for state in states(cell)]
    names += [f"{key}_{unit}" for key, unit in HEADLINES]
    return [f"{cell.name}_{name}" for name in names]


def finite(value: str) -> float | None:
    if not NUMBER.fullmatch(value):
        return None
    found = float(value)
    return found if math.isfinite(found) else None


def differs(first: float, second: float) -> bool:
    return abs(first - second) > SAME * max(abs(first), abs(second))


def percent(share: float) -> str:
    # Add 0.0 so that a difference that rounds to zero prints +0.00 rather than -0.00
    return f"{round(100 * share, 2) + 0.0:+.2f} %"


# Sign-off run

def run_report(path: Path) -> tuple[str, str]:
    """The signoff version and verdict of the run."""
    report = read_report(path, RUN_NAME, REPORT_KEYS, str(path))
    if not all(isinstance(report[key], str) for key in REPORT_KEYS):
        raise RankError(f"{path}: {', '.join(REPORT_KEYS)} are not all strings")
    return report["version"], report["verdict"]


def read_log(path: Path) -> dict[str, float]:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RankError(f"cannot read {path}: {error.strerror}") from error
    figures: dict[str, float] = {}
    for number, line in enumerate(lines, 1):
        if line.startswith("study:"):
            continue
        match = FIGURE_LINE.fullmatch(line)
        value = finite(match.group(2)) if match else None
        if value is None:
            raise RankError(f"{path}:{number}: neither 'study: ...' nor 'name = finite number': {line!r}")
        if match.group(1) in figures:
            raise RankError(f"{path}:{number}: {match.group(1)} is given twice")
        figures[match.group(1)] = value
    return figures


def read_corner(signoff: Path, corner: str, cells: list[StudyCell]) -> CornerRun:
    folder = signoff / "spec" / BENCH / corner
    if not folder.is_dir():
        raise RankError(f"no study run at {corner}: {folder} is missing")
    path = folder / "command.log"
    figures = read_log(path)
    missing = [name for name in [*BENCH_FIGURES, *(name for cell in cells for name in needed(cell))]
               if name not in figures]
    if missing:
        raise RankError(f"{path}: no figure {', '.join(missing[:3])}"
                        + (f" and {len(missing) - 3} more" if len(missing) > 3 else ""))

    # Refuse a run of other cells than the configuration's
    prefixes = tuple(f"{cell.name}_" for cell in cells)
    strays = [name for name in figures if name not in BENCH_FIGURES and not name.startswith(prefixes)]
    if strays:
        raise RankError(f"{path}: {strays[0]} belongs to none of the study's cells "
                        f"({', '.join(cell.name for cell in cells)})")
    return CornerRun(corner, path, figures)


def check_values(path: Path, runs: list[CornerRun], cells: list[StudyCell]) -> None:
    """Hold every headline figure of the logs to its row in values.csv."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RankError(f"cannot read {path}: {error.strerror}") from error
    rows: dict[tuple[str, str], tuple[float, str, int]] = {}
    reader = csv.reader(lines, strict=True)
    try:
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise RankError(f"{path}:1: columns {header}, where {VALUES_HEADER} are expected")
        for fields in reader:
            number = reader.line_num
            value = finite(fields[2]) if len(fields) == len(VALUES_HEADER) else None
            if value is None:
                raise RankError(f"{path}:{number}: not a row of {','.join(VALUES_HEADER)}: "
                                f"{lines[number - 1]!r}")
            if (fields[0], fields[1]) in rows:
                raise RankError(f"{path}:{number}: {fields[0]} at {fields[1]} is given twice")
            rows[fields[0], fields[1]] = (value, fields[3], number)
    except csv.Error as error:
        raise RankError(f"{path}:{reader.line_num}: {error}") from error

    for run in runs:
        for cell in cells:
            for key, unit in HEADLINES:
                name = f"{cell.name}_{key}"
                if (name, run.corner) not in rows:
                    raise RankError(f"{path}: no row {name} at {run.corner}")
                value, row_unit, number = rows[name, run.corner]
                logged = run.of(cell, f"{key}_{unit}")
                if row_unit != unit:
                    raise RankError(f"{path}:{number}: {name} is in {row_unit}, where {unit} is expected")
                if differs(value, logged):
                    raise RankError(f"{path}:{number}: {name} at {run.corner} is {value:g} {unit}, but "
                                    f"{run.log} gives {logged:g}")


# Ranking

def mean(values) -> float:
    found = list(values)
    return sum(found) / len(found)


def summary(cell: StudyCell, run: CornerRun, area_um2: float) -> Row:
    delays = {arc.label: run.of(cell, arc.figure) for arc in arcs(cell)}
    worst = max(delays, key=delays.__getitem__)
    logged = run.of(cell, "worst_arc_ps")
    if differs(delays[worst], logged):
        raise RankError(f"{run.log}: {cell.name}_worst_arc_ps is {logged:g}, but the slowest arc "
                        f"({worst}) is {delays[worst]:g}")
    energies = [run.of(cell, case.figure("E_10fF")) for case in cases(cell)]
    return Row(cell=cell, area_um2=area_um2, worst_arc_ps=delays[worst], worst_arc=worst,
               energy_worst_fj=max(energies), energy_mean_fj=run.of(cell, "energy_mean_fJ"),
               noload_mean_fj=mean(run.of(cell, case.figure("E_noload")) for case in cases(cell)),
               short_circuit_mean_fj=mean(run.of(cell, case.figure("short_circuit")) for case in cases(cell)),
               leak_mean_pw=run.of(cell, "leak_mean_pW"))


def ranked(rows: list[Row]) -> list[tuple[int, Row]]:
    """Least worst arc first; equal worst arcs share a rank and the next rank skips."""
    def key(row: Row) -> float:
        return round(row.worst_arc_ps, TIE_DECIMALS)

    ordered = sorted(rows, key=lambda row: (key(row), row.cell.name))
    found: list[tuple[int, Row]] = []
    for position, row in enumerate(ordered):
        if found and key(found[-1][1]) == key(row):
            found.append((found[-1][0], row))
        else:
            found.append((position + 1, row))
    return found


# Cross-checks

def worst(name: str, corner: str, cell: StudyCell, bound: float,
          pairs: list[tuple[str, float, float]]) -> Check:
    """The check's item farthest from its reference; pairs are (item, study, reference)."""
    differences = []
    for item, study, reference in pairs:
        if reference == 0:
            raise RankError(f"{name} check of {cell.name} at {corner}: the reference of {item} is 0")
        differences.append((item, study / reference - 1))
    item, difference = max(differences, key=lambda pair: abs(pair[1]))
    return Check(name, corner, cell.name, item, difference, bound)


def interpolate(table: Table, slew_ns: float, load_pf: float) -> float:
    """Bilinear reading of the table inside its grid."""
    def bracket(index: tuple[float, ...], point: float, what: str) -> tuple[int, float]:
        if len(index) < 2 or not index[0] <= point <= index[-1]:
            raise LibertyError(f"{what} {point:g} is outside the table's index {index}")
        low = min(bisect_right(index, point) - 1, len(index) - 2)
        return low, (point - index[low]) / (index[low + 1] - index[low])

    i, u = bracket(table.index_1, slew_ns, "slew")
    j, v = bracket(table.index_2, load_pf, "load")
    rows = table.values
    return ((1 - u) * ((1 - v) * rows[i][j] + v * rows[i][j + 1])
            + u * ((1 - v) * rows[i + 1][j] + v * rows[i + 1][j + 1]))


def one(groups: list[Group], what: str) -> Group:
    if len(groups) != 1:
        raise LibertyError(f"{len(groups)} {what}, where one is expected")
    return groups[0]


def attribute(group: Group, key: str) -> str:
    return text(one(group.get_attributes(key), f"{key} attributes"))


def number_attribute(group: Group, key: str) -> float:
    value = one(group.get_attributes(key), f"{key} attributes")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{key} is not a number: {value!r}")
    return float(value)


def pin_group(cell_group: Group, pin: str) -> Group:
    return one([group for group in cell_group.get_groups("pin") if text(group.args[0]) == pin], f"pins {pin}")


def delay_check(cell: StudyCell, run: CornerRun, cell_group: Group, slow: bool = False) -> Check:
    output = pin_group(cell_group, cell.output)
    slew_ns = SLEW_SHARE * run.figures["slow_edge_ps" if slow else "fast_edge_ps"] / 1000
    load_pf = run.figures["load_fF"] / 1000
    pairs = []
    for arc in arcs(cell):
        when = arc.side_pin if arc.side else f"!{arc.side_pin}"
        timing = one([group for group in output.get_groups("timing")
                      if attribute(group, "related_pin") == arc.pin
                      and group.get_attributes("when") and attribute(group, "when") == when],
                     f"timing groups of {cell.output} from {arc.pin} when {when}")
        rises = cell.level({arc.pin: int(arc.rising), arc.side_pin: arc.side})
        table = read_table(timing, "cell_rise" if rises else "cell_fall")
        study = run.of(cell, arc.slow_figure if slow else arc.figure)
        pairs.append((arc.label, study, 1000 * interpolate(table, slew_ns, load_pf)))
    return worst("delay 1 ns" if slow else "delay", run.corner, cell, DELAY_BOUND, pairs)


def energy_check(cell: StudyCell, run: CornerRun) -> Check:
    # Charging the load once a cycle draws C x V from VPWR at V
    load_fj = run.figures["load_fF"] * run.figures["supply_V"] ** 2
    pairs = [(case.label, run.of(cell, case.figure("E_10fF")),
              run.of(cell, case.figure("E_noload")) + load_fj) for case in cases(cell)]
    return worst("energy", run.corner, cell, ENERGY_BOUND, pairs)


def leakage_check(cell: StudyCell, run: CornerRun, cell_group: Group) -> Check:
    pairs = []
    for state in states(cell):
        when = "&".join(pin if level else f"!{pin}" for pin, level in state.items())
        group = one([group for group in cell_group.get_groups("leakage_power")
                     if group.get_attributes("when") and attribute(group, "when") == when],
                    f"leakage_power groups when {when}")
        pairs.append((state_name(state), run.of(cell, f"leak_{state_name(state)}_pW"),
                      1000 * number_attribute(group, "value")))
    return worst("leakage", run.corner, cell, LEAKAGE_BOUND, pairs)


def capacitance_check(cell: StudyCell, run: CornerRun, cell_group: Group) -> Check:
    pairs = [(pin, run.of(cell, f"cin_{pin.lower()}_fF"),
              1000 * number_attribute(pin_group(cell_group, pin), "capacitance")) for pin in cell.inputs]
    return worst("input capacitance", run.corner, cell, CAPACITANCE_BOUND, pairs)


def cross_checks(run: CornerRun, cells: list[StudyCell], liberty: Path, kit_liberty: Path | None) -> list[Check]:
    """Every cell's energy check, and its delay, leakage and input capacitance checks against its
    Liberty: lib/ for a Ulox cell, build/kitlib for a kit cell at a corner that it has."""
    checks = [energy_check(cell, run) for cell in cells]
    libraries = {False: (liberty, read_liberty(liberty))}
    if kit_liberty is not None:
        libraries[True] = (kit_liberty, read_liberty(kit_liberty))
    for cell in cells:
        if cell.kit not in libraries:
            continue
        path, library = libraries[cell.kit]
        try:
            cell_group = select_cell(library, cell.name)
            checks += [delay_check(cell, run, cell_group), delay_check(cell, run, cell_group, slow=True),
                       leakage_check(cell, run, cell_group), capacitance_check(cell, run, cell_group)]
        except LibertyError as error:
            raise RankError(f"{path}: {cell.name}: {error}") from error
    return checks


def kit_corners() -> list[str]:
    """The study's corners at which build/kitlib holds the kit's cells."""
    try:
        kitlib = kitlib_corners(block_configs())
    except KitError as error:
        raise RankError(str(error)) from error
    return [corner for corner in CORNERS if corner in kitlib]


# Page

def ratio(value: float, reference: float, what: str) -> str:
    if reference <= 0:
        raise RankError(f"the kit peer's {what} is {reference:g}, so no ratio can be given")
    return f"{value / reference:.2f}x"


def ranking_table(rows: list[Row], cells: list[StudyCell]) -> list[str]:
    by_name = {row.cell.name: row for row in rows}
    header = ["Rank", "Cell", "Function", "Area (um2)", "Worst arc (ps)", "Slowest arc",
              "E 10 fF worst (fJ)", "E 10 fF mean (fJ)", "E no load mean (fJ)", "Short-circuit mean (fJ)",
              "Leakage mean (pW)", "Area vs kit", "Worst arc vs kit", "Energy vs kit", "Leakage vs kit"]
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    for place, row in ranked(rows):
        partner = peer(row.cell, cells)
        if partner is None:
            ratios = ["peer"] * 4
        else:
            kit = by_name[partner.name]
            ratios = [ratio(row.area_um2, kit.area_um2, "area"),
                      ratio(row.worst_arc_ps, kit.worst_arc_ps, "worst arc"),
                      ratio(row.energy_mean_fj, kit.energy_mean_fj, "mean energy"),
                      ratio(row.leak_mean_pw, kit.leak_mean_pw, "mean leakage")]
        name = f"{row.cell.name} (kit)" if row.cell.kit else row.cell.name
        fields = [str(place), name, FUNCTIONS[row.cell.truth()], f"{row.area_um2:.2f}",
                  f"{row.worst_arc_ps:.1f}", row.worst_arc, f"{row.energy_worst_fj:.2f}",
                  f"{row.energy_mean_fj:.2f}", f"{row.noload_mean_fj:.2f}",
                  f"{row.short_circuit_mean_fj:.2f}", f"{row.leak_mean_pw:.2f}", *ratios]
        lines.append("| " + " | ".join(fields) + " |")
    return lines


def liberty_note(runs: list[CornerRun], kit_at: list[str], kitlib: Path) -> str:
    """Which Liberty each cell's delay, leakage and input capacitance are checked against, and where not."""
    text = (f"A Ulox cell's Liberty is lib/{LIBERTY.format(corner='CORNER')}. A kit cell's is the project's "
            f"characterisation of the kit's cells, {kitlib_file('CORNER', kitlib).as_posix()} (`make kitlib`), "
            "which holds the block's corners")
    others = [run.corner for run in runs if run.corner not in kit_at]
    if kit_at:
        text += f"; of the study's corners it holds {' and '.join(kit_at)}"
    if others:
        text += (f". At {' and '.join(others)} the project has no Liberty of the kit's cells, so the kit cells' "
                 "delay, leakage and input capacitance are not checked there")
    return text + "."


def page(runs: list[CornerRun], tables: dict[str, list[Row]], checks: list[Check], cells: list[StudyCell],
         kit_at: list[str], kitlib: Path, version: str, verdict: str, tree: str) -> str:
    first = runs[0].figures
    supplies = " and ".join(f"{run.figures['supply_V']:g} V at {run.corner}" for run in runs)
    kit = " and ".join(cell.name for cell in cells if cell.kit)
    lines = [
        "Generated by `make ranking` (ulox/study/rank.py) from the library's sign-off run. "
        "Do not edit this page by hand.  ",
        f"Run: signoff {version}, verdict {verdict}, on {tree}.",
        "",
        "# XOR2 and XNOR2 ranking",
        "",
        f"The study bench (ulox/study/xor.py) simulates each XOR2 and XNOR2 cell of the library beside the "
        f"kit's {kit}, every cell extracted from its layout by signoff, with a supply of {supplies}. "
        f"An input switches with {first['fast_edge_ps']:g} ps edges (0-100 %) while the other input is held "
        f"at 0 or 1, and the output drives {first['load_fF']:g} fF. A delay runs from 50 % of the input edge "
        "to 50 % of the output edge, and the worst arc is the slowest of the eight. An energy is the charge "
        "drawn from VPWR over one full input cycle times the supply, in each of the four cases (the input "
        f"that switches and the level of the other). The short-circuit figure is the energy into "
        f"{first['load_fF']:g} fF with {first['slow_edge_ps']:g} ps edges less that with "
        f"{first['fast_edge_ps']:g} ps edges, so it can be negative. Leakage is the mean over the four "
        "input states.",
        "",
        f"The cells are ranked by worst arc, least first. Worst arcs that are equal when rounded to "
        f"{10 ** -TIE_DECIMALS:g} ps share a rank. Each Ulox cell is compared with the kit cell of its "
        "function, and a ratio below 1 means less than the kit's.",
    ]
    for run in runs:
        lines += ["", f"## {run.corner}", "", *ranking_table(tables[run.corner], cells)]

    # Cross-checks
    slew_ps = SLEW_SHARE * first["fast_edge_ps"]
    lines += [
        "", "## Cross-checks", "",
        "Each check compares figures of the study with a second simulation or a hand calculation, and a "
        "miss fails `make ranking`. The difference is (study - reference) / reference, and the table gives "
        "each cell's difference farthest from zero with the arc, case, state or pin where it occurs.",
        "",
        f"- Delay: each of the eight arcs against cell_rise or cell_fall of the same arc (related_pin and "
        f"when) in the cell's Liberty, read bilinearly at an input slew of {slew_ps:g} ps "
        f"(the 20-80 % time of a {first['fast_edge_ps']:g} ps ramp) and {first['load_fF']:g} fF.",
        f"- Delay 1 ns: the same with {first['slow_edge_ps']:g} ps edges, read at "
        f"{SLEW_SHARE * first['slow_edge_ps']:g} ps.",
        f"- Energy: the energy into {first['load_fF']:g} fF against the no-load energy plus C V^2.",
        "- Leakage: each input state against the Liberty's leakage_power of that state.",
        "- Input capacitance: each input against the Liberty's pin capacitance, which is characterised "
        "at other slews and loads.",
        "",
        liberty_note(runs, kit_at, kitlib),
        "",
        "| Check | Corner | Cell | Worst difference | At | Bound | Result |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    for check in checks:
        lines.append(f"| {check.name} | {check.corner} | {check.cell} | {percent(check.difference)} | "
                     f"{check.item} | {100 * check.bound:g} % | {'pass' if check.passed else 'miss'} |")
    return "\n".join(lines) + "\n"


def rank(signoff: Path, out: Path, lib: Path, kitlib: Path) -> bool:
    """Write the page; true when every cross-check passes."""
    cells = study_cells()
    version, verdict = run_report(signoff / "report.json")
    runs = [read_corner(signoff, corner, cells) for corner in CORNERS]
    for run in runs:
        print(f"rank: {run.log}: {len(run.figures)} figures, {run.figures['supply_V']:g} V")
    for name in BENCH_FIGURES[1:]:
        if len({run.figures[name] for run in runs}) != 1:
            raise RankError(f"{name} differs between {runs[0].log} and {runs[1].log}")
    check_values(signoff / "spec" / "values.csv", runs, cells)

    # Rank each corner
    areas = {cell.name: cell_area(cell) for cell in cells}
    tables = {run.corner: [summary(cell, run, areas[cell.name]) for cell in cells] for run in runs}

    # Cross-check each corner
    checks = []
    kit_at = kit_corners()
    for run in runs:
        kit_liberty = kitlib_file(run.corner, kitlib) if run.corner in kit_at else None
        checks += cross_checks(run, cells, lib / LIBERTY.format(corner=run.corner), kit_liberty)
    checks.sort(key=lambda check: CHECKS.index(check.name))
    misses = [check for check in checks if not check.passed]
    for check in misses:
        print(f"rank: MISS {check.name} of {check.cell} at {check.corner}: {percent(check.difference)} "
              f"at {check.item}, beyond {100 * check.bound:g} %", file=sys.stderr)
    print(f"rank: {len(checks) - len(misses)} of {len(checks)} cross-checks passed")

    write_whole(out, page(runs, tables, checks, cells, kit_at, kitlib, version, verdict, tree_state()))
    print(f"rank: wrote {out}")
    return not misses


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ulox.study.rank",
                                     description="Rank the study's cells from the library's sign-off run.")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/ulox"))
    parser.add_argument("--out", type=Path, default=Path("reports/ranking.md"))
    parser.add_argument("--lib", type=Path, default=Path("lib"), help="folder of the library's Liberty files")
    parser.add_argument("--kitlib", type=Path, default=KITLIB,
                        help="folder of the project's Liberty of the kit's cells (make kitlib)")
    args = parser.parse_args(argv)
    try:
        return 0 if rank(args.signoff, args.out, args.lib, args.kitlib) else 1
    except (RankError, StudyError, LibertyError, ReportError) as error:
        print(f"rank: FAIL, {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
