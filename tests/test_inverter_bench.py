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
from waveforms import pwl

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


# Synthetic runs near the bench's limits

LEAK_A = 1e-6


def write_run(path, case, offsets=(0.0, 0.0, 0.0), last_ns=None, after_stop=None):
    """One cycle of the case, with the output offsets (V) off its rail at the three check points.

    VPWR delivers LEAK_A up to the stop. Rows past it take the output (V) and the current (A)
    from after_stop.
    """
    start, middle, stop = inverter.START_NS, inverter.START_NS + case.half_ns, case.stop_ns
    last_ns = stop if last_ns is None else last_ns
    levels = (case.supply - offsets[0], offsets[1], case.supply - offsets[2])
    input_corners = [(start, 0.0), (start + case.edge_ns, case.supply), (middle, case.supply),
                     (middle + case.edge_ns, 0.0)]
    output_corners = [(start + case.edge_ns, levels[0]), (start + case.edge_ns + 0.1, levels[1]),
                      (middle + case.edge_ns, levels[1]), (middle + case.edge_ns + 0.1, levels[2])]

    # Sample every 50 ps, at every corner and at the stop
    times = {k * 0.05 for k in range(int(last_ns / 0.05) + 1)}
    times |= {at for at, _ in input_corners + output_corners if at <= last_ns}
    times |= {at for at in (stop, last_ns) if at <= last_ns}
    times = {round(at, 9) for at in times}
    lines = ["time v(a) v(y) i(vs_vpwr)"]
    for at in sorted(times):
        output, current = pwl(output_corners, at), -LEAK_A
        if after_stop is not None and at > round(stop, 9):
            output, current = after_stop
        lines.append(f"{at * 1e-9:.15e} {pwl(input_corners, at):.15e} {output:.15e} {current:.15e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def leak_energy_fj(case, end_ns):
    return case.supply * LEAK_A * (end_ns - inverter.START_NS) * 1e-9 * 1e15


CHECK_POINTS = ["before the rising edge", "before the falling edge", "at the end of the cycle"]


@pytest.mark.parametrize("supply", inverter.SUPPLIES_V)
@pytest.mark.parametrize("point", range(3), ids=["start", "middle", "end"])
def test_output_0_9_percent_off_its_rail_passes(tmp_path, supply, point):
    case = inverter.Case(supply, 10.0, 0.05)
    offsets = [0.0, 0.0, 0.0]
    offsets[point] = 0.009 * supply
    energy = inverter.cycle_energy_fj(write_run(tmp_path / "run.txt", case, offsets), case)
    print(f"{supply} V, y {CHECK_POINTS[point]} {offsets[point] * 1e3:.1f} mV off its rail "
          f"(limit {inverter.RAIL_SHARE * supply * 1e3:.1f} mV): passes, {energy:.4f} fJ")
    assert energy == pytest.approx(leak_energy_fj(case, case.stop_ns), rel=1e-9)


@pytest.mark.parametrize("supply", inverter.SUPPLIES_V)
@pytest.mark.parametrize("point", range(3), ids=["start", "middle", "end"])
def test_output_1_1_percent_off_its_rail_fails(tmp_path, supply, point):
    case = inverter.Case(supply, 10.0, 0.05)
    offsets = [0.0, 0.0, 0.0]
    offsets[point] = 0.011 * supply
    print(f"{supply} V, y {CHECK_POINTS[point]} {offsets[point] * 1e3:.1f} mV off its rail "
          f"(limit {inverter.RAIL_SHARE * supply * 1e3:.1f} mV): must fail")
    with pytest.raises(MeasureError, match=f"y {CHECK_POINTS[point]}"):
        inverter.cycle_energy_fj(write_run(tmp_path / "run.txt", case, offsets), case)


def test_run_ending_within_print_rounding_of_its_stop_counts_to_its_end(tmp_path):
    # ngspice prints 9 digits, so the last row can read a part in 1e9 short of the stop
    case = inverter.Case(1.8, 10.0, 0.05)
    last_ns = case.stop_ns * (1 - 1e-9)
    energy = inverter.cycle_energy_fj(write_run(tmp_path / "run.txt", case, last_ns=last_ns), case)
    print(f"run ends at {last_ns:.12g} ns, stop {case.stop_ns} ns: {energy:.9f} fJ")
    assert energy == pytest.approx(leak_energy_fj(case, last_ns), rel=1e-9)


def test_run_past_its_stop_counts_to_the_stop(tmp_path):
    # Rows past the stop hold the output off its rail and draw 1 mA, and neither may count
    case = inverter.Case(1.8, 10.0, 0.05)
    path = write_run(tmp_path / "run.txt", case, last_ns=case.stop_ns + 1.0, after_stop=(0.9, -1e-3))
    energy = inverter.cycle_energy_fj(path, case)
    print(f"run ends 1 ns past its stop of {case.stop_ns} ns: {energy:.4f} fJ")
    assert energy == pytest.approx(leak_energy_fj(case, case.stop_ns), rel=1e-9)


def test_run_cut_one_step_short_of_its_stop_fails(tmp_path):
    case = inverter.Case(1.8, 10.0, 0.05)
    last_ns = case.stop_ns - inverter.STEP_NS
    print(f"run ends at {last_ns:.4f} ns, one print step short of its stop of {case.stop_ns} ns: must fail")
    with pytest.raises(MeasureError, match="run ends at"):
        inverter.cycle_energy_fj(write_run(tmp_path / "run.txt", case, last_ns=last_ns), case)


@pytest.mark.parametrize("share, passes", [(0.9e-6, True), (1.1e-6, False)])
def test_run_ending_a_share_of_its_stop_short(tmp_path, share, passes):
    # The allowance is 1e-6 of the stop time
    case = inverter.Case(1.8, 10.0, 0.05)
    last_ns = case.stop_ns * (1 - share)
    path = write_run(tmp_path / "run.txt", case, last_ns=last_ns)
    print(f"run ends {share:g} of its stop short, at {last_ns:.9f} ns: {'passes' if passes else 'must fail'}")
    if passes:
        assert inverter.cycle_energy_fj(path, case) == pytest.approx(leak_energy_fj(case, last_ns), rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="run ends at"):
            inverter.cycle_energy_fj(path, case)


def test_run_without_the_supply_current_fails(tmp_path):
    case = inverter.Case(1.8, 10.0, 0.05)
    path = write_run(tmp_path / "run.txt", case)
    path.write_text(path.read_text().replace("i(vs_vpwr)", "i(vs_vpb)", 1))
    with pytest.raises(MeasureError, match=r"no column 'i\(vs_vpwr\)'"):
        inverter.cycle_energy_fj(path, case)


def test_bench_without_its_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert inverter.main() == 1
    assert "is not set" in capsys.readouterr().err


def test_published_energies_with_a_1_by_2_um_inverter(both):
    _, _, wide = both
    for name, published in inverter.PUBLISHED_FJ.items():
        measured = wide[name.replace("pub_", "inv_")]
        print(f"{name}: published {published} fJ, bench {measured:.3f} fJ")
        assert measured == pytest.approx(published, rel=0.03)
