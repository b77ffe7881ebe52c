# Characterisation decks and the reading of ngspice's log
from pathlib import Path

import pytest

from ulox.char import deck as decks
from ulox.char import logic, model
from ulox.char.library import corner_name, lef_area, limits_corners, parse_corner
from ulox.char.characterise import read_op
from ulox.char.measure import MeasureError
from ulox.char.run import RunError, check_log

CASES = Path("tests/cases/char")
INVERTER = Path("build/extracted/ulox_inv_1.spice")
TT = model.Corner("tt_027C_1v80", "tt", 1.8, 27)


def inverter_spec(netlist=CASES / "inverter.spice"):
    return decks.cell_spec("ulox_inv_1", netlist, {"Y": logic.parse("~A")}, 1.0)


def test_ports_read_across_continuation_lines():
    assert decks.subckt_ports(CASES / "continued.spice", "two_line") == ["A", "B", "VGND", "VNB", "VPB",
                                                                          "VPWR", "X"]


def test_missing_netlist_or_subckt_fails():
    with pytest.raises(decks.DeckError):
        decks.subckt_ports(CASES / "nothere.spice", "ulox_inv_1")
    with pytest.raises(decks.DeckError):
        decks.subckt_ports(CASES / "inverter.spice", "nokit_inv_1")


def test_port_that_is_no_supply_and_no_input_fails():
    with pytest.raises(decks.DeckError):
        decks.cell_spec("two_line", CASES / "continued.spice", {"X": logic.parse("~A")})
    with pytest.raises(decks.DeckError):
        decks.cell_spec("ulox_inv_1", CASES / "inverter.spice", {"Z": logic.parse("~A")})


def test_inverter_deck_has_two_leakage_states_and_every_grid_point():
    built = decks.build_deck(inverter_spec(), TT)
    kinds = [job.kind for job in built.jobs]
    assert kinds.count("leakage") == 2
    assert kinds.count("edge") == len(model.SLEWS_NS) * len(model.LOADS_PF_DRIVE_1) == 49
    assert ".lib " in built.text and built.text.splitlines()[1].endswith(" tt")
    lines = built.text.splitlines()
    for job in built.jobs:
        assert lines[job.line - 1] == f"echo @@job {built.jobs.index(job)}"


def test_grids_of_drive_1_and_2():
    assert decks.cell_drive("ulox_xor2_tg_2") == 2 and decks.cell_drive("ulox_tap") == 1
    assert model.loads_pf(2) == tuple(round(2 * load, 9) for load in model.LOADS_PF_DRIVE_1)
    assert model.loads_pf(1)[0] == 0.0005 and model.loads_pf(1)[-1] == 0.08
    assert model.SLEWS_NS[0] == 0.01 and model.SLEWS_NS[-1] == 1.5
    with pytest.raises(ValueError):
        model.loads_pf(0)


def test_ramp_is_the_slew_over_the_20_to_80_share():
    assert decks.ramp_ns(0.06) == pytest.approx(0.1)


def test_corner_names():
    assert corner_name("tt", 1.8, 27) == "tt_027C_1v80"
    assert corner_name("ss", 1.6, 100) == "ss_100C_1v60"
    assert corner_name("ff", 1.95, -40) == "ff_n40C_1v95"
    assert parse_corner("ss,1.6,100") == model.Corner("ss_100C_1v60", "ss", 1.6, 100.0)
    for text in ("nokit,1.8,27", "tt,1.8", "tt,x,27"):
        with pytest.raises(ValueError):
            parse_corner(text)


def test_locked_corners_are_read_in_order():
    names = [corner.name for corner in limits_corners()]
    assert names == ["tt_027C_1v80", "ss_100C_1v60"]
    with pytest.raises(ValueError):
        limits_corners(CASES / "no_corner.toml")


def test_area_from_lef_size():
    assert lef_area(Path("cells/ulox_inv_1/ulox_inv_1.lef")) == pytest.approx(3 * 0.46 * 2.38)
    with pytest.raises(ValueError):
        lef_area(CASES / "no_size.lef")


def test_log_error_names_deck_line_of_its_job():
    built = decks.build_deck(inverter_spec(), TT, points=[(0, 0)])
    log = (CASES / "log_error.txt").read_text()
    with pytest.raises(RunError, match=rf"deck.sp:line {built.jobs[2].line} \(job 2\)"):
        check_log(built, Path("deck.sp"), log)


def test_log_without_end_marker_fails():
    built = decks.build_deck(inverter_spec(), TT, points=[(0, 0)])
    with pytest.raises(RunError, match="stopped"):
        check_log(built, Path("deck.sp"), (CASES / "log_cut.txt").read_text())


def test_clean_log_passes():
    built = decks.build_deck(inverter_spec(), TT, points=[(0, 0)])
    check_log(built, Path("deck.sp"), (CASES / "log_clean.txt").read_text())


def test_operating_point_file():
    values = read_op(CASES / "op_good.txt", ["i(vs_vpwr)"])
    assert values == {"i(vs_vpwr)": pytest.approx(-2.66815e-10)}
    for name in ("op_garbled.txt", "op_two_rows.txt", "nothere.txt"):
        with pytest.raises(MeasureError):
            read_op(CASES / name, ["i(vs_vpwr)"])
    with pytest.raises(MeasureError):
        read_op(CASES / "op_good.txt", ["i(vs_vpb)"])
