# From ngspice waveforms to Liberty tables
from __future__ import annotations

from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from ulox.char import deck as decks
from ulox.char import logic, measure, model
from ulox.char.measure import MeasureError

NS = 1e-9
PF = 1e-12


@dataclass
class EdgeFigures:
    """What one input edge gives, in ns, pJ and pF."""
    delay: float
    slew: float
    energy: float
    capacitance: float


def read_op(path: Path, names: list[str]) -> dict[str, float]:
    """Values of an operating point that wrdata wrote (its first column is a placeholder scale)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 2:
        raise MeasureError(f"{path}: expected a header and one row, found {len(rows)} lines")
    header, values = rows
    if len(values) != len(header):
        raise MeasureError(f"{path}: {len(values)} values for {len(header)} names")
    found = {}
    for name in names:
        if name not in header[1:]:
            raise MeasureError(f"{path}: no column {name}")
        try:
            value = float(values[header.index(name, 1)])
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"{path}: {name} is not finite")
        found[name] = value
    return found


@contextmanager
def at_job(deck: decks.Deck, job: decks.Job):
    """Names the deck and the line of the job in any failed measure."""
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{deck.name}.sp:line {job.line}: {error}") from error


def supply_volts(cell: decks.CellSpec, vdd: float) -> dict[str, float]:
    return {f"i(vs_{port.lower()})": vdd if decks.SUPPLY_RAILS[port] == "vdd" else 0.0
            for port in cell.supplies}


def leakage_nw(deck: decks.Deck, folder: Path) -> dict[tuple, float]:
    """Leakage power of every input state, nW, keyed by the state's items."""
    volts = supply_volts(deck.cell, deck.corner.vdd)
    found = {}
    for job in deck.jobs:
        if job.kind != "leakage":
            continue
        with at_job(deck, job):
            currents = read_op(folder / job.output_file, list(volts))
        power = sum(-volts[name] * current for name, current in currents.items())
        found[tuple(sorted(job.state.items()))] = power * 1e9
    return found


def edge_figures(deck: decks.Deck, job: decks.Job, folder: Path, output: str, output_rises_first: bool,
                 leakage: dict[tuple, float]) -> tuple[EdgeFigures, EdgeFigures]:
    """Figures of the input's rising and then falling edge, as the output follows with the given sense."""
    vdd = deck.corner.vdd
    cell = deck.cell
    pin_vector = f"v({job.pin.lower()})"
    out_vector = f"v({output.lower()})"
    source_vector = f"i(vi_{job.pin.lower()})"
    volts = supply_volts(cell, vdd)
    path = folder / job.output_file
    data = measure.read_wrdata(path, [pin_vector, out_vector, source_vector, *volts])
    time = data["time"]
    measure.require_run_end(time, job.stop_ns * NS, str(path))

    figures = []
    for half in (0, 1):
        in_rising = half == 0
        out_rising = output_rises_first if in_rising else not output_rises_first
        start = (decks.EDGE_START_NS + half * job.half_ns) * NS
        end = min((decks.EDGE_START_NS + (half + 1) * job.half_ns) * NS, time[-1])
        what = f"{path}: {output} after the {'rising' if in_rising else 'falling'} edge of {job.pin}"
        measure.require_settled(time, data[out_vector], vdd if out_rising else 0.0,
                                decks.SETTLED_SHARE * vdd, end, what)
        delay = measure.delay(time, data[pin_vector], data[out_vector], vdd, in_rising, out_rising,
                              start, model.DELAY_THRESHOLD_PCT)
        slew = measure.slew(time, data[out_vector], vdd, out_rising, start,
                            model.SLEW_LOWER_PCT, model.SLEW_UPPER_PCT)

        # Internal energy: from the supplies, less leakage and less the load's C*V^2 on a rising output
        after = dict(job.state)
        after[job.pin] = 1 if in_rising else 0
        leak_w = leakage[tuple(sorted(after.items()))] * 1e-9
        energy = measure.supply_energy(time, {name: data[name] for name in volts}, volts, start, end)
        energy -= leak_w * (end - start)
        if out_rising:
            energy -= job.load_pf * PF * vdd * vdd

        # Pin capacitance: charge the input's source moves over the swing
        charge = measure.charge(time, data[source_vector], start, end)
        capacitance = abs(charge) / vdd
        figures.append(EdgeFigures(delay / NS, slew / NS, energy / PF, capacitance / PF))
    return figures[0], figures[1]


def slowest(values: list[float]) -> float:
    """The slowest of several side states' figures."""
    if not values:
        raise MeasureError("no side state to choose from")
    return max(values)


def _table(deck: decks.Deck, values: dict[tuple[int, int], float]) -> model.Table:
    """A table over the grid points the deck ran; they must fill a rectangle of the grid."""
    rows_run = sorted({i for i, _ in values})
    columns_run = sorted({j for _, j in values})
    rows = []
    for i in rows_run:
        row = []
        for j in columns_run:
            if (i, j) not in values:
                raise MeasureError(f"{deck.name}: no value at slew {deck.slews[i]} ns, load {deck.loads[j]} pF")
            row.append(values[(i, j)])
        rows.append(row)
    return model.Table(tuple(deck.slews[i] for i in rows_run), tuple(deck.loads[j] for j in columns_run), rows)


def characterise(deck: decks.Deck, folder: Path, pg_pins: list[model.PgPin]) -> model.Cell:
    """The cell's Liberty figures from a finished run of its deck."""
    cell = deck.cell
    leakage = leakage_nw(deck, folder)
    edges = {}
    for job in deck.jobs:
        if job.kind == "edge":
            edges[(job.pin, tuple(sorted(job.state.items())), job.slew_index, job.load_index)] = job

    outputs = []
    capacitances: dict[str, list[tuple[float, float]]] = {pin: [] for pin in cell.inputs}
    points = sorted({(job.slew_index, job.load_index) for job in edges.values()})
    reference = (model.SPECIFY_SLEW_ENTRY, model.SPECIFY_LOAD_ENTRY)
    capacitance_point = reference if reference in points else points[0] if points else None
    for output, expr in cell.functions.items():
        pin_out = model.OutputPin(output, logic.liberty_text(expr), max(deck.loads))
        for group in logic.arc_groups(output, expr, cell.inputs):
            positive = group.sense == "positive_unate"
            tables = {name: {} for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                            "rise_power", "fall_power")}
            for point in points:
                candidates = {name: [] for name in tables}
                for side in group.states:
                    job = edges[(group.related_pin, tuple(sorted(side.items())), *point)]
                    with at_job(deck, job):
                        rising_in, falling_in = edge_figures(deck, job, folder, output, positive, leakage)
                    out_rise, out_fall = (rising_in, falling_in) if positive else (falling_in, rising_in)
                    candidates["cell_rise"].append(out_rise.delay)
                    candidates["cell_fall"].append(out_fall.delay)
                    candidates["rise_transition"].append(out_rise.slew)
                    candidates["fall_transition"].append(out_fall.slew)
                    candidates["rise_power"].append(out_rise.energy)
                    candidates["fall_power"].append(out_fall.energy)
                    if point == capacitance_point:
                        capacitances[group.related_pin].append((rising_in.capacitance, falling_in.capacitance))
                for name in tables:
                    tables[name][point] = slowest(candidates[name])
            made = {name: _table(deck, values) for name, values in tables.items()}
            pin_out.timing.append(model.Timing(
                group.related_pin, group.sense, group.when, group.sdf_cond, made["cell_rise"],
                made["cell_fall"], made["rise_transition"], made["fall_transition"], list(group.states)))
            pin_out.power.append(model.Power(group.related_pin, group.when, made["rise_power"],
                                             made["fall_power"]))
        outputs.append(pin_out)

    inputs = []
    for pin in cell.inputs:
        if not capacitances[pin]:
            raise MeasureError(f"{deck.name}: no edge of {pin} to measure its capacitance on")
        rise = max(value for value, _ in capacitances[pin])
        fall = max(value for _, value in capacitances[pin])
        inputs.append(model.InputPin(pin, rise, fall))

    if not cell.inputs:
        return model.Cell(cell.name, cell.area, pg_pins, inputs, outputs, [], leakage[()])
    states = [model.Leakage(logic.when_text(dict(key)), value) for key, value in leakage.items()]
    return model.Cell(cell.name, cell.area, pg_pins, inputs, outputs, states)
