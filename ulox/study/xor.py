# XOR2 and XNOR2 study bench
from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ulox.char import logic, measure, model
from ulox.char.characterise import read_op
from ulox.char.deck import SUPPLY_RAILS, subckt_ports
from ulox.char.measure import MeasureError
from ulox.char.run import RunError, check_markers, run_spice
from ulox.study.cells import StudyCell, StudyError, study_cells
from ulox.study.inverter import FAST_EDGE_NS, LOAD_FF, RAIL_SHARE, SLOW_EDGE_NS

NS = 1e-9

# First input edge, settling time after each edge (the rail check fails a window that is too short)
START_NS = 0.2
SETTLE_NS = 4.0

# The characteriser's print step, which also bounds the internal step
STEP_NS = model.STEP_NS

# Leakage and every other analysis at the characteriser's gmin
GMIN = model.LEAKAGE_GMIN

# Energy cases: (name, load in fF, edge in ns)
CASES = (("E_10fF", LOAD_FF, FAST_EDGE_NS), ("E_noload", 0.0, FAST_EDGE_NS),
         ("E_10fF_1ns", LOAD_FF, SLOW_EDGE_NS))


@dataclass(frozen=True)
class Run:
    """One input cycle of the switching pin with the other input held at side."""
    pin: str
    side: int
    load_ff: float
    edge_ns: float

    @property
    def half_ns(self) -> float:
        return self.edge_ns + SETTLE_NS

    @property
    def stop_ns(self) -> float:
        return START_NS + 2 * self.half_ns


@dataclass(frozen=True)
class Placed:
    """A cell's copy in the deck: its index names its nodes and sources."""
    index: int
    cell: StudyCell
    ports: tuple[str, ...]

    def node(self, port: str) -> str:
        return f"c{self.index}_{port.lower()}"

    def source(self, port: str) -> str:
        return f"v{self.index}_{port.lower()}"

    @property
    def supplies(self) -> list[str]:
        return [port for port in self.ports if port in SUPPLY_RAILS]


def other(cell: StudyCell, pin: str) -> str:
    (found,) = [name for name in cell.inputs if name != pin]
    return found


def runs(inputs: tuple[str, ...]) -> list[Run]:
    return [Run(pin, side, load, edge) for pin in inputs for side in (0, 1) for _, load, edge in CASES]


def place(cells: list[StudyCell], netlist: Path) -> list[Placed]:
    placed = []
    for index, cell in enumerate(cells):
        ports = tuple(subckt_ports(netlist, cell.name))
        expected = set(cell.inputs) | {cell.output} | set(SUPPLY_RAILS)
        if set(ports) != expected:
            raise StudyError(f"{netlist}: {cell.name} has ports {' '.join(ports)}, where "
                             f"{' '.join(sorted(expected))} are expected")
        placed.append(Placed(index, cell, ports))
    return placed


def deck_text(header: Path, netlist: Path, placed: list[Placed], vdd: float,
              all_runs: list[Run]) -> tuple[str, list[int]]:
    """The session's deck and the line of each job's marker: the leakage states, then the runs."""
    lines = [f"* Ulox study bench: {', '.join(item.cell.name for item in placed)}",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f".option gmin={GMIN:g}"]
    for item in placed:
        lines.append(f"x{item.index} {' '.join(item.node(port) for port in item.ports)} {item.cell.name}")
        for port in item.supplies:
            level = vdd if SUPPLY_RAILS[port] == "vdd" else 0.0
            lines.append(f"{item.source(port)} {item.node(port)} 0 {level:g}")
        for pin in item.cell.inputs:
            lines.append(f"{item.source(pin)} {item.node(pin)} 0 pulse(0 0 0 1n 1n 1n 2n)")
        lines.append(f"cl{item.index} {item.node(item.cell.output)} 0 1f")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    markers = []
    job = 0

    # Leakage in every input state, the same state in every cell
    inputs = placed[0].cell.inputs
    for number, state in enumerate(logic.states(list(inputs))):
        lines.append(f"echo @@job {job}")
        markers.append(len(lines))
        job += 1
        for item in placed:
            for pin in item.cell.inputs:
                value = f"{vdd * state[pin]:g}"
                lines.append(f"alter @{item.source(pin)}[pulse] = [ {value} {value} 0 1n 1n 1n 2n ]")
        lines.append("op")
        vectors = [f"i({item.source(port)})" for item in placed for port in item.supplies]
        lines.append(f"wrdata leak_{number}.txt {' '.join(vectors)}")
        lines.append("destroy all")

    # One input cycle a run
    for number, run in enumerate(all_runs):
        lines.append(f"echo @@job {job}")
        markers.append(len(lines))
        job += 1
        width = run.half_ns - run.edge_ns
        vectors = []
        for item in placed:
            side_pin = other(item.cell, run.pin)
            lines.append(f"alter @{item.source(run.pin)}[pulse] = [ 0 {vdd:g} {START_NS:g}n {run.edge_ns:g}n "
                         f"{run.edge_ns:g}n {width:.6g}n {2 * run.half_ns:.6g}n ]")
            level = f"{vdd * run.side:g}"
            lines.append(f"alter @{item.source(side_pin)}[pulse] = [ {level} {level} 0 1n 1n 1n 2n ]")
            lines.append(f"alter cl{item.index} = {run.load_ff:g}f")
            vectors += [f"v({item.node(run.pin)})", f"v({item.node(item.cell.output)})",
                        f"i({item.source('VPWR')})", f"i({item.source(run.pin)})"]
        lines.append(f"tran {STEP_NS:g}n {run.stop_ns:.6g}n 0 {STEP_NS:g}n")
        lines.append(f"wrdata run_{number}.txt {' '.join(vectors)}")
        lines.append("destroy all")
    lines += ["echo @@end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", markers


@dataclass(frozen=True)
class Cycle:
    """What one cell gives in one run: delays of the rising and the falling input edge in ps,
    energy in fJ, and the input's charge over each half in fC."""
    delay_rise_ps: float
    delay_fall_ps: float
    energy_fj: float
    charge_rise_fc: float
    charge_fall_fc: float


def cycle(data: dict[str, list[float]], item: Placed, run: Run, vdd: float, where: str) -> Cycle:
    """The figures of one cell in one run, after checking its output at a rail before each edge."""
    cell = item.cell
    time = data["time"]
    v_in = data[f"v({item.node(run.pin)})"]
    v_out = data[f"v({item.node(cell.output)})"]
    start = START_NS * NS
    middle = (START_NS + run.half_ns) * NS
    end = run.stop_ns * NS
    measure.require_run_end(time, end, where)
    end = min(end, time[-1])
    side_pin = other(cell, run.pin)
    low = cell.level({run.pin: 0, side_pin: run.side})
    high = cell.level({run.pin: 1, side_pin: run.side})
    if low == high:
        raise StudyError(f"{cell.name}: {cell.output} does not follow {run.pin} with {side_pin} = {run.side}")

    # Output at its rail before the rising edge, before the falling edge and at the cycle's end
    for at, level, what in ((start, low, "before the rising edge"), (middle, high, "before the falling edge"),
                            (end, low, "at the end of the cycle")):
        measure.require_settled(time, v_out, vdd * level, RAIL_SHARE * vdd, at,
                                f"{where}: {cell.name} {cell.output} {what} of {run.pin} ({side_pin} = {run.side})")
    rise = measure.delay(time, v_in, v_out, vdd, True, bool(high), start)
    fall = measure.delay(time, v_in, v_out, vdd, False, bool(low), middle)
    charge = measure.charge(time, data[f"i({item.source('VPWR')})"], start, end)
    charge_rise = measure.charge(time, data[f"i({item.source(run.pin)})"], start, middle)
    charge_fall = measure.charge(time, data[f"i({item.source(run.pin)})"], middle, end)
    return Cycle(rise / 1e-12, fall / 1e-12, vdd * charge * 1e15, charge_rise * 1e15, charge_fall * 1e15)


def leakage_pw(path: Path, placed: list[Placed], vdd: float) -> dict[str, float]:
    """Leakage power of each cell in one state, pW: the power that its supplies deliver."""
    names = [f"i({item.source(port)})" for item in placed for port in item.supplies]
    currents = read_op(path, names)
    found = {}
    for item in placed:
        power = 0.0
        for port in item.supplies:
            level = vdd if SUPPLY_RAILS[port] == "vdd" else 0.0
            power -= level * currents[f"i({item.source(port)})"]
        found[item.cell.name] = power * 1e12
    return found


def arc_name(pin: str, rising: bool, side_pin: str, side: int) -> str:
    return f"{pin.lower()}_{'rise' if rising else 'fall'}_{side_pin.lower()}{side}"


def state_name(state: dict[str, int]) -> str:
    return "".join(f"{pin.lower()}{level}" for pin, level in state.items())


def cell_figures(item: Placed, cycles: dict[Run, Cycle], leakage: dict[str, float], vdd: float) -> dict[str, float]:
    """The printed figures of one cell, without the cell's name."""
    cell = item.cell
    found: dict[str, float] = {}
    fast_delays = []
    energies_10 = []
    capacitances: dict[str, list[float]] = {pin: [] for pin in cell.inputs}
    for pin in cell.inputs:
        side_pin = other(cell, pin)
        for side in (0, 1):
            by_case = {name: cycles[Run(pin, side, load, edge)] for name, load, edge in CASES}
            for rising in (True, False):
                arc = arc_name(pin, rising, side_pin, side)
                fast = by_case["E_10fF"].delay_rise_ps if rising else by_case["E_10fF"].delay_fall_ps
                slow = by_case["E_10fF_1ns"].delay_rise_ps if rising else by_case["E_10fF_1ns"].delay_fall_ps
                found[f"{arc}_delay_ps"] = fast
                found[f"{arc}_delay_1ns_ps"] = slow
                fast_delays.append(fast)
            case = f"{pin.lower()}_{side_pin.lower()}{side}"
            for name, _, _ in CASES:
                found[f"{case}_{name}_fJ"] = by_case[name].energy_fj
            found[f"{case}_short_circuit_fJ"] = by_case["E_10fF_1ns"].energy_fj - by_case["E_10fF"].energy_fj
            energies_10.append(by_case["E_10fF"].energy_fj)
            fast = by_case["E_10fF"]
            capacitances[pin] += [abs(fast.charge_rise_fc) / vdd, abs(fast.charge_fall_fc) / vdd]
    for pin in cell.inputs:
        found[f"cin_{pin.lower()}_fF"] = max(capacitances[pin])
    for state_key, value in leakage.items():
        found[f"leak_{state_key}_pW"] = value
    found["worst_arc_ps"] = max(fast_delays)
    found["energy_mean_fJ"] = sum(energies_10) / len(energies_10)
    found["leak_mean_pW"] = sum(leakage.values()) / len(leakage)
    return found


def run_bench(header: Path, netlist: Path, folder: Path, vdd: float,
              cells: list[StudyCell]) -> tuple[dict[str, float], float]:
    """Runs the session in folder; returns every figure by its printed name, and ngspice's CPU seconds."""
    if not cells:
        raise StudyError("no cell to study")
    inputs = cells[0].inputs
    if any(cell.inputs != inputs for cell in cells):
        raise StudyError("the study's cells do not share their input names")
    placed = place(cells, Path(netlist))
    all_runs = runs(inputs)
    text, markers = deck_text(Path(header), Path(netlist), placed, vdd, all_runs)
    deck_path, log, cpu = run_spice(Path(folder), "study", text)
    check_markers(markers, deck_path, log)

    # Leakage of every state
    states = logic.states(list(inputs))
    leakage: dict[str, dict[str, float]] = {item.cell.name: {} for item in placed}
    for number, state in enumerate(states):
        for name, value in leakage_pw(Path(folder) / f"leak_{number}.txt", placed, vdd).items():
            leakage[name][state_name(state)] = value

    # Every run
    cycles: dict[str, dict[Run, Cycle]] = {item.cell.name: {} for item in placed}
    for number, run in enumerate(all_runs):
        path = Path(folder) / f"run_{number}.txt"
        names = []
        for item in placed:
            names += [f"v({item.node(run.pin)})", f"v({item.node(item.cell.output)})",
                      f"i({item.source('VPWR')})", f"i({item.source(run.pin)})"]
        data = measure.read_wrdata(path, names)
        for item in placed:
            cycles[item.cell.name][run] = cycle(data, item, run, vdd, str(path))

    found = {"supply_V": vdd, "load_fF": LOAD_FF, "fast_edge_ps": FAST_EDGE_NS * 1000,
             "slow_edge_ps": SLOW_EDGE_NS * 1000}
    for item in placed:
        name = item.cell.name
        for key, value in cell_figures(item, cycles[name], leakage[name], vdd).items():
            found[f"{name}_{key}"] = value
    return found, cpu


def main() -> int:
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd_text = os.environ["SIGNOFF_VDD"]
    except KeyError as missing:
        print(f"study: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 1
    try:
        vdd = float(vdd_text)
        cells = study_cells()
        print(f"study: corner {os.environ.get('SIGNOFF_CORNER', '?')}, {vdd:g} V; cells "
              f"{', '.join(cell.name for cell in cells)}")
        found, cpu = run_bench(header, netlist, folder, vdd, cells)
    except (MeasureError, RunError, StudyError, OSError, ValueError) as error:
        print(f"study: failed: {error}", file=sys.stderr)
        return 1
    print(f"study: one ngspice session, {len(runs(cells[0].inputs))} transients and "
          f"{2 ** len(cells[0].inputs)} operating points, {cpu:.1f} CPU s")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
