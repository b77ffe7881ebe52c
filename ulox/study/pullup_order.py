# Series order of a two-stage stack, simulated both ways
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

from ulox.char import deck as decks
from ulox.char import logic
from ulox.char.library import limits_corners, run_all
from ulox.char.measure import MeasureError
from ulox.char.run import RunError

ROOT = Path(__file__).resolve().parent.parent.parent

# 50 ps full input ramps (a 20-80 % slew of 30 ps) into 10 fF
SLEW_NS = 0.03
LOAD_PF = 0.01

DEFAULTS = {
    "cell": "ulox_xor2_aoi_1",
    "inner": "P",
    "rail": "VPWR",
    "output": "Y",
    "function": "A ^ B",
}


class OrderError(ValueError):
    pass


def swap_series(text: str, cell: str, inner: str, rail: str, output: str) -> str:
    """The netlist with the stack through `inner` turned round: every device with a source or drain
    on `inner` has `rail` and `output` exchanged on its other diffusion terminal. Comment lines are
    left out, since they describe the source order."""
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    inside = False
    found = False
    moved = {rail: 0, output: 0}
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0].upper() in "XM" and len(words) >= 5:
            drain, source = words[1], words[3]
            if inner in (drain, source):
                position = 3 if drain == inner else 1
                other = words[position]
                if other in moved:
                    moved[other] += 1
                    words[position] = output if other == rail else rail
                    line = " ".join(words)
        out.append(line)
    if not found:
        raise OrderError(f"no .subckt {cell}")
    missing = [name for name, count in moved.items() if count == 0]
    if missing:
        raise OrderError(f"{cell}: no device joins {inner} to {' or '.join(missing)}")
    return "\n".join(out) + "\n"


def arc_delays(cell) -> dict[str, float]:
    """Delay of every arc at the single grid point, ps, keyed 'A rise, B=0: Y rise'."""
    found = {}
    for output in cell.outputs:
        for timing in output.timing:
            (state,) = timing.states
            side = ", ".join(f"{name}={level}" for name, level in state.items())
            positive = timing.sense == "positive_unate"
            for edge, table in (("rise", timing.cell_rise), ("fall", timing.cell_fall)):
                into = edge if positive else ("fall" if edge == "rise" else "rise")
                key = f"{timing.related_pin} {into}, {side}: {output.name} {edge}"
                found[key] = table.values[0][0] * 1000.0
    return found


def worst(delays: dict[str, float]) -> tuple[str, float]:
    """The slowest arc and its delay."""
    if not delays:
        raise OrderError("no arc to choose from")
    arc = max(delays, key=lambda name: delays[name])
    return arc, delays[arc]


def run(cdl: Path, cell: str, inner: str, rail: str, output: str, function: str,
        folder: Path) -> dict[tuple[str, str], dict[str, float]]:
    """Delays of both orders at every locked corner, keyed by (order, corner name)."""
    cdl = Path(cdl)
    if not cdl.is_file():
        raise OrderError(f"{cdl}: no such netlist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Write the turned-round netlist beside the runs
    swapped = folder / f"{cell}.swapped.cdl"
    header = (f"* Written by ulox.study.pullup_order from {cdl.name}: {rail} and {output} exchanged on "
              f"the devices of {inner}\n")
    swapped.write_text(header + swap_series(cdl.read_text(), cell, inner, rail, output))
    netlists = {"source": cdl, "swapped": swapped}

    # Build one deck for each order and corner, and run them side by side
    functions = {output: logic.parse(function)}
    jobs = {}
    for order, path in netlists.items():
        spec = decks.cell_spec(cell, path, functions)
        for corner in limits_corners():
            jobs[(order, corner.name)] = decks.build_deck(spec, corner, slews=(SLEW_NS,), loads=(LOAD_PF,))
    workers = len(os.sched_getaffinity(0))
    print(f"running {len(jobs)} ngspice decks in {folder} on {workers} workers")
    results = run_all([(deck, folder / f"{key[0]}_{key[1]}") for key, deck in jobs.items()], workers)
    return {key: arc_delays(cell) for key, (cell, _) in zip(jobs, results)}


def table(results: dict[tuple[str, str], dict[str, float]]) -> str:
    """A Markdown table: one row an arc, one column an order and corner, then the worst of each."""
    columns = sorted(results, key=lambda key: (key[1] != "tt_027C_1v80", key[1], key[0]))
    arcs = list(next(iter(results.values())))
    lines = ["| arc | " + " | ".join(f"{order} {corner}" for order, corner in columns) + " |",
             "|---|" + "---|" * len(columns)]
    for arc in arcs:
        lines.append(f"| {arc} | " + " | ".join(f"{results[key][arc]:.1f}" for key in columns) + " |")
    lines.append("| worst | " + " | ".join(f"{worst(results[key])[1]:.1f}" for key in columns) + " |")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Delays of a cell's stack in its source order and turned round")
    parser.add_argument("--cell", default=DEFAULTS["cell"])
    parser.add_argument("--cdl", type=Path, help="default cells/CELL/CELL.cdl")
    for name in ("inner", "rail", "output", "function"):
        parser.add_argument(f"--{name}", default=DEFAULTS[name])
    parser.add_argument("--folder", type=Path, help="default build/study/pullup_order/CELL")
    args = parser.parse_args(argv)
    cdl = args.cdl or ROOT / "cells" / args.cell / f"{args.cell}.cdl"
    folder = args.folder or ROOT / "build" / "study" / "pullup_order" / args.cell
    try:
        results = run(cdl, args.cell, args.inner, args.rail, args.output, args.function, folder)
    except (OrderError, decks.DeckError, RunError, MeasureError) as error:
        print(f"pullup_order: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: delays in ps, {SLEW_NS} ns slew (20-80 %), {LOAD_PF * 1000:g} fF")
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
