# Characterisation decks
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ulox import tech
from ulox.char import logic, model

# Supply ports by their kit names, with the rail each sits at
SUPPLY_RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}

# Input edges start this long after the operating point
EDGE_START_NS = 0.1

# Settling time after an input ramp: a fixed part, one more ramp, and a part for each fF of load.
# Every half period is checked for settling afterwards, so a window that is too short fails.
SETTLE_FIXED_NS = 1.0
SETTLE_NS_PER_FF = 0.1

# Output within this share of the supply of its rail at the end of each half period
SETTLED_SHARE = 0.02


class DeckError(ValueError):
    pass


@dataclass
class CellSpec:
    name: str
    netlist: Path
    ports: list[str]
    inputs: list[str]
    functions: dict[str, logic.Expr]
    supplies: list[str]
    drive: int = 1
    area: float = 0.0

    @property
    def outputs(self) -> list[str]:
        return list(self.functions)

    def groups(self) -> list[logic.ArcGroup]:
        found = []
        for output, expr in self.functions.items():
            found += logic.arc_groups(output, expr, self.inputs)
        return found


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Ports of CELL's .subckt line, with continuation lines."""
    path = Path(netlist)
    if not path.is_file():
        raise DeckError(f"{path}: no such netlist")
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise DeckError(f"{path}: no .subckt {cell}")


def cell_drive(cell: str) -> int:
    match = re.search(r"_(\d+)$", cell)
    return int(match.group(1)) if match else 1


def cell_spec(name: str, netlist: Path, functions: dict[str, logic.Expr], area: float = 0.0,
              drive: int | None = None) -> CellSpec:
    ports = subckt_ports(netlist, name)
    supplies = [port for port in ports if port in SUPPLY_RAILS]
    missing = [output for output in functions if output not in ports]
    if missing:
        raise DeckError(f"{name}: output {', '.join(missing)} is not a port of {netlist}")
    inputs = [port for port in ports if port not in supplies and port not in functions]
    used = set().union(*(logic.names(expr) for expr in functions.values())) if functions else set()
    unused = [port for port in inputs if port not in used]
    if unused:
        raise DeckError(f"{name}: port {', '.join(unused)} is neither a supply nor read by any function")
    return CellSpec(name, Path(netlist), ports, inputs, functions, supplies,
                    drive if drive is not None else cell_drive(name), area)


@dataclass
class Job:
    """One analysis of the deck and the file it writes."""
    kind: str                       # leakage or edge
    output_file: str
    line: int = 0                   # deck line of the job's first command
    state: dict[str, int] = field(default_factory=dict)
    pin: str = ""                   # the switching input of an edge job
    slew_index: int = 0
    load_index: int = 0
    slew_ns: float = 0.0
    load_pf: float = 0.0
    half_ns: float = 0.0
    stop_ns: float = 0.0


@dataclass
class Deck:
    name: str
    cell: CellSpec
    corner: model.Corner
    text: str
    jobs: list[Job]
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    step_ns: float


def ramp_ns(slew_ns: float) -> float:
    """Full 0-100 % time of a straight ramp whose 20-80 % time is slew_ns."""
    return slew_ns / ((model.SLEW_UPPER_PCT - model.SLEW_LOWER_PCT) / 100.0)


def half_period_ns(slew_ns: float, load_pf: float) -> float:
    ramp = ramp_ns(slew_ns)
    return 2 * ramp + SETTLE_FIXED_NS + SETTLE_NS_PER_FF * load_pf * 1000.0


def _node(port: str) -> str:
    return port.lower()


def models_file() -> Path:
    return tech.pdk_path() / "libs.tech" / "combined" / "sky130.lib.spice"


def _num(value: float) -> str:
    return f"{value:.6g}"


def build_deck(cell: CellSpec, corner: model.Corner, step_ns: float = model.STEP_NS,
               slews: tuple[float, ...] = model.SLEWS_NS, loads: tuple[float, ...] | None = None,
               points: list[tuple[int, int]] | None = None, gmin: float = model.LEAKAGE_GMIN) -> Deck:
    """The deck of one cell at one corner: leakage in every state, then every edge at every point.

    points narrows the grid to (slew index, load index) pairs, for tests; the library never does.
    """
    if loads is None:
        loads = model.loads_pf(cell.drive)
    models = models_file()
    if not models.is_file():
        raise DeckError(f"{models}: the kit's model file is missing")
    vdd = corner.vdd
    name = f"{cell.name}.{corner.name}"
    lines: list[str] = []
    jobs: list[Job] = []

    def add(text: str = "") -> None:
        lines.append(text)

    # Circuit
    add(f"* ulox.char: {cell.name} at {corner.name} ({corner.process}, {_num(vdd)} V, {_num(corner.temp)} C)")
    add(f".lib {models} {corner.process}")
    add(f".include {Path(cell.netlist).resolve()}")
    add(f".temp {_num(corner.temp)}")
    add(f".option gmin={gmin:g}")
    add(f"xdut {' '.join(_node(port) for port in cell.ports)} {cell.name}")
    for port in cell.supplies:
        level = vdd if SUPPLY_RAILS[port] == "vdd" else 0.0
        add(f"vs_{_node(port)} {_node(port)} 0 {_num(level)}")
    for port in cell.inputs:
        add(f"vi_{_node(port)} {_node(port)} 0 pulse(0 0 0 1n 1n 1n 2n)")
    for port in cell.outputs:
        add(f"cl_{_node(port)} {_node(port)} 0 1f")

    add(".control")
    add("set wr_singlescale")
    add("set wr_vecnames")
    supply_vectors = " ".join(f"i(vs_{_node(port)})" for port in cell.supplies)

    # Leakage in every input state
    for number, state in enumerate(logic.states(cell.inputs)):
        job = Job("leakage", f"leak_{number}.txt", state=state)
        add(f"echo @@job {len(jobs)}")
        job.line = len(lines)
        for port, level in state.items():
            value = _num(vdd * level)
            add(f"alter @vi_{_node(port)}[pulse] = [ {value} {value} 0 1n 1n 1n 2n ]")
        add("op")
        add(f"wrdata {job.output_file} {supply_vectors}")
        add("destroy all")
        jobs.append(job)

    # Edges of every arc group's side states at every grid point
    grid = points if points is not None else [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    edge_runs = []
    for group in cell.groups():
        for side in group.states:
            key = (group.related_pin, tuple(sorted(side.items())))
            if key not in edge_runs:
                edge_runs.append(key)
    for pin, side_items in edge_runs:
        side = dict(side_items)
        for slew_index, load_index in grid:
            slew, load = slews[slew_index], loads[load_index]
            half = half_period_ns(slew, load)
            ramp = ramp_ns(slew)
            stop = EDGE_START_NS + 2 * half
            tag = f"{pin}_{''.join(str(side[k]) for k in sorted(side))}_{slew_index}_{load_index}"
            job = Job("edge", f"edge_{tag}.txt", state=side, pin=pin, slew_index=slew_index,
                      load_index=load_index, slew_ns=slew, load_pf=load, half_ns=half, stop_ns=stop)
            add(f"echo @@job {len(jobs)}")
            job.line = len(lines)
            for port in cell.inputs:
                if port == pin:
                    add(f"alter @vi_{_node(port)}[pulse] = [ 0 {_num(vdd)} {_num(EDGE_START_NS)}n "
                        f"{_num(ramp)}n {_num(ramp)}n {_num(half - ramp)}n {_num(2 * half)}n ]")
                else:
                    value = _num(vdd * side[port])
                    add(f"alter @vi_{_node(port)}[pulse] = [ {value} {value} 0 1n 1n 1n 2n ]")
            for port in cell.outputs:
                add(f"alter cl_{_node(port)} = {_num(load * 1000)}f")
            add(f"tran {_num(step_ns)}n {_num(stop)}n 0 {_num(step_ns)}n")
            vectors = [f"v({_node(pin)})"] + [f"v({_node(port)})" for port in cell.outputs]
            vectors += [f"i(vi_{_node(pin)})"] + [f"i(vs_{_node(port)})" for port in cell.supplies]
            add(f"wrdata {job.output_file} {' '.join(vectors)}")
            add("destroy all")
            jobs.append(job)

    add("echo @@end")
    add("quit")
    add(".endc")
    add(".end")
    return Deck(name, cell, corner, "\n".join(lines) + "\n", jobs, tuple(slews), tuple(loads), step_ns)
