"""Block report from the sign-off runs."""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ulox import tech
from ulox.platform import KIT_PREFIX
from ulox.registers import CheckError, read_netlist

ROOT = Path(__file__).resolve().parents[1]
# The reference: the kit family's layout timed with the project's characterisation of the kit's cells
REFERENCE = "kit_own"
# The same layout timed with the kit's own Liberty, shown beside the reference
KIT = "kit"
SIGNED_OFF = ("PASS", "OPEN")
KEYS = ("version", "name", "top", "verdict", "figures", "inputs")
FIGURES = ("period_ns", "setup_slack_ns", "core_area_um2", "core_width_um", "core_height_um",
           "cell_area_um2", "placed_cells", "wire_length_um", "power_mw")
CORNER_FIGURE = re.compile(r"^setup_slack_func_(\w+)_ns$")
LAYOUT_INPUT = re.compile(r"(^|/)6_final\.odb$")
SHA256 = re.compile(r"^[0-9a-f]{64}$")

# setup.rpt lines
NUMBER = r"-?\d+\.\d+"
POINT = re.compile(rf"^\s*(?:(?P<fanout>\d+)\s+(?P<cap>{NUMBER})\s+)?(?P<slew>{NUMBER})\s+"
                   rf"(?P<delay>{NUMBER})\s+(?P<time>{NUMBER})\s+(?P<edge>[\^v])\s+"
                   rf"(?P<pin>\S+)\s+\((?P<kind>[^()]+)\)\s*$")
CLOCK_POINT = re.compile(rf"^\s*(?:{NUMBER}\s+){{1,3}}clock \S+.*$")
EXTERNAL = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+[\^v]\s+input external delay\s*$")
ARRIVAL = re.compile(rf"^\s*(?P<arrival>{NUMBER})\s+data arrival time\s*$")
SLACK = re.compile(rf"^\s*(?P<slack>{NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$")
HEADER = re.compile(r"^(Startpoint|Endpoint): (\S+)")

# sta.tcl lines that name the Liberty files and the project's root
LIBS_LINE = re.compile(r'^set ::so::libs \[list((?:\s+"[^"]+")+)\]\s*$', re.M)
ROOT_LINE = re.compile(r'^set ::so::root "([^"]+)"\s*$', re.M)

# The report gives 4 decimals and report.json 6, so a match is within half a unit of the 4th
# decimal, rounded up to one unit to allow for the float text of either.
TOLERANCE_NS = 0.0001


class ReportError(Exception):
    pass


@dataclass
class Stage:
    instance: str
    cell: str
    edge: str
    fanout: int
    cap_ff: float
    slew_ns: float
    delay_ns: float


@dataclass
class TimingPath:
    start: str
    end: str
    start_slew_ns: float
    driver_delay_ns: float
    stages: list[Stage]
    arrival_ns: float
    slack_ns: float


@dataclass
class Run:
    variant: str
    version: str
    top: str
    verdict: str
    fingerprint: str
    figures: dict[str, float]
    corners: dict[str, float]
    paths: dict[str, TimingPath]
    liberty: list[str]
    cells: Counter


# setup.rpt

def read_path(lines: list[str], where: str) -> TimingPath:
    headers = {}
    for line in lines:
        match = HEADER.match(line)
        if match:
            headers[match.group(1)] = match.group(2)
    if set(headers) != {"Startpoint", "Endpoint"}:
        raise ReportError(f"{where}: path has no Endpoint line")

    slacks = [line for line in lines if "slack" in line]
    if len(slacks) != 1:
        raise ReportError(f"{where}: path from {headers['Startpoint']} has {len(slacks)} slack lines")
    match = SLACK.match(slacks[0])
    if not match:
        raise ReportError(f"{where}: cannot parse slack line {slacks[0].strip()!r}")
    slack = float(match.group("slack"))

    # Read the arrival section, from the first dashed rule to the data arrival time
    rules = [number for number, line in enumerate(lines) if line.startswith("---")]
    arrivals = [number for number, line in enumerate(lines) if ARRIVAL.match(line)]
    if not rules or not arrivals or arrivals[0] < rules[0]:
        raise ReportError(f"{where}: path from {headers['Startpoint']} has no arrival section")
    driver = None
    stages = []
    for line in lines[rules[0] + 1:arrivals[0]]:
        if CLOCK_POINT.match(line) or EXTERNAL.match(line):
            continue
        point = POINT.match(line)
        if not point:
            raise ReportError(f"{where}: cannot read line {line.strip()!r}")
        kind = point.group("kind")
        if kind == "in":
            driver = point
        elif kind == "out":
            pass
        elif "/" in point.group("pin") and point.group("fanout"):
            stages.append(Stage(instance=point.group("pin").rsplit("/", 1)[0], cell=kind,
                                edge=point.group("edge"), fanout=int(point.group("fanout")),
                                cap_ff=float(point.group("cap")), slew_ns=float(point.group("slew")),
                                delay_ns=float(point.group("delay"))))
        else:
            raise ReportError(f"{where}: cannot read cell line {line.strip()!r}")
    if driver is None:
        raise ReportError(f"{where}: path from {headers['Startpoint']} has no input port line")
    return TimingPath(start=headers["Startpoint"], end=headers["Endpoint"],
                      start_slew_ns=float(driver.group("slew")),
                      driver_delay_ns=float(driver.group("delay")), stages=stages,
                      arrival_ns=float(ARRIVAL.match(lines[arrivals[0]]).group("arrival")), slack_ns=slack)


def read_paths(path: Path) -> list[TimingPath]:
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error

    # Split at each Startpoint line
    blocks: list[list[str]] = []
    for line in text.splitlines():
        if line.startswith("Startpoint:"):
            blocks.append([])
        if blocks:
            blocks[-1].append(line)
    if not blocks:
        raise ReportError(f"{path}: no path")
    return [read_path(block, str(path)) for block in blocks]


def worst_path(path: Path) -> TimingPath:
    return min(read_paths(path), key=lambda found: found.slack_ns)


# sta.tcl

def corner_liberty(path: Path, corner: str) -> list[str]:
    """The Liberty files that signoff's timing script of a corner reads, each with the corner's name
    as CORNER, relative to the project's root or to $PDK_ROOT where it lies under either."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    libs = LIBS_LINE.findall(text)
    roots = ROOT_LINE.findall(text)
    if len(libs) != 1 or len(roots) != 1:
        raise ReportError(f"{path}: {len(libs)} lines that set ::so::libs and {len(roots)} that set "
                          "::so::root, where one of each is expected")
    bases = [(Path(roots[0]), ""), (tech.pdk_root(), "$PDK_ROOT/")]
    found = []
    for name in re.findall(r'"([^"]+)"', libs[0]):
        shown = name
        for base, prefix in bases:
            try:
                shown = prefix + Path(name).relative_to(base).as_posix()
                break
            except ValueError:
                continue
        found.append(shown.replace(corner, "CORNER"))
    return found


# final.v

def netlist_cells(path: Path, placed: float, where: str) -> Counter:
    try:
        cells = Counter(instance.cell for instance in read_netlist(path).instances)
    except CheckError as error:
        raise ReportError(f"{where}: {error}") from error

    # Hold the count to the placement's, which leaves out taps and fillers as final.v does
    if sum(cells.values()) != placed:
        raise ReportError(f"{where}: {path} holds {sum(cells.values())} instances, but placed_cells "
                          f"is {placed:.0f}")
    return cells


# report.json

def figure(figures: dict, key: str, where: str) -> float:
    value = figures.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{where}: figure {key} is missing or not a number ({value!r})")
    return float(value)


def read_report(path: Path, name: str, keys: tuple[str, ...], where: str) -> dict:
    """A sign-off run's report.json, checked to hold keys and to be the run called name."""
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"{where}: cannot read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise ReportError(f"{where}: not JSON ({error})") from error
    if not isinstance(report, dict):
        raise ReportError(f"{where}: not a JSON object")
    missing = [key for key in keys if key not in report]
    if missing:
        raise ReportError(f"{where}: no {', '.join(missing)}")
    if report["name"] != name:
        raise ReportError(f"{where}: the run is named {report['name']!r}, not {name!r}")
    return report


def read_run(signoff: Path, variant: str) -> Run:
    folder = signoff / f"block-{variant}"
    path = folder / "report.json"
    where = f"block-{variant}: {path}"
    report = read_report(path, f"block-{variant}", KEYS, where)
    if report["verdict"] not in SIGNED_OFF:
        raise ReportError(f"{where}: verdict {report['verdict']}, so the run did not sign off whole")
    if not isinstance(report["figures"], dict) or not isinstance(report["inputs"], dict):
        raise ReportError(f"{where}: figures and inputs must be objects")

    # Fingerprint the run by its layout
    layouts = [name for name in report["inputs"] if LAYOUT_INPUT.search(name)]
    if len(layouts) != 1:
        raise ReportError(f"{where}: {len(layouts)} 6_final.odb inputs where one is expected")
    digest = report["inputs"][layouts[0]]
    if not isinstance(digest, str) or not SHA256.match(digest):
        raise ReportError(f"{where}: {layouts[0]} has no sha256 ({digest!r})")

    figures = {key: figure(report["figures"], key, where) for key in FIGURES}
    corners = {match.group(1): figure(report["figures"], key, where)
               for key in report["figures"] for match in [CORNER_FIGURE.match(key)] if match}
    if not corners:
        raise ReportError(f"{where}: no setup_slack_func_CORNER_ns figure")

    # Cross-check the worst path of each corner with report.json, and read the Liberty that timed it
    paths = {}
    liberty: list[str] = []
    for corner, slack in corners.items():
        for name in corner_liberty(folder / "timing" / "func" / corner / "sta.tcl", corner):
            if name not in liberty:
                liberty.append(name)
        rpt = folder / "timing" / "func" / corner / "setup.rpt"
        if not rpt.is_file():
            raise ReportError(f"block-{variant}: corner {corner} has no {rpt}")
        try:
            paths[corner] = worst_path(rpt)
        except ReportError as error:
            raise ReportError(f"block-{variant}: {error}") from error
        found = paths[corner].slack_ns
        if abs(found - slack) > TOLERANCE_NS:
            raise ReportError(f"block-{variant}: {rpt} gives slack {found:.4f} ns, but "
                              f"setup_slack_func_{corner}_ns in {path} is {slack:.6f} ns")
    least = min(found.slack_ns for found in paths.values())
    if abs(least - figures["setup_slack_ns"]) > TOLERANCE_NS:
        raise ReportError(f"block-{variant}: the least slack over the corners' setup.rpt is "
                          f"{least:.4f} ns, but setup_slack_ns in {path} is {figures['setup_slack_ns']:.6f} ns")

    # Count the cells, and refuse kit cells in a Ulox variant
    cells = netlist_cells(folder / "layout" / "final.v", figures["placed_cells"], where)
    kit_cells = sorted(cell for cell in cells if cell.startswith(KIT_PREFIX))
    if kit_cells and variant not in (REFERENCE, KIT):
        raise ReportError(f"block-{variant}: the netlist holds kit cells ({', '.join(kit_cells)})")

    return Run(variant=variant, version=str(report["version"]), top=str(report["top"]),
               verdict=report["verdict"], fingerprint=digest[:12], figures=figures,
               corners=corners, paths=paths, liberty=liberty, cells=cells)


# Page

def tree_state() -> str:
    """The commit, and whether the tree differs from it outside the generated pages of reports/."""
    def git(*args: str) -> str:
        try:
            result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        except OSError as error:
            raise ReportError(f"cannot run git: {error.strerror}") from error
        if result.returncode != 0:
            raise ReportError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports"):
        return f"commit {commit} with uncommitted changes"
    return f"commit {commit}"


def write_whole(out: Path, text: str) -> None:
    """Writes the page whole or not at all."""
    partial = out.with_name(out.name + ".partial")
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        os.replace(partial, out)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise ReportError(f"cannot write {out}: {error.strerror}") from error


def worst_corner(run: Run) -> str:
    return min(run.corners, key=lambda corner: run.corners[corner])


def label(run: Run) -> str:
    if run.variant == REFERENCE:
        return f"{run.variant} (reference)"
    if run.variant == KIT:
        return f"{run.variant} (kit's Liberty)"
    return run.variant


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header),
            *("| " + " | ".join(row) + " |" for row in rows)]


def page(runs: list[Run], tree: str) -> str:
    """The page; runs holds the reference first and the kit run second."""
    reference, kit, families = runs[0], runs[1], runs[2:]
    corners = list(reference.corners)
    period = reference.figures["period_ns"]
    tops = sorted({run.top for run in runs})
    versions = sorted({run.version for run in runs})
    fingerprints = ", ".join(f"{run.variant} {run.fingerprint} ({run.verdict})" for run in runs)
    lines = [
        "Generated by `make report` (ulox/block_report.py) from the block's sign-off runs. "
        "Do not edit this page by hand.  ",
        f"Runs: signoff {', '.join(versions)} on {tree}. "
        f"Layouts by the first 12 hex digits of the sha256 of 6_final.odb: {fingerprints}.",
        "",
        f"# {', '.join(tops)} by cell family",
        "",
        f"Each row is the sign-off run of {', '.join(tops)} built on one cell family. The slacks are "
        f"the worst setup slack after routing at each corner, against the {period} ns virtual clock "
        "and the port budgets of signoff/block.limits.toml. Power is signoff's figure at the "
        "typical corner, with the activity of the testbench.",
        "",
        f"The reference is {REFERENCE}: the layout of the {KIT} run, on the PDK's own sky130_fd_sc_hd cells, "
        "timed with the project's characterisation of those cells (`make kitlib`), so that it and the Ulox "
        f"families are timed by one characteriser. The {KIT} run is the same layout timed with the kit's own "
        "Liberty, which is what a user of the kit sees; its figures stand beside the reference and are never "
        "the basis of a ratio.",
        "",
    ]

    # Figures table
    header = ["Variant", *(f"{corner} slack (ns)" for corner in corners), "Worst corner",
              "Core area (um2)", "Cell area (um2)", "Cells", "Wire length (um)", "Power (mW)"]
    rows = []
    for run in runs:
        figures = run.figures
        rows.append([label(run), *(f"{run.corners[corner]:.3f}" for corner in corners), worst_corner(run),
                     f"{figures['core_area_um2']:.1f} ({figures['core_width_um']:g} x {figures['core_height_um']:g})",
                     f"{figures['cell_area_um2']:.1f}", f"{figures['placed_cells']:.0f}",
                     f"{figures['wire_length_um']:.1f}", f"{figures['power_mw']:.3f}"])
    lines += table(header, rows)

    # Each family against the reference
    lines += ["", f"## Against {REFERENCE}", "",
              "The arrival is the data arrival time of the corner's worst path at the output port, counted "
              "from the virtual clock's edge, so it holds the input port's budget. The ratio is the "
              f"family's arrival over {REFERENCE}'s at the same corner: below 1 the family is faster than "
              f"the kit. The {KIT} run's slack with the kit's own Liberty stands beside.", ""]
    header = ["Variant", "Corner", "Arrival (ns)", "Slack (ns)", f"Arrival vs {REFERENCE}",
              f"{REFERENCE} arrival (ns)", f"{REFERENCE} slack (ns)", f"{KIT} slack, kit's Liberty (ns)"]
    rows = []
    for run in families:
        for corner in corners:
            own = reference.paths[corner]
            path = run.paths[corner]
            rows.append([run.variant, corner, f"{path.arrival_ns:.3f}", f"{path.slack_ns:.3f}",
                         f"{path.arrival_ns / own.arrival_ns:.2f}x", f"{own.arrival_ns:.3f}",
                         f"{own.slack_ns:.3f}", f"{kit.paths[corner].slack_ns:.3f}"])
    lines += table(header, rows)

    # Liberty of each run
    lines += ["", "## Liberty", "",
              "The Liberty files that signoff's timing read for each run, from timing/func/CORNER/sta.tcl, "
              "with the corner's name as CORNER.", ""]
    lines += table(["Variant", "Liberty"],
                   [[label(run), ", ".join(f"`{name}`" for name in run.liberty)] for run in runs])

    # Cells of each netlist
    lines += ["", "## Cells", "",
              "The cells of each final netlist, taps and fillers left out.", ""]
    lines += table(["Variant", "Cells"],
                   [[label(run), ", ".join(f"{count} {cell}" for cell, count in sorted(run.cells.items()))]
                    for run in runs])

    # Worst paths
    lines += ["", "## Worst paths", "",
              "Each corner's path with the least setup slack, read from "
              "timing/func/CORNER/setup.rpt of the run, lists its cells from the start port to the "
              "end port.", ""]
    for run in runs:
        lines += [f"### {label(run)}", ""]
        lines += table(["Corner", "Start", "Cells", "End", "Slack (ns)"],
                       [[corner, f"`{run.paths[corner].start}`",
                         ", ".join(f"{stage.instance} ({stage.cell})" for stage in run.paths[corner].stages),
                         f"`{run.paths[corner].end}`", f"{run.paths[corner].slack_ns:.4f}"] for corner in corners])
        lines.append("")
    return "\n".join(lines)


def report(variants: list[str], signoff: Path, out: Path) -> None:
    if not variants:
        raise ReportError("no variant given")
    repeated = sorted({variant for variant in variants if variants.count(variant) > 1})
    if repeated:
        raise ReportError(f"variant given twice: {', '.join(repeated)}")
    missing = [variant for variant in (REFERENCE, KIT) if variant not in variants]
    if missing:
        raise ReportError(f"no {' or '.join(missing)} among the variants: the page compares every family "
                          f"with {REFERENCE} and shows {KIT} beside it")

    # Read every run, the reference first and the kit run second
    ordered = sorted(variants, key=lambda variant: (variant != REFERENCE, variant != KIT))
    runs = []
    for variant in ordered:
        run = read_run(signoff, variant)
        worst = worst_corner(run)
        print(f"block_report: block-{variant} {run.verdict}, {len(run.corners)} corners, "
              f"worst setup slack {run.corners[worst]:.3f} ns at {worst}")
        runs.append(run)

    # Compare the runs
    first = runs[0]
    for run in runs[1:]:
        if set(run.corners) != set(first.corners):
            raise ReportError(f"block-{run.variant} has corners {', '.join(sorted(run.corners))}, but "
                              f"block-{first.variant} has {', '.join(sorted(first.corners))}")
        if run.figures["period_ns"] != first.figures["period_ns"]:
            raise ReportError(f"block-{run.variant} has period_ns {run.figures['period_ns']:g}, but "
                              f"block-{first.variant} has {first.figures['period_ns']:g}")
    if runs[1].fingerprint != first.fingerprint:
        raise ReportError(f"block-{REFERENCE} times layout {first.fingerprint}, but block-{KIT} is layout "
                          f"{runs[1].fingerprint}: {REFERENCE} must time the {KIT} run's layout")
    if runs[1].liberty == first.liberty:
        raise ReportError(f"block-{REFERENCE} and block-{KIT} were timed with the same Liberty "
                          f"({', '.join(first.liberty)})")

    write_whole(out, page(runs, tree_state()))
    print(f"block_report: wrote {out}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m ulox.block_report",
        description="Write the block report from the sign-off runs of the block's variants.")
    parser.add_argument("variants", nargs="*", help="variants, as in build/signoff/block-VARIANT")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff"))
    parser.add_argument("--out", type=Path, default=Path("reports/block.md"))
    args = parser.parse_args(argv)
    try:
        report(args.variants, args.signoff, args.out)
    except ReportError as error:
        print(f"block_report: FAIL, {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
