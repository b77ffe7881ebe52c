"""Pin-access sweep of the row cells."""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ulox import tech

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CONFIG = ROOT / "signoff" / "ulox.toml"
SCRIPT = ROOT / "tcl" / "pin_access.tcl"
FLOW_HOME_DEFAULT = "/opt/orfs/flow"

# LEF orientation, DEF orientation and the row's own. MY and R180 sit in the rows of R0 and MX.
ORIENTATIONS = (("R0", "N", "N"), ("MX", "FS", "FS"), ("MY", "FN", "N"), ("R180", "S", "FS"))


def kit_tech_lef() -> Path:
    return tech.pdk_path() / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def flow_home() -> Path:
    return Path(os.environ.get("FLOW_HOME", FLOW_HOME_DEFAULT))


def platform_tracks() -> Path:
    return flow_home() / "platforms" / "sky130hd" / "make_tracks.tcl"


class SweepError(Exception):
    """An input or a run that the sweep cannot judge."""


@dataclass(frozen=True)
class Macro:
    name: str
    width: int
    height: int
    signal_pins: tuple[str, ...]


@dataclass(frozen=True)
class Instance:
    name: str
    orientation: str
    offset: int
    x: int
    y: int
    def_orientation: str


@dataclass(frozen=True)
class Miss:
    cell: str
    pin: str
    orientation: str
    offset: int

    def __str__(self) -> str:
        return (f"{self.cell}: pin {self.pin} has no access point in {self.orientation}, with the "
                f"first met1 track {tech.um(self.offset)} um from the instance's left edge")


@dataclass
class Result:
    cell: str
    pins: tuple[str, ...] = ()
    instances: int = 0
    unique: int | None = None
    misses: list[Miss] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def passed(self) -> bool:
        return not self.misses and not self.problems


def _nm(text: str, what: str) -> int:
    try:
        return tech.um_to_nm(float(text))
    except ValueError as error:
        raise SweepError(f"{what}: {text!r} is not a length in um ({error})") from None


def read_macro(path: Path, cell: str) -> Macro:
    """The size and signal pins of one MACRO of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such LEF file")
    text = path.read_text(errors="replace")
    name = re.escape(cell)
    found = re.search(rf"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text, re.M | re.S)
    if not found:
        raise SweepError(f"{path}: no MACRO {cell} closed by END {cell}")
    body = found.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        raise SweepError(f"{path}: MACRO {cell} has no SIZE line")
    width = _nm(size.group(1), f"{path}: SIZE of {cell}")
    height = _nm(size.group(2), f"{path}: SIZE of {cell}")
    pins = []
    for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        use = re.search(r"^\s*USE\s+(\w+)\s*;", pin.group(2), re.M)
        if use is None or use.group(1) == "SIGNAL":
            pins.append(pin.group(1))
    if not pins:
        raise SweepError(f"{path}: MACRO {cell} has no signal pin")
    return Macro(cell, width, height, tuple(pins))


def read_site(path: Path) -> tuple[str, int, int]:
    """Name, width and height of the one SITE of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such site LEF file")
    text = path.read_text(errors="replace")
    sites = re.findall(r"^\s*SITE\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S)
    if len(sites) != 1:
        raise SweepError(f"{path}: {len(sites)} SITE sections, where one is needed")
    name, body = sites[0]
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    if not size:
        raise SweepError(f"{path}: SITE {name} has no SIZE line")
    return name, _nm(size.group(1), f"{path}: SIZE"), _nm(size.group(2), f"{path}: SIZE")


def met1_x_tracks(path: Path) -> tuple[int, int]:
    """Offset and pitch of the met1 tracks along x, from a make_tracks script."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such tracks script")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] != ["make_tracks", "met1"]:
            continue
        options = dict(zip(words[2::2], words[3::2]))
        if "-x_offset" not in options or "-x_pitch" not in options:
            raise SweepError(f"{path}: the met1 line gives no -x_offset and -x_pitch: {line.strip()}")
        offset = _nm(options["-x_offset"], f"{path}: met1 x offset")
        pitch = _nm(options["-x_pitch"], f"{path}: met1 x pitch")
        if pitch <= 0:
            raise SweepError(f"{path}: met1 x pitch {pitch} nm is not positive")
        return offset, pitch
    raise SweepError(f"{path}: no make_tracks line for met1")


def placements(macro: Macro, site_width: int, row_height: int, track_offset: int,
               pitch: int) -> list[Instance]:
    """One instance at each offset of the site grid against the met1 tracks, in every
    orientation, a row for each orientation."""
    if macro.height != row_height:
        raise SweepError(f"{macro.name} is {tech.um(macro.height)} um high, and the site "
                         f"{tech.um(row_height)} um")
    if macro.width <= 0 or macro.width % site_width:
        raise SweepError(f"{macro.name} is {tech.um(macro.width)} um wide, not a whole number "
                         f"of {tech.um(site_width)} um sites")
    sites = macro.width // site_width
    count = pitch // math.gcd(site_width, pitch)

    # Leave a gap of at least one site, and widen it until every offset comes up once
    for gap in range(1, count + 1):
        stride = sites + gap
        offsets = [(track_offset - i * stride * site_width) % pitch for i in range(count)]
        if len(set(offsets)) == count:
            break
    instances = []
    for row, (orientation, def_orientation, _) in enumerate(ORIENTATIONS):
        for i, offset in enumerate(offsets):
            instances.append(Instance(f"u_{orientation}_{offset}", orientation, offset,
                                      i * stride * site_width, row * row_height, def_orientation))
    return instances


def write_def(macro: Macro, instances: list[Instance], site: str, site_width: int,
              row_height: int) -> str:
    width = max(i.x for i in instances) + macro.width + site_width
    width = -(-width // site_width) * site_width
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN sweep ;",
             f"UNITS DISTANCE MICRONS {tech.NM_PER_UM} ;",
             f"DIEAREA ( 0 0 ) ( {width} {len(ORIENTATIONS) * row_height} ) ;"]
    for row, (_, _, row_orientation) in enumerate(ORIENTATIONS):
        lines.append(f"ROW row{row} {site} 0 {row * row_height} {row_orientation} "
                     f"DO {width // site_width} BY 1 STEP {site_width} 0 ;")
    lines.append(f"COMPONENTS {len(instances)} ;")
    for i in instances:
        lines.append(f"- {i.name} {macro.name} + PLACED ( {i.x} {i.y} ) {i.def_orientation} ;")
    lines.append("END COMPONENTS")
    nets = [(i.name, pin) for i in instances for pin in macro.signal_pins]
    lines.append(f"NETS {len(nets)} ;")
    for name, pin in nets:
        lines.append(f"- n_{name}_{pin} ( {name} {pin} ) + USE SIGNAL ;")
    lines += ["END NETS", "END DESIGN", ""]
    return "\n".join(lines)


# Lines that OpenROAD prints in a clean run. Anything else is a problem.
BANNER = re.compile(r"^(OpenROAD \S+|Features included \(\+\) or not \(-\): .*|"
                    r"This program is licensed under .*|Components of this program may be .*)$")
MESSAGE = re.compile(r"^\[(INFO|WARNING|ERROR) ([A-Z]+-\d{4})\] (.*)$")
NO_ACCESS = re.compile(r"^No access point for (\S+)/(\S+) \((\S+)\)\.$")
UNIQUE = re.compile(r"^Number of unique instances = (\d+)\.$")
SUMMARY = re.compile(r"^(Units|Number of layers|Number of macros|Number of vias|Number of viarulegen|"
                     r"Design|Die area|Number of track patterns|Number of DEF vias|"
                     r"Number of components|Number of terminals|Number of snets|Number of nets):"
                     r"\s+\S.*$")
DEFAULT_VIA = re.compile(r"^(  Layer \S+|    default via: \S+)$")
STATISTIC = re.compile(r"^#[a-zA-Z]+( +[a-zA-Z]+)? *= \d+$")
CONTINUATION = re.compile(r"^The NOWIREEXTENSIONATPIN statement will be ignored\. See file .*$")
POINTS = re.compile(r"^ULOX_POINTS (\S+) (\S+) (\d+)$")
STOPPED = re.compile(r"^ULOX_STOPPED (.*)$")


@dataclass
class Log:
    points: dict[tuple[str, str], int] = field(default_factory=dict)
    no_access: list[tuple[str, str, str]] = field(default_factory=list)
    stopped: str | None = None
    unique: int | None = None
    ended: bool = False
    problems: list[str] = field(default_factory=list)


def parse_log(text: str) -> Log:
    """Read every line of the run; a line of no known form is a problem."""
    log = Log()
    for number, line in enumerate(text.splitlines(), 1):
        where = f"line {number}"
        if log.ended:
            if line.strip():
                log.problems.append(f"{where}: output after the end of the script: {line.strip()}")
            continue
        message = MESSAGE.match(line)
        if message:
            level, tag, body = message.groups()
            access = NO_ACCESS.match(body)
            if level == "ERROR" and tag == "DRT-0073" and access:
                log.no_access.append(access.groups())
            elif level == "ERROR" or "error" in body.lower():
                log.problems.append(f"{where}: {line.strip()}")
            elif tag == "DRT-0164":
                unique = UNIQUE.match(body)
                if not unique:
                    log.problems.append(f"{where}: unread count of unique instances: {line}")
                else:
                    log.unique = int(unique.group(1))
            continue
        points = POINTS.match(line)
        if points:
            key = (points.group(1), points.group(2))
            if key in log.points:
                log.problems.append(f"{where}: {key[0]}/{key[1]} is counted twice")
            log.points[key] = int(points.group(3))
            continue
        stopped = STOPPED.match(line)
        if stopped:
            log.stopped = stopped.group(1).strip()
            continue
        if line == "ULOX_END":
            log.ended = True
            continue
        if not line.strip() or any(p.match(line) for p in (BANNER, SUMMARY, DEFAULT_VIA, STATISTIC,
                                                          CONTINUATION)):
            continue
        log.problems.append(f"{where}: unread line: {line.strip()}")
    return log


def judge(cell: str, macro: Macro, instances: list[Instance], log: Log, status: int) -> Result:
    result = Result(cell, macro.signal_pins, len(instances), log.unique)
    result.problems += log.problems
    if status != 0:
        result.problems.append(f"OpenROAD exited with status {status}")
    if not log.ended:
        result.problems.append("OpenROAD stopped before the end of the script (no ULOX_END)")
    by_name = {i.name: i for i in instances}

    # Name each pin that OpenROAD found no access point for
    for name, pin, master in log.no_access:
        instance = by_name.get(name)
        if instance is None or master != macro.name or pin not in macro.signal_pins:
            result.problems.append(f"DRT-0073 names {name}/{pin} ({master}), which is no signal "
                                   f"pin of the sweep's {macro.name}")
            continue
        result.misses.append(Miss(cell, pin, instance.orientation, instance.offset))
    if log.stopped is not None:
        if log.stopped != "DRT-0073" or not log.no_access:
            result.problems.append(f"pin_access stopped: {log.stopped}")
        return result
    if log.no_access:
        result.problems.append("DRT-0073 was printed, yet pin_access did not stop")
    if status != 0 or not log.ended:
        return result

    # Require at least one access point on every signal pin of every instance
    wanted = {(i.name, pin) for i in instances for pin in macro.signal_pins}
    for key in sorted(set(log.points) - wanted):
        result.problems.append(f"access points counted for {key[0]}/{key[1]}, which the sweep "
                               "did not place")
    for name, pin in sorted(wanted):
        count = log.points.get((name, pin))
        if count is None:
            result.problems.append(f"no count of access points for {name}/{pin}")
        elif count < 1:
            instance = by_name[name]
            result.misses.append(Miss(cell, pin, instance.orientation, instance.offset))
    return result


def sweep_cell(cell: str, lef: Path, site_lef: Path, folder: Path, *, tech_lef: Path,
               tracks: Path, openroad: str = "openroad") -> Result:
    """Place the cell at every offset and orientation and run OpenROAD's pin_access."""
    start = time.monotonic()
    try:
        site, site_width, row_height = read_site(site_lef)
        macro = read_macro(lef, cell)
        track_offset, pitch = met1_x_tracks(tracks)
        if not Path(tech_lef).is_file():
            raise SweepError(f"{tech_lef}: no such technology LEF")
        program = shutil.which(openroad)
        if program is None:
            raise SweepError(f"{openroad} not found on PATH")
        instances = placements(macro, site_width, row_height, track_offset, pitch)
    except SweepError as error:
        return Result(cell, problems=[str(error)], seconds=time.monotonic() - start)

    # Write the run folder and run OpenROAD in it
    folder.mkdir(parents=True, exist_ok=True)
    def_path = folder / f"{cell}.def"
    def_path.write_text(write_def(macro, instances, site, site_width, row_height))
    script = folder / "run.tcl"
    script.write_text(
        f"set tech_lef {{{Path(tech_lef).resolve()}}}\nset site_lef {{{Path(site_lef).resolve()}}}\n"
        f"set cell_lef {{{Path(lef).resolve()}}}\nset def_path {{{def_path.resolve()}}}\n"
        f"set tracks {{{Path(tracks).resolve()}}}\nsource {{{SCRIPT}}}\n")
    run = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                         stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    (folder / "openroad.log").write_text(run.stdout)
    result = judge(cell, macro, instances, parse_log(run.stdout), run.returncode)
    result.seconds = time.monotonic() - start
    return result


def row_cells(config: Path = CONFIG) -> list[str]:
    """The library's cells less its well tap, which has no signal pin."""
    from ulox.char.library import library_cells
    try:
        cells = library_cells(config)
    except ValueError as error:
        raise SweepError(str(error)) from None
    tap = library_tap(config)
    return [cell for cell in cells if cell != tap]


def library_tap(config: Path = CONFIG) -> str | None:
    """The library's well tap, if the configuration names one."""
    return tomllib.loads(Path(config).read_text()).get("library", {}).get("tap")


def report(result: Result) -> list[str]:
    head = f"pin-access: {result.cell}"
    if result.passed:
        return [f"{head}: pins {' '.join(result.pins)} reached in all {result.instances} "
                f"instances ({len(ORIENTATIONS)} orientations, OpenROAD's unique instances "
                f"{result.unique}), {result.seconds:.1f} s"]
    lines = [f"{head}: FAIL ({result.seconds:.1f} s)"]
    lines += [f"pin-access:   {miss}" for miss in result.misses]
    if result.misses and result.unique is not None:
        lines.append(f"pin-access:   (OpenROAD judges one instance of each of the {result.unique} "
                     f"classes it finds alike among the {result.instances})")
    lines += [f"pin-access:   {problem}" for problem in result.problems]
    return lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m ulox.pin_access")
    ap.add_argument("cells", nargs="*", help="cells to sweep (default: the row cells of "
                    "signoff/ulox.toml)")
    ap.add_argument("--lef-dir", type=Path, default=BUILD / "lef")
    ap.add_argument("--site-lef", type=Path, default=BUILD / "lef" / "site" / "ulox_7t.lef")
    ap.add_argument("--tech-lef", type=Path, default=kit_tech_lef())
    ap.add_argument("--tracks", type=Path, default=platform_tracks())
    ap.add_argument("--out", type=Path, default=BUILD / "pin_access")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = ap.parse_args(argv)
    try:
        cells = args.cells or row_cells()
    except (SweepError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"pin-access: {error}", file=sys.stderr)
        return 1
    print(f"pin-access: {len(cells)} cells, {len(ORIENTATIONS)} orientations at every met1 "
          f"offset, tracks from {args.tracks}")

    # Sweep the cells side by side, one OpenROAD a worker, and print each as it ends
    failed = []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = [pool.submit(sweep_cell, cell, args.lef_dir / f"{cell}.lef", args.site_lef,
                            args.out / cell, tech_lef=args.tech_lef, tracks=args.tracks)
                for cell in cells]
        for job in jobs:
            result = job.result()
            print("\n".join(report(result)), flush=True)
            if not result.passed:
                failed.append(result.cell)
    if failed:
        print(f"pin-access: FAIL in {len(failed)} of {len(cells)} cells: {' '.join(failed)}",
              file=sys.stderr)
        return 1
    print(f"pin-access: every signal pin of {len(cells)} cells reached")
    return 0


if __name__ == "__main__":
    sys.exit(main())
