# Inverter energy bench
from __future__ import annotations

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ulox.char import measure
from ulox.char.deck import SUPPLY_RAILS, subckt_ports
from ulox.char.measure import MeasureError
from ulox.char.run import RunError, check_markers, run_spice

CELL = "ulox_inv_1"

# The bench sets its own supplies at every corner, whatever the corner's vdd
SUPPLIES_V = (1.8, 1.2)

# Full 0-100 % input edges, and the load of the reference case
FAST_EDGE_NS = 0.05
SLOW_EDGE_NS = 1.0
LOAD_FF = 10.0

# First input edge, settling time after each edge, and the print step
START_NS = 0.5
SETTLE_NS = 5.0
STEP_NS = 0.001

# Output within this share of the supply of a rail before every edge
RAIL_SHARE = 0.01

# Published values of the inverter case ("Power: Dynamic, Short-Circuit and Leakage", sections
# "Dynamic Energy: C·V² per Cycle" and "Short-Circuit Current During an Edge"), printed, not judged
PUBLISHED_FJ = {
    "pub_E_10fF_1v8_fJ": 38.3,
    "pub_E_noload_1v8_fJ": 3.9,
    "pub_E_10fF_1ns_1v8_fJ": 43.3,
    "pub_E_10fF_1v2_fJ": 17.2,
    "pub_E_noload_1v2_fJ": 1.9,
    "pub_E_10fF_1ns_1v2_fJ": 16.4,
}


@dataclass(frozen=True)
class Case:
    supply: float
    load_ff: float
    edge_ns: float

    @property
    def half_ns(self) -> float:
        return self.edge_ns + SETTLE_NS

    @property
    def stop_ns(self) -> float:
        return START_NS + 2 * self.half_ns


def cases() -> list[Case]:
    """Each supply: 10 fF, 20 fF and no load with fast edges, and 10 fF with slow edges."""
    found = []
    for supply in SUPPLIES_V:
        for load, edge in ((LOAD_FF, FAST_EDGE_NS), (2 * LOAD_FF, FAST_EDGE_NS), (0.0, FAST_EDGE_NS),
                           (LOAD_FF, SLOW_EDGE_NS)):
            found.append(Case(supply, load, edge))
    return found


def supply_tag(supply: float) -> str:
    centivolts = round(supply * 100)
    return f"{centivolts // 100}v{centivolts % 100 // 10}"


def deck_text(header: Path, netlist: Path, runs: list[Case]) -> tuple[str, list[int]]:
    """The bench deck and the line of each run's marker."""
    ports = subckt_ports(netlist, CELL)
    lines = [
        f"* Ulox inverter energy bench: {CELL}, one input cycle a run",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f"xdut {' '.join(port.lower() for port in ports)} {CELL}",
    ]
    for port in ports:
        if port in SUPPLY_RAILS:
            lines.append(f"vs_{port.lower()} {port.lower()} 0 0")
    lines += ["vin a 0 pulse(0 0 0 1n 1n 1n 2n)", "cl y 0 1f", ".control", "set wr_singlescale",
              "set wr_vecnames"]
    markers = []
    for number, case in enumerate(runs):
        lines.append(f"echo @@job {number}")
        markers.append(len(lines))
        for port in ports:
            if SUPPLY_RAILS.get(port) == "vdd":
                lines.append(f"alter vs_{port.lower()} = {case.supply}")
        width = case.half_ns - case.edge_ns
        lines.append(f"alter @vin[pulse] = [ 0 {case.supply} {START_NS}n {case.edge_ns}n {case.edge_ns}n "
                     f"{width:.6g}n {2 * case.half_ns:.6g}n ]")
        lines.append(f"alter cl = {case.load_ff:g}f")
        lines.append(f"tran {STEP_NS}n {case.stop_ns:.6g}n 0 {STEP_NS}n")
        lines.append(f"wrdata run_{number}.txt v(a) v(y) i(vs_vpwr)")
        lines.append("destroy all")
    lines += ["echo @@end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", markers


def cycle_energy_fj(path: Path, case: Case) -> float:
    """Supply voltage times the charge drawn from VPWR over one whole input cycle, in fJ."""
    data = measure.read_wrdata(path, ["v(a)", "v(y)", "i(vs_vpwr)"])
    time, output = data["time"], data["v(y)"]
    start = START_NS * 1e-9
    middle = (START_NS + case.half_ns) * 1e-9
    measure.require_run_end(time, case.stop_ns * 1e-9, str(path))
    end = min(case.stop_ns * 1e-9, time[-1])

    # Output at a rail before each input edge and at the end of the cycle
    for at, level, what in ((start, case.supply, "before the rising edge"),
                            (middle, 0.0, "before the falling edge"),
                            (end, case.supply, "at the end of the cycle")):
        measure.require_settled(time, output, level, RAIL_SHARE * case.supply, at, f"{path}: y {what}")

    charge = measure.charge(time, data["i(vs_vpwr)"], start, end)
    return case.supply * charge * 1e15


def figures(energies: dict[Case, float]) -> dict[str, float]:
    """The printed figures of every supply, in fJ."""
    found = {}
    for supply in SUPPLIES_V:
        tag = supply_tag(supply)
        fast_10 = energies[Case(supply, LOAD_FF, FAST_EDGE_NS)]
        fast_20 = energies[Case(supply, 2 * LOAD_FF, FAST_EDGE_NS)]
        no_load = energies[Case(supply, 0.0, FAST_EDGE_NS)]
        slow_10 = energies[Case(supply, LOAD_FF, SLOW_EDGE_NS)]
        found[f"inv_dE_{tag}_fJ"] = fast_20 - fast_10
        found[f"inv_E_10fF_{tag}_fJ"] = fast_10
        found[f"inv_E_20fF_{tag}_fJ"] = fast_20
        found[f"inv_E_noload_{tag}_fJ"] = no_load
        found[f"inv_E_10fF_1ns_{tag}_fJ"] = slow_10
        found[f"inv_short_circuit_{tag}_fJ"] = slow_10 - fast_10
    return found


def run_bench(header: Path, netlist: Path, folder: Path) -> dict[str, float]:
    """Runs every case in one ngspice session in folder and returns the figures."""
    runs = cases()
    text, markers = deck_text(Path(header), Path(netlist), runs)
    deck_path, log, _ = run_spice(Path(folder), "inverter", text)
    check_markers(markers, deck_path, log)
    energies = {case: cycle_energy_fj(Path(folder) / f"run_{number}.txt", case)
                for number, case in enumerate(runs)}
    return figures(energies)


def main() -> int:
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"inverter: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 1
    print(f"inverter: corner {os.environ.get('SIGNOFF_CORNER', '?')}, supplies "
          f"{', '.join(f'{supply} V' for supply in SUPPLIES_V)}")
    try:
        found = run_bench(header, netlist, folder)
    except (MeasureError, RunError, OSError, ValueError) as error:
        print(f"inverter: failed: {error}", file=sys.stderr)
        return 1
    for name, value in {**found, **PUBLISHED_FJ}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
