# Inverter energy bench against the characteriser
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ulox.char import deck as decks
from ulox.char import logic, model
from ulox.char.characterise import characterise
from ulox.char.deck import models_file
from ulox.char.measure import MeasureError
from ulox.char.run import run_deck
from ulox.study import inverter

CASES = Path("tests/cases/inverter")
NETLIST = Path("tests/cases/char/inverter.spice")
TT = model.Corner("tt_027C_1v80", "tt", 1.8, 27)

# 20-80 % times of the bench's 50 ps and 1 ns full ramps
FAST_SLEW_NS = 0.6 * inverter.FAST_EDGE_NS
SLOW_SLEW_NS = 0.6 * inverter.SLOW_EDGE_NS


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    """The bench and a characteriser deck at the bench's edges and loads, run side by side."""
    base = tmp_path_factory.mktemp("inverter")
    header = base / "header.spice"
    header.write_text(f".lib {models_file()} tt\n.temp 27\n")
    bench_folder = base / "bench"
    bench_folder.mkdir()
    wide_folder = base / "wide"
    wide_folder.mkdir()
    spec = decks.cell_spec("ulox_inv_1", NETLIST, {"Y": logic.parse("~A")}, 1.0)
    char_deck = decks.build_deck(spec, TT, slews=(FAST_SLEW_NS, SLOW_SLEW_NS), loads=(0.0, 0.001 * inverter.LOAD_FF))
    print(f"running the bench and a characteriser deck in {base}")
    with ThreadPoolExecutor(max_workers=3) as pool:
        bench = pool.submit(inverter.run_bench, header, NETLIST, bench_folder)
        wide = pool.submit(inverter.run_bench, header, CASES / "wide_inverter.spice", wide_folder)
        char = pool.submit(run_deck, char_deck, base / "char")
        figures = bench.result()
        wide_figures = wide.result()
        char.result()
    cell = characterise(char_deck, base / "char", [])
    (power,) = cell.outputs[0].power
    return figures, power, wide_figures


def second_energy_fj(power, slew_row, load_column, load_ff, supply=1.8):
    """Rise plus fall internal energy, plus the load's C*V^2, in fJ."""
    internal = power.rise_power.values[slew_row][load_column] + power.fall_power.values[slew_row][load_column]
    return internal * 1000 + load_ff * supply * supply


def test_energy_at_10ff_against_the_characteriser(both):
    figures, power, _ = both
    second = second_energy_fj(power, 0, 1, inverter.LOAD_FF)
    print(f"E(10 fF) at 1.8 V: bench {figures['inv_E_10fF_1v8_fJ']:.3f} fJ, characteriser {second:.3f} fJ")
    assert figures["inv_E_10fF_1v8_fJ"] == pytest.approx(second, rel=0.05)


def test_no_load_energy_against_the_characteriser(both):
    figures, power, _ = both
    second = second_energy_fj(power, 0, 0, 0.0)
    print(f"E(no load) at 1.8 V: bench {figures['inv_E_noload_1v8_fJ']:.3f} fJ, characteriser {second:.3f} fJ")
    assert figures["inv_E_noload_1v8_fJ"] == pytest.approx(second, rel=0.1)


def test_short_circuit_share_against_the_characteriser(both):
    figures, power, _ = both
    second = second_energy_fj(power, 1, 1, inverter.LOAD_FF) - second_energy_fj(power, 0, 1, inverter.LOAD_FF)
    share = figures["inv_short_circuit_1v8_fJ"]
    print(f"short-circuit share at 1.8 V: bench {share:.3f} fJ, characteriser {second:.3f} fJ")
    assert share > 0 and second > 0
    assert share == pytest.approx(second, rel=0.25)


def test_dE_against_c_v_squared(both):
    figures, _, _ = both
    for tag, supply in (("1v8", 1.8), ("1v2", 1.2)):
        expected = inverter.LOAD_FF * supply * supply
        print(f"dE at {supply} V: {figures[f'inv_dE_{tag}_fJ']:.3f} fJ, C*V^2 {expected:.2f} fJ")
        assert figures[f"inv_dE_{tag}_fJ"] == pytest.approx(expected, rel=0.1)


def test_figures_take_each_difference_in_its_order():
    energies = {}
    for supply, offset in ((1.8, 0.0), (1.2, 100.0)):
        energies[inverter.Case(supply, 10.0, 0.05)] = 40.0 + offset
        energies[inverter.Case(supply, 20.0, 0.05)] = 73.0 + offset
        energies[inverter.Case(supply, 0.0, 0.05)] = 4.0 + offset
        energies[inverter.Case(supply, 10.0, 1.0)] = 41.5 + offset
    found = inverter.figures(energies)
    assert found["inv_dE_1v8_fJ"] == 33.0 and found["inv_short_circuit_1v8_fJ"] == 1.5
    assert found["inv_E_noload_1v2_fJ"] == 104.0 and found["inv_E_10fF_1v2_fJ"] == 140.0


def test_output_off_its_rail_before_an_edge_fails():
    case = inverter.Case(1.8, 10.0, 0.05)
    with pytest.raises(MeasureError, match="before the falling edge"):
        inverter.cycle_energy_fj(CASES / "unsettled.txt", case)


def test_missing_run_file_fails():
    with pytest.raises(MeasureError):
        inverter.cycle_energy_fj(CASES / "nothere.txt", inverter.Case(1.8, 10.0, 0.05))


def test_published_energies_with_a_1_by_2_um_inverter(both):
    _, _, wide = both
    for name, published in inverter.PUBLISHED_FJ.items():
        measured = wide[name.replace("pub_", "inv_")]
        print(f"{name}: published {published} fJ, bench {measured:.3f} fJ")
        assert measured == pytest.approx(published, rel=0.03)
