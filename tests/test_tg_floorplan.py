# Floor-plan search of ulox_xor2_tg_1
from pathlib import Path

import pytest

from ulox.study import tg_floorplan as plan

CDL = Path("cells/ulox_xor2_tg_1/ulox_xor2_tg_1.cdl")
CASES = Path("tests/cases/tg_floorplan")


@pytest.fixture(scope="module")
def devices():
    return plan.read_devices(CDL)


@pytest.fixture(scope="module")
def found(devices):
    """The plans of each mode, searched once."""
    return {mode: plan.search(devices, plan.spacing(), mode) for mode in ("full", "half", "join")}


@pytest.mark.parametrize("mode, width", [("full", 3710), ("half", 3230), ("join", 3190)])
def test_least_widths_reproduce_the_review(found, mode, width):
    # Ulox design review, third round, D15: 3.71 um with full columns, 3.19 um with joined halves
    print(f"{mode}: {found[mode][0].width} nm, {len(found[mode])} plans")
    assert found[mode][0].width == width
    assert all(p.width == width for p in found[mode])


def test_join_mode_fits_7_sites_and_full_mode_needs_9(found):
    assert found["join"][0].sites() == 7
    assert found["full"][0].sites() == 9


def test_the_narrowest_plan_comes_first_whatever_the_order_of_the_devices(devices, found):
    forward = found["join"]
    backward = plan.search(list(reversed(devices)), plan.spacing(), "join")
    assert forward[0].width == backward[0].width
    assert sorted(p.key() for p in forward) == sorted(p.key() for p in backward)


@pytest.mark.parametrize("name, message", [
    ("nothere.cdl", "no such netlist"),
    ("short_line.cdl", "cannot read"),
    ("resistor.cdl", "neither an nfet nor a pfet"),
])
def test_unreadable_netlists_fail(name, message):
    with pytest.raises(plan.PlanError, match=message):
        plan.read_devices(CASES / name)
