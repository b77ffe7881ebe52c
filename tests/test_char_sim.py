# Characteriser runs in ngspice: step size, gmin, and the kit's XOR2
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ulox.char import deck as decks
from ulox.char import logic, model
from ulox.char.characterise import characterise, edge_figures, leakage_nw, slowest
from ulox.char.library import pg_pins
from ulox.char.measure import MeasureError
from ulox.char.run import run_deck

CASES = Path("tests/cases/char")
KIT_XOR2 = Path("tests/fixtures/kit_xor2/sky130_fd_sc_hd__xor2_1.spice")
TT = model.Corner("tt_027C_1v80", "tt", 1.8, 27)
POINT = (model.SPECIFY_SLEW_ENTRY, model.SPECIFY_LOAD_ENTRY)


def inverter():
    return decks.cell_spec("ulox_inv_1", CASES / "inverter.spice", {"Y": logic.parse("~A")}, 1.0)


def xor2():
    return decks.cell_spec("sky130_fd_sc_hd__xor2_1", KIT_XOR2, {"X": logic.parse("A ^ B")}, 8.7584)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every deck of this module, run side by side, one folder each."""
    built = {
        "step_5ps": decks.build_deck(inverter(), TT, points=[POINT]),
        "step_1ps": decks.build_deck(inverter(), TT, step_ns=0.001, points=[POINT], gmin=1e-16),
        "gmin_default": decks.build_deck(inverter(), TT, points=[], gmin=1e-12),
        "kit_xor2": decks.build_deck(xor2(), TT, points=[POINT]),
    }
    base = tmp_path_factory.mktemp("char_sim")
    folders = {name: base / name for name in built}
    print(f"running {len(built)} ngspice decks in {base}")
    with ThreadPoolExecutor(max_workers=len(built)) as pool:
        results = dict(zip(built, pool.map(lambda name: run_deck(built[name], folders[name]), built)))
    return {name: (built[name], folders[name], results[name]) for name in built}


def inverter_delays(run):
    deck, folder, _ = run
    leakage = leakage_nw(deck, folder)
    job = next(job for job in deck.jobs if job.kind == "edge")
    rising, falling = edge_figures(deck, job, folder, "Y", False, leakage)
    return falling.delay, rising.delay


def test_5ps_step_within_half_a_ps_of_1ps(runs):
    rise_5, fall_5 = inverter_delays(runs["step_5ps"])
    rise_1, fall_1 = inverter_delays(runs["step_1ps"])
    print(f"rise {rise_5 * 1e3:.3f} / {rise_1 * 1e3:.3f} ps, fall {fall_5 * 1e3:.3f} / {fall_1 * 1e3:.3f} ps")
    assert abs(rise_5 - rise_1) <= 0.0005
    assert abs(fall_5 - fall_1) <= 0.0005


def test_leakage_at_gmin_1e15_within_10_percent_of_1e16(runs):
    at_15 = leakage_nw(runs["step_5ps"][0], runs["step_5ps"][1])[(("A", 0),)]
    at_16 = leakage_nw(runs["step_1ps"][0], runs["step_1ps"][1])[(("A", 0),)]
    at_12 = leakage_nw(runs["gmin_default"][0], runs["gmin_default"][1])[(("A", 0),)]
    print(f"A=0 leakage: {at_15:.4g} nW at gmin 1e-15, {at_16:.4g} at 1e-16, {at_12:.4g} at 1e-12")
    assert abs(at_15 - at_16) <= 0.1 * at_16
    # The default gmin is what the limit guards against: it must read well above the true leakage
    assert at_12 > 1.1 * at_16


def test_slowest_keeps_the_greater_in_either_order():
    assert slowest([0.2, 0.3]) == slowest([0.3, 0.2]) == 0.3
    with pytest.raises(ValueError):
        slowest([])


def test_kit_xor2_every_arc_and_side_state(runs):
    deck, folder, result = runs["kit_xor2"]
    print(f"kit xor2: {len(deck.jobs)} jobs, {result.cpu_seconds:.1f} CPU s")
    leakage = leakage_nw(deck, folder)
    assert len(leakage) == 4 and all(value > 0 for value in leakage.values())

    # Measure each side state on its own
    per_state = {}
    for job in (job for job in deck.jobs if job.kind == "edge"):
        positive = logic.evaluate(logic.parse("A ^ B"), {**job.state, job.pin: 1}) == 1
        rising_in, falling_in = edge_figures(deck, job, folder, "X", positive, leakage)
        out_rise = rising_in if positive else falling_in
        per_state[(job.pin, tuple(job.state.items()))] = out_rise.delay
    assert len(per_state) == 4

    # Each group of the Liberty covers one side state and holds exactly its delay
    cell = characterise(deck, folder, pg_pins(deck.cell))
    (output,) = cell.outputs
    assert [(t.related_pin, t.when) for t in output.timing] == [("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]
    for timing in output.timing:
        (state,) = timing.states
        assert timing.cell_rise.index_1 == (model.SLEWS_NS[POINT[0]],)
        value = timing.cell_rise.values[0][0]
        assert value == per_state[(timing.related_pin, tuple(state.items()))]

    # Where one group covers both states of A, the slower is kept in either order
    first = per_state[("A", (("B", 0),))]
    second = per_state[("A", (("B", 1),))]
    print(f"A to X rising: {first * 1e3:.2f} ps with B=0, {second * 1e3:.2f} ps with B=1")
    assert first != second
    assert slowest([first, second]) == slowest([second, first]) == max(first, second)


def test_garbled_waveform_fails_with_deck_and_line(runs, tmp_path):
    deck, folder, _ = runs["step_5ps"]
    copy = tmp_path / "garbled"
    shutil.copytree(folder, copy)
    job = next(job for job in deck.jobs if job.kind == "edge")
    lines = (copy / job.output_file).read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (copy / job.output_file).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=rf"ulox_inv_1\.tt_027C_1v80\.sp:line {job.line}: "):
        characterise(deck, copy, [])


def test_missing_leakage_file_fails_with_deck_and_line(runs, tmp_path):
    deck, folder, _ = runs["step_5ps"]
    copy = tmp_path / "missing"
    shutil.copytree(folder, copy)
    job = deck.jobs[1]
    (copy / job.output_file).unlink()
    with pytest.raises(MeasureError, match=rf"line {job.line}: .*no such file"):
        characterise(deck, copy, [])
