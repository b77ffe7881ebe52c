# Series order study of a cell's pull-up
from pathlib import Path

import pytest

from ulox.study import pullup_order
from ulox.study.pullup_order import OrderError, swap_series, worst

CDL = Path("cells/ulox_xor2_aoi_1/ulox_xor2_aoi_1.cdl")
CASES = Path("tests/cases/pullup_order")
CELL = "ulox_xor2_aoi_1"


def devices(text: str) -> dict[str, list[str]]:
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith("X")}


def test_swap_turns_the_pull_up_round():
    source = devices(CDL.read_text())
    swapped = devices(swap_series(CDL.read_text(), CELL, "P", "VPWR", "Y"))
    print(f"source {source['XMPN']}, swapped {swapped['XMPN']}")
    assert swapped["XMPN"] == ["P", "N", "Y", "VPB"]
    assert swapped["XMPA1"] == ["VPWR", "A", "P", "VPB"]
    assert swapped["XMPB1"] == ["VPWR", "B", "P", "VPB"]
    assert {name: pins for name, pins in swapped.items() if name not in ("XMPN", "XMPA1", "XMPB1")} == \
        {name: pins for name, pins in source.items() if name not in ("XMPN", "XMPA1", "XMPB1")}


def test_swapping_twice_gives_the_source_devices():
    once = swap_series(CDL.read_text(), CELL, "P", "VPWR", "Y")
    assert devices(swap_series(once, CELL, "P", "VPWR", "Y")) == devices(CDL.read_text())


@pytest.mark.parametrize("text, cell, inner, error", [
    (CDL.read_text(), "nocell", "P", "no .subckt nocell"),
    (CDL.read_text(), CELL, "Z", "no device joins Z to VPWR or Y"),
    ((CASES / "no_rail.cdl").read_text(), "probe_aoi21", "P", "no device joins P to VPWR$"),
    ("XMPN P N VPWR VPB sky130_fd_pr__pfet_01v8\n", CELL, "P", "no .subckt"),
])
def test_swap_refuses_what_it_cannot_turn(text, cell, inner, error):
    with pytest.raises(OrderError, match=error):
        swap_series(text, cell, inner, "VPWR", "Y")


def test_worst_is_the_slowest_in_either_order():
    assert worst({"A rise": 120.0, "B rise": 130.5}) == ("B rise", 130.5)
    assert worst({"B rise": 130.5, "A rise": 120.0}) == ("B rise", 130.5)
    with pytest.raises(OrderError, match="no arc"):
        worst({})


def test_missing_netlist_fails(tmp_path, capsys):
    missing = tmp_path / "nothing.cdl"
    with pytest.raises(OrderError, match="no such netlist"):
        pullup_order.run(missing, CELL, "P", "VPWR", "Y", "A ^ B", tmp_path / "run")
    assert pullup_order.main(["--cdl", str(missing), "--folder", str(tmp_path / "run")]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_both_orders_at_both_corners(tmp_path):
    results = pullup_order.run(CDL, CELL, "P", "VPWR", "Y", "A ^ B", tmp_path)
    print(pullup_order.table(results))
    assert sorted(results) == [("source", "ss_100C_1v60"), ("source", "tt_027C_1v80"),
                               ("swapped", "ss_100C_1v60"), ("swapped", "tt_027C_1v80")]
    for delays in results.values():
        assert len(delays) == 8 and all(0 < value < 1000 for value in delays.values())

    # The N pfet at the output speeds the arcs that pass through N, where the other input is 0
    for corner in ("tt_027C_1v80", "ss_100C_1v60"):
        source, swapped = results[("source", corner)], results[("swapped", corner)]
        assert swapped["A rise, B=0: Y rise"] < source["A rise, B=0: Y rise"]
        assert swapped["A fall, B=1: Y rise"] > source["A fall, B=1: Y rise"]
