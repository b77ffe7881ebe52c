# Characteriser figures from synthetic runs
from pathlib import Path

import pytest

from ulox.char import deck as decks
from ulox.char import logic, model
from ulox.char.characterise import _table, characterise, edge_figures, leakage_nw, supply_volts
from ulox.char.measure import MeasureError
from waveforms import pwl

CASES = Path("tests/cases/char")
KIT_XOR2 = Path("tests/fixtures/kit_xor2/sky130_fd_sc_hd__xor2_1.spice")
TT = model.Corner("tt_027C_1v80", "tt", 1.8, 27)
VDD = TT.vdd
LEAKAGE_NW = 1.0


def inverter_deck(points=((0, 0),), loads=None):
    spec = decks.cell_spec("ulox_inv_1", CASES / "inverter.spice", {"Y": logic.parse("~A")}, 1.0)
    return decks.build_deck(spec, TT, points=list(points), loads=loads)


def xor2_deck():
    spec = decks.cell_spec("sky130_fd_sc_hd__xor2_1", KIT_XOR2, {"X": logic.parse("A ^ B")}, 8.7584)
    return decks.build_deck(spec, TT, points=[(0, 0)])


def write_leakage(deck, folder):
    """Every leakage state draws LEAKAGE_NW from VPWR."""
    names = list(supply_volts(deck.cell, VDD))
    values = [-LEAKAGE_NW * 1e-9 / VDD if name == "i(vs_vpwr)" else 0.0 for name in names]
    for job in deck.jobs:
        if job.kind == "leakage":
            (folder / job.output_file).write_text(
                f" a {' '.join(names)}\n 0 {' '.join(f'{value:.9e}' for value in values)}\n")


def write_edge(deck, job, folder, output, rises_first, levels=None, last_ns=None,
               capacitance_ff=(2.0, 2.0), after_stop=None):
    """One edge run: the input rises and falls, the output follows to levels (V) after each edge.

    The input's source moves capacitance_ff times the supply on each edge. No supply current
    flows up to the stop. Rows past it take the output (V) and the VPWR current (A) from after_stop.
    """
    start, half, stop = decks.EDGE_START_NS, job.half_ns, job.stop_ns
    ramp = decks.ramp_ns(job.slew_ns)
    last_ns = stop if last_ns is None else last_ns
    first, second = (VDD, 0.0) if rises_first else (0.0, VDD)
    levels = (first, second) if levels is None else levels
    input_corners = [(start, 0.0), (start + ramp, VDD), (start + half, VDD), (start + half + ramp, 0.0)]
    output_corners = [(start + ramp / 2, second), (start + ramp / 2 + 0.1, levels[0]),
                      (start + half + ramp / 2, levels[0]), (start + half + ramp / 2 + 0.1, levels[1])]

    # Triangles of source current, whose areas are the charges of the pin
    peaks = [2 * capacitance * 1e-15 * VDD / (ramp * 1e-9) for capacitance in capacitance_ff]
    source_corners = [(start, 0.0), (start + ramp / 2, -peaks[0]), (start + ramp, 0.0),
                      (start + half, 0.0), (start + half + ramp / 2, peaks[1]), (start + half + ramp, 0.0)]

    # Sample every print step, at every corner and at the stop
    corners = input_corners + output_corners + source_corners
    times = {k * model.STEP_NS for k in range(int(last_ns / model.STEP_NS) + 1)}
    times |= {at for at, _ in corners if at <= last_ns}
    times |= {at for at in (stop, last_ns) if at <= last_ns}
    times = sorted({round(at, 9) for at in times})

    supplies = list(supply_volts(deck.cell, VDD))
    names = [f"v({job.pin.lower()})", f"v({output.lower()})", f"i(vi_{job.pin.lower()})", *supplies]
    lines = [f"time {' '.join(names)}"]
    for at in times:
        out, vpwr = pwl(output_corners, at), 0.0
        if after_stop is not None and at > round(stop, 9):
            out, vpwr = after_stop
        row = [pwl(input_corners, at), out, pwl(source_corners, at)]
        row += [vpwr if name == "i(vs_vpwr)" else 0.0 for name in supplies]
        lines.append(" ".join(f"{value:.15e}" for value in [at * 1e-9, *row]))
    (folder / job.output_file).write_text("\n".join(lines) + "\n")


def inverter_edge(tmp_path, **options):
    """The inverter's one edge job, written, and its figures."""
    deck = inverter_deck()
    job = next(job for job in deck.jobs if job.kind == "edge")
    write_edge(deck, job, tmp_path, "Y", False, **options)
    leakage = {(("A", 0),): LEAKAGE_NW, (("A", 1),): LEAKAGE_NW}
    return deck, job, edge_figures(deck, job, tmp_path, "Y", False, leakage)


# Settling at the end of each half period

SETTLED = {"rising": (0, "after the rising edge"), "falling": (1, "after the falling edge")}


def off_rail_levels(edge, share, side):
    """Levels of the inverter's output, one of them share of the supply off its rail."""
    levels = [0.0, VDD]
    index = SETTLED[edge][0]
    towards_middle = 1 if index == 0 else -1
    levels[index] += (towards_middle if side == "inside" else -towards_middle) * share * VDD
    return tuple(levels)


@pytest.mark.parametrize("side", ["inside", "beyond"])
@pytest.mark.parametrize("edge", SETTLED)
def test_output_1_9_percent_off_its_rail_passes(tmp_path, edge, side):
    levels = off_rail_levels(edge, 0.019, side)
    _, _, figures = inverter_edge(tmp_path, levels=levels)
    print(f"Y at {levels[SETTLED[edge][0]]:.4f} V {SETTLED[edge][1]} of A, {side} the swing "
          f"(limit {decks.SETTLED_SHARE * VDD:.3f} V off the rail): passes")
    assert figures[0].capacitance == pytest.approx(0.002, rel=1e-6)
    assert figures[1].capacitance == pytest.approx(0.002, rel=1e-6)


@pytest.mark.parametrize("side", ["inside", "beyond"])
@pytest.mark.parametrize("edge", SETTLED)
def test_output_2_1_percent_off_its_rail_fails(tmp_path, edge, side):
    levels = off_rail_levels(edge, 0.021, side)
    print(f"Y at {levels[SETTLED[edge][0]]:.4f} V {SETTLED[edge][1]} of A, {side} the swing "
          f"(limit {decks.SETTLED_SHARE * VDD:.3f} V off the rail): must fail")
    with pytest.raises(MeasureError, match=f"Y {SETTLED[edge][1]} of A"):
        inverter_edge(tmp_path, levels=levels)


# End of the run against its stop, allowed 1e-6 short

def test_run_ending_0_9e_6_short_of_its_stop_passes(tmp_path):
    deck = inverter_deck()
    stop = next(job for job in deck.jobs if job.kind == "edge").stop_ns
    _, job, figures = inverter_edge(tmp_path, last_ns=stop * (1 - 0.9e-6))
    print(f"run ends at {stop * (1 - 0.9e-6):.9f} ns, stop {stop:.9f} ns: passes, "
          f"falling edge {figures[1].energy:.6g} pJ")

    # The falling edge's window ends at the last row, so its leakage share is shorter
    window_ns = round(stop * (1 - 0.9e-6), 9) - decks.EDGE_START_NS - job.half_ns
    assert figures[1].energy == pytest.approx(
        -LEAKAGE_NW * 1e-9 * window_ns * 1e-9 / 1e-12 - job.load_pf * VDD * VDD, rel=1e-6)


def test_run_ending_1_1e_6_short_of_its_stop_fails(tmp_path):
    deck = inverter_deck()
    stop = next(job for job in deck.jobs if job.kind == "edge").stop_ns
    print(f"run ends at {stop * (1 - 1.1e-6):.9f} ns, stop {stop:.9f} ns: must fail")
    with pytest.raises(MeasureError, match="run ends at"):
        inverter_edge(tmp_path, last_ns=stop * (1 - 1.1e-6))


def test_run_past_its_stop_counts_to_the_stop(tmp_path):
    # Rows past the stop hold Y off its rail and draw 1 mA from VPWR, and neither may count
    deck = inverter_deck()
    stop = next(job for job in deck.jobs if job.kind == "edge").stop_ns
    _, job, figures = inverter_edge(tmp_path, last_ns=stop + 0.5, after_stop=(0.9, -1e-3))
    window_ns = job.half_ns
    print(f"run ends 0.5 ns past its stop of {stop:.4f} ns: falling edge {figures[1].energy:.6g} pJ")
    assert figures[1].energy == pytest.approx(
        -LEAKAGE_NW * 1e-9 * window_ns * 1e-9 / 1e-12 - job.load_pf * VDD * VDD, rel=1e-6)


def test_edge_run_missing_or_without_a_supply_fails(tmp_path):
    deck = inverter_deck()
    job = next(job for job in deck.jobs if job.kind == "edge")
    leakage = {(("A", 0),): LEAKAGE_NW, (("A", 1),): LEAKAGE_NW}
    with pytest.raises(MeasureError, match="cannot read"):
        edge_figures(deck, job, tmp_path, "Y", False, leakage)
    write_edge(deck, job, tmp_path, "Y", False)
    path = tmp_path / job.output_file
    path.write_text(path.read_text().replace("i(vs_vpb)", "i(vs_vpc)", 1))
    with pytest.raises(MeasureError, match=r"no column 'i\(vs_vpb\)'"):
        edge_figures(deck, job, tmp_path, "Y", False, leakage)


# Tables over the grid points run

def test_table_over_a_full_rectangle_in_any_order():
    deck = inverter_deck(points=[])
    values = {(0, 1): 0.01, (0, 4): 0.04, (3, 1): 0.31, (3, 4): 0.34}
    forward = _table(deck, values)
    backward = _table(deck, dict(reversed(values.items())))
    print(f"rows {forward.index_1} ns, columns {forward.index_2} pF: {forward.values}")
    assert forward == backward
    assert forward.index_1 == (model.SLEWS_NS[0], model.SLEWS_NS[3])
    assert forward.index_2 == (deck.loads[1], deck.loads[4])
    assert forward.values == [[0.01, 0.04], [0.31, 0.34]]


def test_table_missing_one_corner_fails():
    deck = inverter_deck(points=[])
    values = {(0, 1): 0.01, (0, 4): 0.04, (3, 1): 0.31}
    missing = f"no value at slew {model.SLEWS_NS[3]} ns, load {deck.loads[4]} pF"
    with pytest.raises(MeasureError, match=missing):
        _table(deck, values)


# Figures that take the greatest

@pytest.mark.parametrize("order", ["first greater", "second greater"])
def test_pin_capacitance_is_the_greatest_of_its_groups(tmp_path, order):
    # A's two groups (B low, B high) give rise and fall capacitances in opposite orders
    by_state = {0: (3.0, 2.0), 1: (2.0, 3.0)} if order == "first greater" else {0: (2.0, 3.0), 1: (3.0, 2.0)}
    deck = xor2_deck()
    write_leakage(deck, tmp_path)
    for job in deck.jobs:
        if job.kind == "edge":
            other = next(iter(job.state.values()))
            capacitance = by_state[other] if job.pin == "A" else (1.0, 1.0)
            write_edge(deck, job, tmp_path, "X", other == 0, capacitance_ff=capacitance)
    cell = characterise(deck, tmp_path, [])
    pins = {pin.name: pin for pin in cell.inputs}
    print(f"{order}: A with B low {by_state[0]} fF, B high {by_state[1]} fF; "
          f"A rise {pins['A'].rise_capacitance * 1e3:.4f} fF, fall {pins['A'].fall_capacitance * 1e3:.4f} fF")
    assert pins["A"].rise_capacitance == pytest.approx(0.003, rel=1e-6)
    assert pins["A"].fall_capacitance == pytest.approx(0.003, rel=1e-6)
    assert pins["B"].capacitance == pytest.approx(0.001, rel=1e-6)


def test_input_capacitance_is_the_greater_of_rise_and_fall():
    assert model.InputPin("A", 0.002, 0.003).capacitance == 0.003
    assert model.InputPin("A", 0.003, 0.002).capacitance == 0.003


@pytest.mark.parametrize("loads", [(0.001, 0.002), (0.002, 0.001)])
def test_max_capacitance_is_the_greatest_load(tmp_path, loads):
    deck = inverter_deck(loads=loads)
    write_leakage(deck, tmp_path)
    for job in deck.jobs:
        if job.kind == "edge":
            write_edge(deck, job, tmp_path, "Y", False)
    cell = characterise(deck, tmp_path, [])
    print(f"loads {loads} pF: max_capacitance {cell.outputs[0].max_capacitance} pF")
    assert cell.outputs[0].max_capacitance == 0.002


def test_cell_without_edge_runs_fails(tmp_path):
    deck = inverter_deck(points=[])
    write_leakage(deck, tmp_path)
    assert leakage_nw(deck, tmp_path) == {(("A", 0),): pytest.approx(LEAKAGE_NW),
                                          (("A", 1),): pytest.approx(LEAKAGE_NW)}
    with pytest.raises(MeasureError, match="no edge of A"):
        characterise(deck, tmp_path, [])
