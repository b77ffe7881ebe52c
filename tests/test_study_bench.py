"""XOR2 and XNOR2 study bench."""
from __future__ import annotations

from pathlib import Path

import pytest

from ulox.char import logic, model
from ulox.char.measure import MeasureError
from ulox.study import xor
from ulox.study.cells import StudyCell, StudyError
from waveforms import pwl

CASES = Path(__file__).parent / "cases" / "study"
NETLIST = CASES / "two_cells.spice"
VDD = 1.8
NS = 1e-9

XOR = StudyCell("study_xor2", ("A", "B"), "Y", logic.parse("A ^ B"), False)
XNOR = StudyCell("study_xnor2", ("A", "B"), "X", logic.parse("!(A ^ B)"), False)

# Fast run at 10 fF: edges of 0.05 ns, half period 4.05 ns, so the input rises at 0.2 ns,
# falls at 4.25 ns and the run stops at 8.3 ns
FAST = xor.Run("A", 0, xor.LOAD_FF, xor.FAST_EDGE_NS)
RISE_NS, FALL_NS, STOP_NS = 0.2, 4.25, 8.3

# Output ramps: 0.25 to 0.33 ns after the rising input, 4.30 to 4.34 ns after the falling one
OUT_RISE = (0.25, 0.33)
OUT_FALL = (4.30, 4.34)

# Supply current: 10 nA all along, a 1 mA pulse before the first edge and a 100 uA pulse
# with 10 ps ramps on the first output edge
LEAK_A = 10e-9
EARLY_PULSE = [(0.05, 0.0), (0.06, -1e-3), (0.14, -1e-3), (0.15, 0.0)]
SUPPLY_PULSE = [(0.25, 0.0), (0.26, -1e-4), (0.34, -1e-4), (0.35, 0.0)]

# Input current: the source delivers 50 uA on the rising edge and takes 60 uA on the falling one
INPUT_RISE_PULSE = [(0.20, 0.0), (0.21, -5e-5), (0.24, -5e-5), (0.25, 0.0)]
INPUT_FALL_PULSE = [(4.25, 0.0), (4.26, 6e-5), (4.29, 6e-5), (4.30, 0.0)]


def placed(cell, index=1):
    return xor.Placed(index, cell, ("A", "B", "VGND", "VNB", "VPB", "VPWR", cell.output))


def synthetic_run(item, run, low, high, offsets=(0.0, 0.0, 0.0), last_ns=STOP_NS):
    """Columns of one fast run of item, its output going low, high, low (levels 0 or 1).

    Each offset (V) moves the output off its rail, towards the other one, on the level
    that the bench checks before the rising edge, before the falling edge and at the end.
    """
    def level(rail, offset):
        return VDD * rail + (offset if rail == 0 else -offset)

    levels = [level(rail, offset) for rail, offset in zip((low, high, low), offsets)]
    input_corners = [(RISE_NS, 0.0), (RISE_NS + 0.05, VDD), (FALL_NS, VDD), (FALL_NS + 0.05, 0.0)]
    output_corners = [(OUT_RISE[0], levels[0]), (OUT_RISE[1], levels[1]),
                      (OUT_FALL[0], levels[1]), (OUT_FALL[1], levels[2])]

    # Sample every 5 ps, which holds every corner
    times = [round(k * 0.005, 9) for k in range(round(last_ns / 0.005) + 1)]
    return {
        "time": [at * NS for at in times],
        f"v({item.node(run.pin)})": [pwl(input_corners, at) for at in times],
        f"v({item.node(item.cell.output)})": [pwl(output_corners, at) for at in times],
        f"i({item.source('VPWR')})": [-LEAK_A + pwl(EARLY_PULSE, at) + pwl(SUPPLY_PULSE, at) for at in times],
        f"i({item.source(run.pin)})": [pwl(INPUT_RISE_PULSE, at) + pwl(INPUT_FALL_PULSE, at) for at in times],
    }


# One cycle

# Cell, switching pin, side level, and the output's level with the pin low and high
DIRECTIONS = [
    (XOR, "A", 0, 0, 1),
    (XOR, "B", 1, 1, 0),
    (XNOR, "A", 0, 1, 0),
    (XNOR, "B", 1, 0, 1),
]


@pytest.mark.parametrize("cell, pin, side, low, high", DIRECTIONS,
                         ids=["xor_a_b0", "xor_b_a1", "xnor_a_b0", "xnor_b_a1"])
def test_cycle_figures(cell, pin, side, low, high):
    item = placed(cell)
    run = xor.Run(pin, side, xor.LOAD_FF, xor.FAST_EDGE_NS)
    found = xor.cycle(synthetic_run(item, run, low, high), item, run, VDD, "synthetic")
    print(f"{cell.name}, {pin} with the other input at {side}: delays {found.delay_rise_ps:.3f} and "
          f"{found.delay_fall_ps:.3f} ps, {found.energy_fj:.4f} fJ")

    # Input at 0.9 V at 0.225 and 4.275 ns, output at 0.29 and 4.32 ns
    assert found.delay_rise_ps == pytest.approx(65.0, abs=1e-6)
    assert found.delay_fall_ps == pytest.approx(45.0, abs=1e-6)

    # From 0.2 to 8.3 ns: 100 uA x (0.08 + 0.01) ns = 9 fC, and 10 nA x 8.1 ns = 0.081 fC;
    # the 1 mA pulse before 0.2 ns is left out. 1.8 V x 9.081 fC = 16.3458 fJ
    assert found.energy_fj == pytest.approx(16.3458, rel=1e-9)

    # 50 uA x 0.04 ns delivered, then 60 uA x 0.04 ns taken back
    assert found.charge_rise_fc == pytest.approx(2.0, rel=1e-9)
    assert found.charge_fall_fc == pytest.approx(-2.4, rel=1e-9)


def test_cycle_of_a_pin_the_output_does_not_follow_fails():
    # Y = A, so a cycle of B leaves it where it is
    follower = StudyCell("study_follower", ("A", "B"), "Y", logic.parse("A | (B & !B)"), False)
    item = placed(follower)
    run = xor.Run("B", 0, xor.LOAD_FF, xor.FAST_EDGE_NS)
    with pytest.raises(StudyError, match="does not follow B"):
        xor.cycle(synthetic_run(item, run, 0, 1), item, run, VDD, "synthetic")


CHECK_POINTS = ["before the rising edge", "before the falling edge", "at the end of the cycle"]


@pytest.mark.parametrize("cell, low, high", [(XOR, 0, 1), (XNOR, 1, 0)], ids=["xor", "xnor"])
@pytest.mark.parametrize("point", range(3), ids=["start", "middle", "end"])
def test_output_0_9_percent_off_its_rail_passes(cell, low, high, point):
    # The limit is 1 % of 1.8 V, 18 mV; 0.9 % is 16.2 mV
    item = placed(cell)
    offsets = [0.0, 0.0, 0.0]
    offsets[point] = 0.009 * VDD
    found = xor.cycle(synthetic_run(item, FAST, low, high, offsets), item, FAST, VDD, "synthetic")
    print(f"{cell.name} {cell.output} {CHECK_POINTS[point]} {offsets[point] * 1e3:.1f} mV off its rail: "
          f"passes, {found.energy_fj:.4f} fJ")
    assert found.energy_fj == pytest.approx(16.3458, rel=1e-9)


@pytest.mark.parametrize("cell, low, high", [(XOR, 0, 1), (XNOR, 1, 0)], ids=["xor", "xnor"])
@pytest.mark.parametrize("point", range(3), ids=["start", "middle", "end"])
def test_output_1_1_percent_off_its_rail_fails(cell, low, high, point):
    # 1.1 % of 1.8 V is 19.8 mV, past the 18 mV limit
    item = placed(cell)
    offsets = [0.0, 0.0, 0.0]
    offsets[point] = 0.011 * VDD
    print(f"{cell.name} {cell.output} {CHECK_POINTS[point]} {offsets[point] * 1e3:.1f} mV off its rail: must fail")
    with pytest.raises(MeasureError, match=f"{cell.output} {CHECK_POINTS[point]} of A"):
        xor.cycle(synthetic_run(item, FAST, low, high, offsets), item, FAST, VDD, "synthetic")


def test_output_on_the_wrong_rail_fails():
    # An XOR's waveform given to an XNOR: X reads 0 V before the rising edge, where 1.8 V is due
    item = placed(XNOR)
    with pytest.raises(MeasureError, match="X before the rising edge"):
        xor.cycle(synthetic_run(item, FAST, 0, 1), item, FAST, VDD, "synthetic")


def test_run_ending_before_its_stop_fails():
    # One 5 ps print step short of 8.3 ns
    item = placed(XOR)
    data = synthetic_run(item, FAST, 0, 1, last_ns=STOP_NS - model.STEP_NS)
    print(f"run ends at {data['time'][-1] / NS:.3f} ns, stop {FAST.stop_ns:.3f} ns: must fail")
    with pytest.raises(MeasureError, match="run ends at"):
        xor.cycle(data, item, FAST, VDD, "synthetic")


# Figures of a cell

def cycles_of(fast_delays):
    """Cycles of every run, with the eight fast delays in the order the bench lists its arcs.

    The 1 ns runs are slower and the 1 ns and no-load runs draw more input charge than any
    fast 10 fF run, and neither may count in the worst arc or the input capacitance.
    """
    energies = {("A", 0): (20.0, 5.0, 21.5), ("A", 1): (22.0, 6.0, 22.5),
                ("B", 0): (24.0, 7.0, 25.0), ("B", 1): (30.0, 8.0, 33.0)}
    charges = {("A", 0): (2.0, -2.7), ("A", 1): (2.4, -2.5), ("B", 0): (3.0, -1.0), ("B", 1): (3.6, -3.2)}
    cycles = {}
    delays = iter(fast_delays)
    for pin, side in energies:
        rise, fall = next(delays), next(delays)
        fast_energy, noload_energy, slow_energy = energies[(pin, side)]
        charge_rise, charge_fall = charges[(pin, side)]
        cycles[xor.Run(pin, side, xor.LOAD_FF, xor.FAST_EDGE_NS)] = xor.Cycle(
            rise, fall, fast_energy, charge_rise, charge_fall)
        cycles[xor.Run(pin, side, 0.0, xor.FAST_EDGE_NS)] = xor.Cycle(
            rise - 5.0, fall - 5.0, noload_energy, 9.0, -9.0)
        cycles[xor.Run(pin, side, xor.LOAD_FF, xor.SLOW_EDGE_NS)] = xor.Cycle(
            rise + 500.0, fall + 500.0, slow_energy, 9.0, -9.0)
    return cycles


LEAKAGE = {"a0b0": 10.0, "a0b1": 20.0, "a1b0": 30.0, "a1b1": 60.0}

ARCS = ["a_rise_b0", "a_fall_b0", "a_rise_b1", "a_fall_b1", "b_rise_a0", "b_fall_a0", "b_rise_a1", "b_fall_a1"]


@pytest.mark.parametrize("fast_delays", [
    (90.0, 40.0, 41.0, 42.0, 43.0, 44.0, 45.0, 89.0),
    (89.0, 40.0, 41.0, 42.0, 43.0, 44.0, 45.0, 90.0),
], ids=["greatest_first", "greatest_last"])
def test_cell_figures(fast_delays):
    found = xor.cell_figures(placed(XOR), cycles_of(fast_delays), LEAKAGE, VDD)
    print(f"worst arc {found['worst_arc_ps']} ps of {fast_delays}")

    # 90 ps; the 1 ns runs' delays of 540 ps and more do not count
    assert found["worst_arc_ps"] == 90.0
    for arc, delay in zip(ARCS, fast_delays):
        assert found[f"{arc}_delay_ps"] == delay
        assert found[f"{arc}_delay_1ns_ps"] == delay + 500.0

    # (20 + 22 + 24 + 30) / 4 = 24 fJ
    assert found["energy_mean_fJ"] == pytest.approx(24.0)
    assert found["a_b0_E_10fF_fJ"] == 20.0 and found["b_a1_E_noload_fJ"] == 8.0
    assert found["a_b1_E_10fF_1ns_fJ"] == 22.5

    # 21.5 - 20, 22.5 - 22, 25 - 24 and 33 - 30 fJ
    short_circuit = {case: found[f"{case}_short_circuit_fJ"] for case in ("a_b0", "a_b1", "b_a0", "b_a1")}
    assert short_circuit == pytest.approx({"a_b0": 1.5, "a_b1": 0.5, "b_a0": 1.0, "b_a1": 3.0})

    # A: |-2.7 fC| / 1.8 V = 1.5 fF; B: 3.6 fC / 1.8 V = 2 fF
    assert found["cin_a_fF"] == pytest.approx(1.5)
    assert found["cin_b_fF"] == pytest.approx(2.0)

    # (10 + 20 + 30 + 60) / 4 = 30 pW
    assert found["leak_a0b1_pW"] == 20.0 and found["leak_mean_pW"] == pytest.approx(30.0)

    # 16 delays, 16 energies, 2 capacitances, 4 states and 3 summaries
    assert len(found) == 41


# Leakage

@pytest.fixture
def two_placed():
    return xor.place([XOR, XNOR], NETLIST)


def test_leakage_of_two_cells(two_placed):
    found = xor.leakage_pw(CASES / "op_two_cells.txt", two_placed, VDD)
    print(f"leakage: {found}")

    # Cell 0: 1.8 V x (50 pA from VPWR + 1 pA from VPB); ground rails count for nothing
    # Cell 1: 1.8 V x (200 pA from VPWR - 1 pA into VPB)
    assert found == pytest.approx({"study_xor2": 91.8, "study_xnor2": 358.2}, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("op_no_column.txt", r"no column i\(v1_vpb\)"),
    ("op_garbled.txt", r"i\(v1_vpwr\) is not a number"),
    ("op_two_rows.txt", "one row, found 3 lines"),
])
def test_bad_leakage_file_fails(two_placed, name, message):
    with pytest.raises(MeasureError, match=message):
        xor.leakage_pw(CASES / name, two_placed, VDD)


# Placing and the deck

def test_place_reads_each_cell_ports(two_placed):
    assert [item.index for item in two_placed] == [0, 1]
    assert two_placed[1].ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")
    assert two_placed[1].supplies == ["VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("name", ["study_no_vnb", "study_extra_port"])
def test_place_of_a_cell_with_other_ports_fails(name):
    cell = StudyCell(name, ("A", "B"), "Y", logic.parse("A ^ B"), False)
    with pytest.raises(StudyError, match=f"{name} has ports"):
        xor.place([cell], NETLIST)


def test_deck_of_two_cells(tmp_path, two_placed):
    header = tmp_path / "header.spice"
    all_runs = xor.runs(("A", "B"))
    text, markers = xor.deck_text(header, NETLIST, two_placed, VDD, all_runs)
    lines = text.splitlines()
    print(f"deck of {len(lines)} lines, {len(markers)} jobs")
    assert lines[0].startswith("* ")
    assert f".include {NETLIST.resolve()}" in lines
    assert ".option gmin=1e-15" in lines

    # 4 leakage states and 2 pins x 2 side states x 3 cases; each marker is its echo's line, from 1
    assert len(markers) == 16
    assert [lines[line - 1] for line in markers] == [f"echo @@job {job}" for job in range(16)]

    # Each cell's own instance, supplies, inputs and load
    for expected in ("x0 c0_a c0_b c0_vgnd c0_vnb c0_vpb c0_vpwr c0_y study_xor2",
                     "x1 c1_a c1_b c1_vgnd c1_vnb c1_vpb c1_vpwr c1_x study_xnor2",
                     "v0_vpwr c0_vpwr 0 1.8", "v0_vgnd c0_vgnd 0 0", "v1_vpb c1_vpb 0 1.8", "v1_vnb c1_vnb 0 0",
                     "v0_a c0_a 0 pulse(0 0 0 1n 1n 1n 2n)", "v1_b c1_b 0 pulse(0 0 0 1n 1n 1n 2n)",
                     "cl0 c0_y 0 1f", "cl1 c1_x 0 1f"):
        assert expected in lines

    # Leakage state a1b0 is job 2
    assert lines[markers[2]:markers[3] - 1] == [
        "alter @v0_a[pulse] = [ 1.8 1.8 0 1n 1n 1n 2n ]", "alter @v0_b[pulse] = [ 0 0 0 1n 1n 1n 2n ]",
        "alter @v1_a[pulse] = [ 1.8 1.8 0 1n 1n 1n 2n ]", "alter @v1_b[pulse] = [ 0 0 0 1n 1n 1n 2n ]",
        "op", "wrdata leak_2.txt i(v0_vgnd) i(v0_vnb) i(v0_vpb) i(v0_vpwr) i(v1_vgnd) i(v1_vnb) i(v1_vpb) i(v1_vpwr)",
        "destroy all"]

    # Stops at 0.2 + 2 x 4.05 = 8.3 ns for the 50 ps edges, 0.2 + 2 x 5 = 10.2 ns for the 1 ns ones
    trans = [line for line in lines if line.startswith("tran ")]
    assert model.STEP_NS == 0.005
    assert trans == ["tran 0.005n 8.3n 0 0.005n", "tran 0.005n 8.3n 0 0.005n", "tran 0.005n 10.2n 0 0.005n"] * 4

    # Run 11 is B with A high, 1 ns edges: pulse width 5 - 1 = 4 ns, period 10 ns
    assert all_runs[11] == xor.Run("B", 1, xor.LOAD_FF, xor.SLOW_EDGE_NS)
    run_lines = lines[markers[4 + 11]:]
    assert "alter @v1_b[pulse] = [ 0 1.8 0.2n 1n 1n 4n 10n ]" in run_lines
    assert "alter @v1_a[pulse] = [ 1.8 1.8 0 1n 1n 1n 2n ]" in run_lines
    assert "alter cl1 = 10f" in run_lines

    # Every run writes the columns that cycle reads, for both cells
    for number, run in enumerate(all_runs):
        (wrdata,) = [line for line in lines if line.startswith(f"wrdata run_{number}.txt ")]
        columns = wrdata.split()[2:]
        for item in two_placed:
            for name in (f"v({item.node(run.pin)})", f"v({item.node(item.cell.output)})",
                         f"i({item.source('VPWR')})", f"i({item.source(run.pin)})"):
                assert name in columns


def test_bench_without_its_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert xor.main() == 1
    assert "is not set" in capsys.readouterr().err
