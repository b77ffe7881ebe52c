"""The flexcell probe: c4m-flexcell's own cells on a 2.38 um row, and the kit's DRC of them."""
from __future__ import annotations

import argparse
import contextlib
import datetime
import hashlib
import io
import json
import logging
import re
import subprocess
import sys
import time
import traceback
from dataclasses import dataclass, field
from importlib import metadata
from pathlib import Path
from typing import Callable, Iterable, Optional, Sequence

from ulox import tech
from ulox.tech import NM_PER_UM, um_to_nm

ROOT = Path(__file__).resolve().parents[2]
OUT_DIR = ROOT / "build" / "flexcell_probe"
GDS_DIR = OUT_DIR / "gds"
CONFIG_PATH = OUT_DIR / "probe.toml"
RESULTS_PATH = OUT_DIR / "results.json"
SIGNOFF_NAME = "flexcell_probe"
DOC_PATH = ROOT / "doc" / "flexcell-probe.md"
COMMAND = "python -m ulox.study.flexcell_probe"
PACKAGES = ("pdkmaster", "c4m-pdk-sky130", "c4m-flexcell")

# flexcell's cell names, each with the factory method and arguments that make it
# (c4m/flexcell/factory.py: StdCellFactory.inv, nand, and21nor, xor).
CELLS: dict[str, tuple[str, dict]] = {
    "inv_x1": ("inv", {"drive": 1}),
    "nand2_x1": ("nand", {"drive": 1, "inputs": 2}),
    "and21nor_x1": ("and21nor", {"drive": 1}),
    "xor2_x0": ("xor", {}),
}
# The cells whose generating window the 2.38 um sweep maps; xor2_x0 has its own height sweep.
WINDOW_CELLS = ("inv_x1", "nand2_x1", "and21nor_x1")
XOR = "xor2_x0"

# The plan's rail widths (architecture section 5), flexcell's m1_vssrail_width = m1_vddrail_width.
PLAN_RAILS_NM = (480, 620)

# Sweeps. Rail and nwell edge at the template's row height; xor2_x0 over row heights of the
# template's height plus whole tracks, at nwell edges a fixed share of the height.
# The nwell edges are offsets from the template's, so that the template's edge is one of them.
SWEEP_RAIL_NM = range(200, 761, 20)
SWEEP_WELL_EDGE_OFFSETS_NM = range(-180, 421, 20)
XOR_EXTRA_TRACKS = range(0, 11)
XOR_WELL_EDGE_SHARES = (0.40, 0.45, 0.50, 0.55, 0.60)

# flexcell waits 1.0 s for its placement tasks and raises "Timeout reached" past it, which on a
# loaded machine is no property of the geometry: such a trial is tried again, up to this many times.
TIMEOUT_TEXT = "Timeout reached"
ATTEMPTS = 3

DRC_ITEM_RE = re.compile(r"^(KLayout|Magic): (\d+) of '(.*?)'(?: at .*)?$", re.S)


class ProbeError(RuntimeError):
    """The probe could not produce a trustworthy result."""


# --------------------------------------------------------------------------------------------
# Canvases and trials

@dataclass(frozen=True)
class Canvas:
    """The StdCellCanvas values of one trial, in nm."""
    height_nm: int
    rail_nm: int
    well_edge_nm: int
    nmos_min_w_nm: int
    pmos_min_w_nm: int
    grid_nm: int

    def kwargs(self) -> dict:
        return dict(
            cell_height=self.height_nm / NM_PER_UM,
            cell_horplacement_grid=self.grid_nm / NM_PER_UM,
            m1_vssrail_width=self.rail_nm / NM_PER_UM, m1_vddrail_width=self.rail_nm / NM_PER_UM,
            well_edge_height=self.well_edge_nm / NM_PER_UM,
            nmos_min_w=self.nmos_min_w_nm / NM_PER_UM, pmos_min_w=self.pmos_min_w_nm / NM_PER_UM,
        )

    def with_(self, **changes) -> "Canvas":
        d = dict(self.__dict__)
        d.update(changes)
        return Canvas(**d)


@dataclass
class Outcome:
    generated: bool
    error: str = ""
    where: str = ""
    width_nm: Optional[int] = None
    attempts: int = 1


@dataclass
class Trial:
    cell: str
    canvas: Canvas
    why: str
    outcome: Optional[Outcome] = None
    gds: Optional[Path] = None

    @property
    def key(self) -> str:
        """The trial's own cell name in the GDS and in signoff's report."""
        c = self.canvas
        return (f"{self.cell}__h{c.height_nm}_r{c.rail_nm}_w{c.well_edge_nm}"
                f"_n{c.nmos_min_w_nm}_p{c.pmos_min_w_nm}")


def um(nm: Optional[int]) -> str:
    return "-" if nm is None else tech.um(nm)


def template_canvas() -> tuple[Canvas, dict[str, str]]:
    """The canvas from ulox.template, and the source of each value."""
    from ulox.template import TEMPLATE as T
    canvas = Canvas(height_nm=T.row_height, rail_nm=T.met1_rail_width // 2,
                    well_edge_nm=T.nwell_bottom, nmos_min_w_nm=T.wn, pmos_min_w_nm=T.wp,
                    grid_nm=T.site_width)
    sources = {
        "cell_height": "ulox.template row_height",
        "cell_horplacement_grid": "ulox.template site_width",
        "m1_vssrail_width, m1_vddrail_width": "ulox.template met1_rail_width / 2 (the part inside one cell)",
        "well_edge_height": "ulox.template nwell_bottom",
        "nmos_min_w": "ulox.template wn",
        "pmos_min_w": "ulox.template wp",
    }
    return canvas, sources


def stock_canvas() -> Canvas:
    """c4m-pdk-sky130's own flexcell canvas (c4m.pdk.sky130.stdcell.stdcellcanvas), read back."""
    from c4m.pdk.sky130.stdcell import stdcellcanvas as s
    if s._m1_vssrail_width != s._m1_vddrail_width:
        raise ProbeError("c4m's stock canvas has unequal rails; the probe assumes equal ones")
    return Canvas(height_nm=um_to_nm(s._cell_height), rail_nm=um_to_nm(s._m1_vssrail_width),
                  well_edge_nm=um_to_nm(s._well_edge_height),
                  nmos_min_w_nm=um_to_nm(s._nmos_min_w), pmos_min_w_nm=um_to_nm(s._pmos_min_w),
                  grid_nm=um_to_nm(s._cell_horplacement_grid))


# --------------------------------------------------------------------------------------------
# Generation

def _factory(canvas: Canvas):
    from c4m.flexcell import StdCellCanvas
    from c4m.pdk.sky130 import pdkmaster as c4m_sky130
    from c4m.pdk.sky130.stdcell import StdCellFactory
    from pdkmaster.design import library as _lbry
    tech = c4m_sky130.tech
    prims = tech.primitives
    sc_canvas = StdCellCanvas(tech=tech, nmos=prims["nfet_01v8"], pmos=prims["pfet_01v8"],
                              **canvas.kwargs())
    lib = _lbry.RoutingGaugeLibrary(name="FlexcellProbe", tech=tech,
                                    routinggauge=sc_canvas.routinggauge)
    return StdCellFactory(lib=lib, canvas=sc_canvas)


def _where(exc: BaseException) -> str:
    """The deepest flexcell frame and the raising frame of an exception."""
    frames = traceback.extract_tb(exc.__traceback__)
    if not frames:
        return ""

    def short(f) -> str:
        path = Path(f.filename)
        for anchor in ("c4m", "pdkmaster"):
            if anchor in path.parts:
                path = Path(*path.parts[path.parts.index(anchor):])
                break
        return f"{path}:{f.lineno} {f.name}"

    flex = [f for f in frames if "flexcell" in f.filename]
    last = frames[-1]
    parts = []
    if flex and flex[-1] is not last:
        parts.append(short(flex[-1]))
    parts.append(short(last))
    return " -> ".join(parts)


def generate(cell: str, canvas: Canvas):
    """Make one flexcell cell on a fresh factory. Returns (Outcome, the flexcell cell or None)."""
    method, args = CELLS[cell]
    outcome = Outcome(generated=False)
    for attempt in range(1, ATTEMPTS + 1):
        outcome.attempts = attempt
        # flexcell prints its own progress and leaves asyncio tasks pending when it raises.
        with contextlib.redirect_stdout(io.StringIO()):
            try:
                fab = _factory(canvas)
                made = getattr(fab, method)(**args)
                made.layout  # generation happens on creation; this makes sure the layout exists
            except Exception as exc:  # noqa: BLE001 - every failure of flexcell is a result
                outcome.error = f"{type(exc).__name__}: {exc}" if str(exc) else \
                    f"{type(exc).__name__} (no message)"
                outcome.where = _where(exc)
                if TIMEOUT_TEXT in str(exc):
                    continue
                return outcome, None
        if made.name != cell:
            raise ProbeError(f"flexcell made {made.name!r} where {cell!r} was asked for")
        return Outcome(generated=True, width_nm=um_to_nm(round(made.width, 3)),
                       attempts=attempt), made
    # A time-out on every attempt says nothing of the geometry: the probe fails rather than
    # record the trial as not generated.
    raise ProbeError(f"{cell} on {canvas}: flexcell's own time-out on all {ATTEMPTS} attempts "
                     f"({outcome.error})")


def export_gds(made, name: str, path: Path) -> Path:
    """Write one flexcell cell with pdkmaster's KLayout export and c4m's gds_layers, as `name`."""
    from c4m.pdk.sky130.pdkmaster import gds_layers
    from pdkmaster.io.klayout import export2db
    ly = export2db(made, gds_layers=gds_layers, add_pin_label=True, merge=True)
    tops = list(ly.top_cells())
    if len(tops) != 1 or tops[0].name != made.name:
        raise ProbeError(f"export of {made.name}: top cells {[c.name for c in tops]}")
    tops[0].name = name
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


@contextlib.contextmanager
def quiet_asyncio():
    """flexcell leaves pending tasks when it raises; asyncio logs each as it is collected."""
    log = logging.getLogger("asyncio")
    level = log.level
    log.setLevel(logging.CRITICAL)
    try:
        yield
    finally:
        log.setLevel(level)


# --------------------------------------------------------------------------------------------
# Sweeps

@dataclass
class Sweep:
    """Generation at 2.38 um over rail width and nwell edge: per cell, per rail, the edges that
    generated; and the distinct errors with counts."""
    rails_nm: list[int]
    edges_nm: list[int]
    ok: dict[str, dict[int, list[int]]] = field(default_factory=dict)
    errors: dict[str, dict[str, int]] = field(default_factory=dict)


def sweep_window(base: Canvas, rails: Iterable[int] = SWEEP_RAIL_NM,
                 edges: Optional[Iterable[int]] = None,
                 cells: Sequence[str] = WINDOW_CELLS) -> Sweep:
    if edges is None:
        edges = [base.well_edge_nm + d for d in SWEEP_WELL_EDGE_OFFSETS_NM]
    sw = Sweep(rails_nm=list(rails), edges_nm=list(edges))
    for cell in cells:
        sw.ok[cell] = {}
        sw.errors[cell] = {}
        for rail in sw.rails_nm:
            sw.ok[cell][rail] = []
            for edge in sw.edges_nm:
                out, _ = generate(cell, base.with_(rail_nm=rail, well_edge_nm=edge))
                if out.generated:
                    sw.ok[cell][rail].append(edge)
                else:
                    sw.errors[cell][out.error] = sw.errors[cell].get(out.error, 0) + 1
    return sw


def nearest_generating_edge(sw: Sweep, rail: int, target: int) -> Optional[int]:
    """The swept nwell edge nearest `target` at which every window cell generated (lower on a tie)."""
    common = None
    for cell in sw.ok:
        edges = set(sw.ok[cell].get(rail, []))
        common = edges if common is None else common & edges
    if not common:
        return None
    return min(common, key=lambda e: (abs(e - target), e))


@dataclass
class XorSweep:
    """xor2_x0 over row heights: per width set and height, the (rail, nwell edge) points that
    generated, of how many tried; and the distinct errors with counts."""
    heights_nm: list[int]
    width_sets: dict[str, tuple[int, int]]
    rails_nm: list[int]
    tried: dict[str, dict[int, int]] = field(default_factory=dict)
    ok: dict[str, dict[int, list[tuple[int, int]]]] = field(default_factory=dict)
    errors: dict[str, dict[str, int]] = field(default_factory=dict)


def sweep_xor(base: Canvas, stock: Canvas) -> XorSweep:
    from ulox.template import TEMPLATE as T
    heights = [base.height_nm + k * T.track_pitch for k in XOR_EXTRA_TRACKS]
    xs = XorSweep(heights_nm=heights,
                  width_sets={"template": (base.nmos_min_w_nm, base.pmos_min_w_nm),
                              "c4m stock": (stock.nmos_min_w_nm, stock.pmos_min_w_nm)},
                  rails_nm=[base.rail_nm, T.met1_rail_width])
    for label, (wn, wp) in xs.width_sets.items():
        xs.tried[label], xs.ok[label], xs.errors[label] = {}, {}, {}
        for h in heights:
            xs.tried[label][h] = 0
            xs.ok[label][h] = []
            for rail in xs.rails_nm:
                for share in XOR_WELL_EDGE_SHARES:
                    edge = round(h * share / T.grid) * T.grid
                    canvas = base.with_(height_nm=h, rail_nm=rail, well_edge_nm=edge,
                                        nmos_min_w_nm=wn, pmos_min_w_nm=wp)
                    out, _ = generate(XOR, canvas)
                    xs.tried[label][h] += 1
                    if out.generated:
                        xs.ok[label][h].append((rail, edge))
                    else:
                        xs.errors[label][out.error] = xs.errors[label].get(out.error, 0) + 1
    return xs


def first_xor_canvas(xs: XorSweep, base: Canvas) -> Optional[tuple[str, Canvas]]:
    """The lowest height at which xor2_x0 generated, template widths first; at that height the
    point whose nwell edge share is nearest the template's."""
    share = base.well_edge_nm / base.height_nm
    for label in xs.width_sets:
        for h in xs.heights_nm:
            points = xs.ok[label][h]
            if points:
                rail, edge = min(points, key=lambda p: (abs(p[1] / h - share), -p[0], p[1]))
                wn, wp = xs.width_sets[label]
                return label, base.with_(height_nm=h, rail_nm=rail, well_edge_nm=edge,
                                         nmos_min_w_nm=wn, pmos_min_w_nm=wp)
    return None


# --------------------------------------------------------------------------------------------
# The trials that go to DRC

def plan_trials(base: Canvas, stock: Canvas, sw: Sweep, xs: XorSweep) -> list[Trial]:
    trials: list[Trial] = []
    seen: set[str] = set()

    def add(cell: str, canvas: Canvas, why: str) -> None:
        t = Trial(cell, canvas, why)
        if t.key not in seen:
            seen.add(t.key)
            trials.append(t)

    for cell in CELLS:
        add(cell, stock, "control: c4m-pdk-sky130's own canvas")
    rails = [(base.rail_nm, "template rail"), *((r, "plan's rail") for r in PLAN_RAILS_NM)]
    for rail, why in rails:
        for cell in CELLS:
            add(cell, base.with_(rail_nm=rail), f"{why}, template nwell edge")
    for rail, why in rails:
        edge = nearest_generating_edge(sw, rail, base.well_edge_nm)
        if edge is None or edge == base.well_edge_nm:
            continue
        for cell in CELLS:
            add(cell, base.with_(rail_nm=rail, well_edge_nm=edge),
                f"{why}, nearest generating nwell edge")
    first = first_xor_canvas(xs, base)
    if first is not None:
        label, canvas = first
        add(XOR, canvas, f"lowest generating height ({label} widths)")
    return trials


def run_trials(trials: list[Trial], gds_dir: Path) -> None:
    for t in trials:
        t.outcome, made = generate(t.cell, t.canvas)
        if made is not None:
            t.gds = export_gds(made, t.key, gds_dir / f"{t.key}.gds")


# --------------------------------------------------------------------------------------------
# signoff: configuration, run, report

def write_config(cells: Sequence[str], path: Path, gds_dir: Path) -> Path:
    """The probe's own signoff configuration: kind cells, kit sky130, every generated trial."""
    if not cells:
        raise ProbeError("no cell generated, so there is nothing for DRC")
    if not gds_dir.is_relative_to(ROOT):
        raise ProbeError(f"{gds_dir} is outside the project root {ROOT}")
    rel = gds_dir.relative_to(ROOT)
    lines = [
        f"# Written by `{COMMAND}`; renewed on every run. The flexcell probe's own DRC run.",
        "# flexcell's cells tie their wells inside (taps under the rails), so each is a block (row = false).",
        'kind = "cells"',
        'kit = "sky130"',
        f'name = "{SIGNOFF_NAME}"',
        "",
        "[library]",
        "cells = [" + ", ".join(json.dumps(c) for c in cells) + "]",
        f'layout = "{rel}/{{cell}}.gds"',
        "row = false",
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def report_path(name: str, root: Path) -> Path:
    return root / "build" / "signoff" / name / "report.json"


def run_signoff(config: Path, report: Path, command: Sequence[str],
                cwd: Path) -> tuple[dict, float, list[str]]:
    """Run `signoff run CONFIG --only drc` and return the report it wrote, its wall time, and the
    command line. signoff exits 0 or 1 with a report (PASS, PARTIAL, FAIL); anything else, or no
    fresh report, fails the probe."""
    cfg = config.relative_to(cwd) if config.is_relative_to(cwd) else config
    argv = [*command, "run", str(cfg), "--only", "drc"]
    if report.exists():
        report.unlink()
    t0 = time.time()
    try:
        proc = subprocess.run(argv, cwd=cwd, capture_output=True, text=True)
    except OSError as exc:
        raise ProbeError(f"{' '.join(argv)} did not start: {exc}") from exc
    took = time.time() - t0
    tail = "\n".join((proc.stdout + proc.stderr).strip().splitlines()[-5:])
    if proc.returncode not in (0, 1):
        raise ProbeError(f"{' '.join(argv)} exited {proc.returncode}:\n{tail}")
    return read_report(report), took, argv


def read_report(path: Path) -> dict:
    """report.json as a dict; a missing, empty or garbled file fails the probe."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise ProbeError(f"no signoff report at {path}: {exc}") from exc
    try:
        data = json.loads(text)
    except json.JSONDecodeError as exc:
        raise ProbeError(f"signoff report {path} is not JSON: {exc}") from exc
    if not isinstance(data, dict):
        raise ProbeError(f"signoff report {path} is not a JSON object")
    return data


# (tool, rule) -> {the tool's own words: count}. One tool may report one rule name under two
# descriptions (Magic's poly.7 for n- and p-diffusion), so the words are kept apart.
RuleCounts = dict[tuple[str, str], dict[str, int]]


def parse_drc(report: dict, cells: Sequence[str]) -> dict[str, RuleCounts]:
    """Per cell, the rules broken with counts, from signoff's report.json.

    Each cell must have either one 'pass' item (no violation) or only 'fail' items named
    CELL/RULE whose text reads 'KLayout: N of 'WORDS' at ...' or 'Magic: N of ...'. Anything else
    (no drc check, a check that did not run, an item of no listed cell, a cell with no item, a
    text that does not parse, one rule with the same words twice) fails the probe."""
    checks = report.get("checks")
    if not isinstance(checks, dict) or "drc" not in checks:
        raise ProbeError("signoff report has no drc check")
    drc = checks["drc"]
    if not isinstance(drc, dict) or drc.get("status") not in ("pass", "fail"):
        status = drc.get("status") if isinstance(drc, dict) else drc
        raise ProbeError(f"signoff's drc check did not run to a result (status {status!r})")
    items = drc.get("items")
    if not isinstance(items, list):
        raise ProbeError("signoff's drc check has no list of items")
    wanted = set(cells)
    out: dict[str, RuleCounts] = {c: {} for c in cells}
    passed: set[str] = set()
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise ProbeError(f"drc item without a name: {item!r}")
        name, status, text = item["name"], item.get("status"), item.get("text", "")
        cell, _, rule = name.partition("/")
        if cell not in wanted:
            raise ProbeError(f"drc item {name!r} is of no cell the probe asked for")
        if status == "pass":
            if rule:
                raise ProbeError(f"drc item {name!r} passes a single rule; expected a whole cell")
            passed.add(cell)
            continue
        if status != "fail" or not rule:
            raise ProbeError(f"drc item {name!r} has status {status!r}: {text}")
        m = DRC_ITEM_RE.match(text if isinstance(text, str) else "")
        if not m:
            raise ProbeError(f"drc item {name!r}: cannot read {text!r}")
        tool, count, words = m.group(1), int(m.group(2)), " ".join(m.group(3).split())
        if count < 1:
            raise ProbeError(f"drc item {name!r} fails with {count} errors")
        per_words = out[cell].setdefault((tool, rule), {})
        if words in per_words:
            raise ProbeError(f"drc item {name!r} from {tool} appears twice with the same words")
        per_words[words] = count
    for cell in cells:
        if cell in passed and out[cell]:
            raise ProbeError(f"{cell} both passes and fails DRC in the report")
        if cell not in passed and not out[cell]:
            raise ProbeError(f"{cell} has no drc item in the report")

    # Check that the drc status agrees with its items
    failing = any(out.values())
    if drc["status"] == "fail" and not failing:
        raise ProbeError("signoff's drc check fails, but no cell has a failing item")
    if drc["status"] == "pass" and failing:
        raise ProbeError("signoff's drc check passes, but some cell has a failing item")
    return out


# The verdict of a `signoff run --only drc` for each drc status: PARTIAL because the other checks
# were left out, FAIL when drc fails.
ONLY_DRC_VERDICTS = {"pass": "PARTIAL", "fail": "FAIL"}


def run_verdict(report: dict) -> str:
    """signoff's verdict from report.json, which must be the one its drc status gives."""
    verdict = report.get("verdict")
    if not isinstance(verdict, str) or not verdict:
        raise ProbeError("signoff report has no verdict")
    checks = report.get("checks")
    drc = checks.get("drc") if isinstance(checks, dict) else None
    status = drc.get("status") if isinstance(drc, dict) else None
    if status not in ONLY_DRC_VERDICTS:
        raise ProbeError(f"signoff's drc check did not run to a result (status {status!r})")
    if verdict != ONLY_DRC_VERDICTS[status]:
        raise ProbeError(f"signoff's verdict {verdict!r} does not follow from a drc check that "
                         f"{'passes' if status == 'pass' else 'fails'}")
    return verdict


def signoff_version(report: dict) -> str:
    version = report.get("version")
    if not isinstance(version, str) or not version:
        raise ProbeError("signoff report has no version")
    return version


def generated(trials: Sequence[Trial]) -> list[Trial]:
    """The trials that generated. A trial that was never run fails the probe."""
    for t in trials:
        if t.outcome is None:
            raise ProbeError(f"trial {t.key} was not run")
    return [t for t in trials if t.outcome.generated]


def counts_of(drc: dict[str, RuleCounts], trial: Trial) -> RuleCounts:
    """A generated trial's DRC counts. A trial with no DRC result fails the probe, so that it
    never reads as clean."""
    if trial.key not in drc:
        raise ProbeError(f"trial {trial.key} generated but has no DRC result")
    return drc[trial.key]


def total(counts: RuleCounts) -> int:
    return sum(sum(w.values()) for w in counts.values())


TOOL_ORDER = {"KLayout": 0, "Magic": 1}


def rule_sort_key(tool_rule: tuple[str, str]) -> tuple:
    tool, rule = tool_rule
    parts = re.split(r"(\d+)", rule)
    return (TOOL_ORDER.get(tool, 9), tool, [int(p) if p.isdigit() else p for p in parts])


def drc_summary_rows(trials: Sequence[Trial], drc: dict[str, RuleCounts]) -> list[list[str]]:
    """One row per generated trial, in trial order: trial, cell, KLayout rules, Magic rules, total.
    Rules are sorted by name within a tool, so the order of items in report.json does not matter."""
    rows = []
    for t in generated(trials):
        counts = counts_of(drc, t)
        per_tool: dict[str, list[str]] = {"KLayout": [], "Magic": []}
        for tool, rule in sorted(counts, key=rule_sort_key):
            per_tool.setdefault(tool, []).append(f"{rule} {sum(counts[(tool, rule)].values())}")
        rows.append([t.key, t.cell, ", ".join(per_tool["KLayout"]) or "none",
                     ", ".join(per_tool["Magic"]) or "none", str(total(counts))])
    return rows


def rule_legend_rows(drc: dict[str, RuleCounts]) -> list[list[str]]:
    """Every (tool, rule, words) seen, with the number of trials that break it."""
    seen: dict[tuple[str, str], dict[str, int]] = {}
    for counts in drc.values():
        for key, per_words in counts.items():
            for words in per_words:
                seen.setdefault(key, {})
                seen[key][words] = seen[key].get(words, 0) + 1
    return [[tool, rule, words, str(n)]
            for tool, rule in sorted(seen, key=rule_sort_key)
            for words, n in sorted(seen[(tool, rule)].items())]


# --------------------------------------------------------------------------------------------
# The page

def md_table(header: Sequence[str], rows: Iterable[Sequence[str]]) -> str:
    def cell(s: str) -> str:
        return str(s).replace("|", "\\|").replace("\n", " ")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(c) for c in row) + " |" for row in rows]
    return "\n".join(lines)


def _ranges(values: Sequence[int], step: int) -> str:
    """[1100, 1120, 1140, 1300] -> '1.10 to 1.14, 1.30' (um)."""
    if not values:
        return "none"
    out, start, prev = [], values[0], values[0]
    for v in values[1:]:
        if v != prev + step:
            out.append(um(start) if start == prev else f"{um(start)} to {um(prev)}")
            start = v
        prev = v
    out.append(um(start) if start == prev else f"{um(start)} to {um(prev)}")
    return ", ".join(out)


@dataclass
class RunInfo:
    date: str
    wall_s: float
    signoff_s: float
    signoff_argv: list[str]
    signoff_version: str
    report: Path
    report_sha256: str
    verdict: str
    versions: dict[str, str]


def _names(cells: Sequence[str]) -> str:
    cells = list(cells)
    return cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1]


_VERB_RE = re.compile(r"\[([^|\]]*)\|([^|\]]*)\]")


def _grouped(items: Sequence[tuple[str, object]], sentence: Callable[[object], str]) -> list[str]:
    """One sentence for each distinct wording. In the wording, '@' stands for the names that
    share it and '[one|many]' for the verb form that agrees with them."""
    groups: dict[str, list[str]] = {}
    for name, obj in items:
        groups.setdefault(sentence(obj), []).append(name)
    out = []
    for text, names in groups.items():
        text = _VERB_RE.sub(lambda m: m.group(1) if len(names) == 1 else m.group(2), text)
        out.append(text.replace("@", _names(names)))
    return out


def _rules(counts: RuleCounts, tool: str) -> list[str]:
    return [rule for t, rule in sorted(counts, key=rule_sort_key) if t == tool]


def findings(base: Canvas, stock: Canvas, trials: Sequence[Trial], sw: Sweep, xs: XorSweep,
             drc: dict[str, RuleCounts]) -> list[str]:
    """Short sentences, each computed from this run."""
    out: list[str] = []
    gen = generated(trials)

    # The control: what the export and the decks find on c4m's own canvas.
    def control(t: Trial) -> str:
        c = counts_of(drc, t)
        if not c:
            return f"On c4m's own canvas ({um(stock.height_nm)} um), @ [is|are] DRC clean."
        parts = [f"{tool}'s {', '.join(_rules(c, tool))}" for tool in TOOL_ORDER if _rules(c, tool)]
        return (f"On c4m's own canvas ({um(stock.height_nm)} um), @ [breaks|break] only "
                + " and ".join(parts) + ".")
    out += _grouped([(t.cell, t) for t in gen if t.canvas == stock], control)

    # Where generation stops.
    cells = [(c, c) for c in sw.ok]
    step = sw.edges_nm[1] - sw.edges_nm[0] if len(sw.edges_nm) > 1 else 0

    def stops(cell) -> str:
        rails_ok = [r for r in sw.rails_nm if sw.ok[cell][r]]
        if not rails_ok:
            return f"At {um(base.height_nm)} um, @ [generates|generate] at no swept rail and nwell edge."
        return (f"At {um(base.height_nm)} um, @ [generates|generate] with rails up to "
                f"{um(max(rails_ok))} um at some nwell edge, and with no wider rail.")
    out += _grouped(cells, stops)
    if base.well_edge_nm in sw.edges_nm:
        def at_template(cell) -> str:
            rails = [r for r in sw.rails_nm if base.well_edge_nm in sw.ok[cell][r]]
            where = f"At the template's nwell edge ({um(base.well_edge_nm)} um)"
            if not rails:
                return f"{where}, @ [generates|generate] with no swept rail."
            return f"{where}, @ [generates|generate] with rails up to {um(max(rails))} um."
        out += _grouped(cells, at_template)
    for rail in (base.rail_nm, *PLAN_RAILS_NM):
        if rail in sw.rails_nm:
            out += _grouped(cells, lambda c: f"With {um(rail)} um rails, @ [generates|generate] at "
                                             f"nwell edges {_ranges(sw.ok[c][rail], step)} um.")

    # DRC at the template's height, canvas by canvas.
    canvases: list[Canvas] = []
    for t in gen:
        if t.canvas.height_nm == base.height_nm and t.canvas not in canvases:
            canvases.append(t.canvas)
    for cv in canvases:
        def at_canvas(t) -> str:
            c = counts_of(drc, t)
            kl, mg = _rules(c, "KLayout"), _rules(c, "Magic")
            return (f"With {um(cv.rail_nm)} um rails and a {um(cv.well_edge_nm)} um nwell edge, "
                    f"the KLayout deck finds {', '.join(kl) or 'nothing'} in @. Magic finds "
                    f"{len(mg)} rules broken there.")
        out += _grouped([(t.cell, t) for t in gen if t.canvas == cv], at_canvas)
    for t in gen:
        if t.cell == XOR and t.canvas != stock:
            c = counts_of(drc, t)
            out.append(f"At its lowest generating height ({um(t.canvas.height_nm)} um), {XOR} "
                       f"breaks {len(c)} rules ({total(c)} errors).")

    # xor2_x0 over heights.
    for label, (wn, wp) in xs.width_sets.items():
        hs = [h for h in xs.heights_nm if xs.ok[label][h]]
        widths = f"With {label} widths (nmos_min_w {um(wn)} um, pmos_min_w {um(wp)} um)"
        if hs:
            out.append(f"{widths}, {XOR} first generates at a {um(min(hs))} um row.")
        else:
            out.append(f"{widths}, {XOR} generates at no row height from {um(xs.heights_nm[0])} "
                       f"to {um(xs.heights_nm[-1])} um.")
    clean = [t for t in gen if not counts_of(drc, t)]
    out.append(f"{len(gen)} of {len(trials)} DRC trials generated. {len(clean)} of those "
               f"{'is' if len(clean) == 1 else 'are'} DRC clean.")
    return out


def render(base: Canvas, sources: dict[str, str], stock: Canvas, trials: Sequence[Trial],
           sw: Sweep, xs: XorSweep, drc: dict[str, RuleCounts], info: RunInfo) -> str:
    argv = " ".join(info.signoff_argv)
    rel_report = info.report.relative_to(ROOT) if info.report.is_relative_to(ROOT) else info.report
    vers = ", ".join(f"{k} {v}" for k, v in info.versions.items())
    p = []
    p.append("# The flexcell probe: c4m-flexcell's own cells on a 2.38 um row\n")
    p.append(f"Generated by `{COMMAND}` on {info.date}. Do not edit; run the command to renew it.  ")
    p.append(f"DRC run: `{argv}` (signoff {info.signoff_version}, verdict {info.verdict}, "
             f"{info.signoff_s:.0f} s), read from {rel_report} "
             f"(sha256 {info.report_sha256[:16]}).  ")
    p.append(f"Packages: {vers}. The whole probe took {info.wall_s:.0f} s of wall time.\n")
    p.append("Architecture section 5 keeps this page so that the reason for the gdstk path stays "
             "reproducible. Every figure below is from the run named above.\n")

    p.append("## Canvas\n")
    p.append("The probe builds c4m-flexcell's StdCellFactory on c4m-pdk-sky130's technology "
             "(`c4m.pdk.sky130.pdkmaster.tech`) with nfet_01v8 and pfet_01v8, and a StdCellCanvas "
             "with these values.\n")
    rows = [
        ["cell_height", um(base.height_nm), sources["cell_height"], um(stock.height_nm)],
        ["cell_horplacement_grid", um(base.grid_nm), sources["cell_horplacement_grid"], um(stock.grid_nm)],
        ["m1_vssrail_width, m1_vddrail_width", um(base.rail_nm),
         sources["m1_vssrail_width, m1_vddrail_width"], um(stock.rail_nm)],
        ["well_edge_height", um(base.well_edge_nm), sources["well_edge_height"], um(stock.well_edge_nm)],
        ["nmos_min_w", um(base.nmos_min_w_nm), sources["nmos_min_w"], um(stock.nmos_min_w_nm)],
        ["pmos_min_w", um(base.pmos_min_w_nm), sources["pmos_min_w"], um(stock.pmos_min_w_nm)],
    ]
    p.append(md_table(["StdCellCanvas value", "template (um)", "from", "c4m stock (um)"], rows) + "\n")
    p.append("- flexcell's metal1 is the top layer of the kit's first contact. On c4m-pdk-sky130 "
             "that is li1, so flexcell draws its rails on li1, from the cell edge inward, and draws "
             "no met1.")
    p.append("- A rail width here is the rail inside one cell. The template's met1 rail is "
             "centred on the cell edge, so a 0.48 um met1 rail puts 0.24 um inside each cell.")
    p.append("- flexcell puts a p-tap under the VSS rail and an n-tap under the VDD rail of "
             "every cell.")
    p.append("- The GDS comes from pdkmaster's KLayout export (`export2db`) with c4m's "
             "`gds_layers`. That map writes diff and tap both on 65/20 (the kit's tap is 65/44) "
             "and has no npc layer. The control rows, the same cells on c4m's own canvas, show "
             "what the export and the decks find where flexcell was made to work.")
    gds_dir = GDS_DIR.relative_to(ROOT) if GDS_DIR.is_relative_to(ROOT) else GDS_DIR
    p.append(f"- Each trial's top cell is renamed to its trial name (cell__hH_rR_wW_nN_pP, in "
             f"nm). The GDS files are in {gds_dir}/.\n")

    p.append("## Trials\n")
    p.append("Each row is one cell on one canvas. Heights, rails and nwell edges are in um. "
             "Width is the generated cell's width.\n")
    rows = []
    for t in trials:
        o = t.outcome
        c = t.canvas
        if o is None:
            raise ProbeError(f"trial {t.key} was not run")
        if o.generated:
            counts = counts_of(drc, t)
            n = len(counts)
            result = (f"generated, {n} rule{'s' if n != 1 else ''} broken, {total(counts)} errors"
                      if counts else "generated, DRC clean")
        else:
            result = f"not generated: {o.error} ({o.where})"
        if o.attempts > 1:
            result += f"; {o.attempts} attempts (flexcell's 1 s timeout)"
        rows.append([t.cell, um(c.height_nm), um(c.rail_nm), um(c.well_edge_nm),
                     f"{um(c.nmos_min_w_nm)}/{um(c.pmos_min_w_nm)}", t.why,
                     um(o.width_nm) if o.generated else "-", result])
    p.append(md_table(["cell", "height", "rail", "nwell edge", "nmos/pmos min w", "why",
                       "width", "result"], rows) + "\n")

    p.append("## DRC of the generated cells\n")
    p.append(f"From {rel_report}. Counts are signoff's per rule and tool. KLayout is the kit's "
             "KLayout deck; Magic is Magic's full rules.\n")
    p.append(md_table(["trial", "cell", "KLayout rules (count)", "Magic rules (count)", "total"],
                      drc_summary_rows(trials, drc)) + "\n")
    p.append("The rules in the tools' own words, with the number of generated trials that break each:\n")
    p.append(md_table(["tool", "rule", "words", "trials"], rule_legend_rows(drc)) + "\n")

    p.append(f"## Where generation stops at {um(base.height_nm)} um\n")
    step = sw.edges_nm[1] - sw.edges_nm[0]
    rstep = sw.rails_nm[1] - sw.rails_nm[0]
    p.append(f"Generation only, no DRC. Rails from {um(sw.rails_nm[0])} to {um(sw.rails_nm[-1])} um "
             f"in {um(rstep)} um steps; nwell edges from {um(sw.edges_nm[0])} to "
             f"{um(sw.edges_nm[-1])} um in {um(step)} um steps; the rest of the canvas is the "
             "template's. Each entry is the nwell edges (um) at which the cell generated.\n")
    rows = [[um(r)] + [_ranges(sw.ok[c][r], step) for c in sw.ok] for r in sw.rails_nm]
    p.append(md_table(["rail"] + list(sw.ok), rows) + "\n")
    p.append("Errors of the trials that did not generate, with counts:\n")
    rows = [[c, e, str(n)] for c in sw.errors for e, n in sorted(sw.errors[c].items())]
    p.append(md_table(["cell", "error", "trials"], rows) + "\n")

    p.append(f"## {XOR} over row heights\n")
    p.append(f"Generation only. Heights are {um(xs.heights_nm[0])} um plus whole tracks; rails "
             f"{', '.join(um(r) for r in xs.rails_nm)} um; nwell edges at "
             f"{', '.join(f'{s:.2f}' for s in XOR_WELL_EDGE_SHARES)} of the height. Each entry "
             "is the points that generated, of those tried.\n")
    labels = list(xs.width_sets)
    hdr = ["height"] + [f"{lb} widths ({um(xs.width_sets[lb][0])}/{um(xs.width_sets[lb][1])})"
                        for lb in labels]
    rows = [[um(h)] + [f"{len(xs.ok[lb][h])} of {xs.tried[lb][h]}" for lb in labels]
            for h in xs.heights_nm]
    p.append(md_table(hdr, rows) + "\n")
    rows = [[lb, e, str(n)] for lb in labels for e, n in sorted(xs.errors[lb].items())]
    p.append(md_table(["widths", "error", "trials"], rows) + "\n")

    p.append("## Findings\n")
    p.extend(f"- {s}" for s in findings(base, stock, trials, sw, xs, drc))
    p.append("")
    return "\n".join(p)


# --------------------------------------------------------------------------------------------

def save_results(trials: Sequence[Trial], sw: Sweep, xs: XorSweep, drc: dict[str, RuleCounts],
                 path: Path) -> None:
    data = {
        "trials": [{"key": t.key, "cell": t.cell, "why": t.why, "canvas_nm": t.canvas.__dict__,
                    "outcome": t.outcome.__dict__ if t.outcome else None,
                    "gds": str(t.gds) if t.gds else None} for t in trials],
        "window": {"rails_nm": sw.rails_nm, "edges_nm": sw.edges_nm,
                   "ok": {c: {str(r): e for r, e in v.items()} for c, v in sw.ok.items()},
                   "errors": sw.errors},
        "xor": {"heights_nm": xs.heights_nm, "width_sets": xs.width_sets, "rails_nm": xs.rails_nm,
                "tried": xs.tried, "ok": {lb: {str(h): p for h, p in v.items()}
                                          for lb, v in xs.ok.items()}, "errors": xs.errors},
        "drc": {k: [[tool, rule, words, n] for (tool, rule), w in v.items()
                    for words, n in w.items()] for k, v in drc.items()},
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, default=str))


def main(argv: Optional[Sequence[str]] = None,
         signoff_command: Sequence[str] = ("signoff",)) -> int:
    """Run the probe; 0 when the page is written, 1 when the probe could not get a result.
    Paths are read from the module's globals at call time (ROOT, GDS_DIR, CONFIG_PATH,
    RESULTS_PATH, DOC_PATH)."""
    ap = argparse.ArgumentParser(prog=COMMAND, description=__doc__.split("\n\n")[0])
    ap.add_argument("--doc", type=Path, default=None, help=f"page to write (default {DOC_PATH})")
    args = ap.parse_args(argv)
    doc = args.doc or DOC_PATH
    t0 = time.time()
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        base, sources = template_canvas()
        stock = stock_canvas()
        with quiet_asyncio():
            print(f"flexcell probe: sweeping rail and nwell edge at {um(base.height_nm)} um", flush=True)
            sw = sweep_window(base)
            print(f"flexcell probe: sweeping {XOR} over row heights", flush=True)
            xs = sweep_xor(base, stock)
            trials = plan_trials(base, stock, sw, xs)
            print(f"flexcell probe: {len(trials)} DRC trials", flush=True)
            if GDS_DIR.exists():
                for old in GDS_DIR.glob("*.gds"):
                    old.unlink()
            run_trials(trials, GDS_DIR)
        keys = [t.key for t in generated(trials)]
        config = write_config(keys, CONFIG_PATH, GDS_DIR)
        report = report_path(SIGNOFF_NAME, ROOT)
        print(f"flexcell probe: signoff run {config} --only drc", flush=True)
        data, signoff_s, sargv = run_signoff(config, report, command=signoff_command, cwd=ROOT)
        drc = parse_drc(data, keys)
        info = RunInfo(
            date=date, wall_s=time.time() - t0, signoff_s=signoff_s, signoff_argv=sargv,
            signoff_version=signoff_version(data), report=report,
            report_sha256=hashlib.sha256(report.read_bytes()).hexdigest(),
            verdict=run_verdict(data),
            versions={p: metadata.version(p) for p in PACKAGES})
        save_results(trials, sw, xs, drc, RESULTS_PATH)
        text = render(base, sources, stock, trials, sw, xs, drc, info)
        doc.parent.mkdir(parents=True, exist_ok=True)
        doc.write_text(text)
    except ProbeError as exc:
        print(f"flexcell probe FAILED: {exc}", file=sys.stderr)
        return 1
    print(f"flexcell probe: wrote {doc} ({time.time() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
