"""Waveform measurements of the characteriser."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from ulox.char.measure import (MeasureError, charge, crossing, delay, integral, read_wrdata,
                               require_settled, settled, slew, supply_energy)

CASES = Path(__file__).parent / "cases" / "wrdata"

# Written by ngspice 45 from the deck rc_step.sp in the cases folder (1 kOhm, 1 pF, 0.1 ns edges of 1.8 V)
RC_STEP = Path(__file__).parent / "fixtures" / "wrdata" / "rc_step.txt"
RC_NAMES = ["v(a)", "v(y)", "i(v1)"]

VDD = 1.8
NS = 1e-9
STEP = 0.01 * NS


def approx(value):
    return pytest.approx(value, rel=1e-9, abs=1e-21)


def trace(corners, stop=5 * NS):
    """Piecewise-linear waveform through (time, value) corners, sampled every STEP up to stop."""
    t = [k * STEP for k in range(round(stop / STEP) + 1)]
    values = []
    for x in t:
        value = corners[0][1] if x <= corners[0][0] else corners[-1][1]
        for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
            if x0 <= x <= x1:
                value = y0 + (y1 - y0) * (x - x0) / (x1 - x0)
                break
        values.append(value)
    return t, values


# A rising ramp from 1 to 2 ns and a falling one from 1 to 2 ns
T, RISE = trace([(1 * NS, 0.0), (2 * NS, VDD)])
_, FALL = trace([(1 * NS, VDD), (2 * NS, 0.0)])


# Crossings

def test_crossing_of_ramp():
    # 0.9 V is half of the 1 ns ramp, so 1.5 ns
    assert crossing(T, RISE, VDD / 2, True, 0.0) == approx(1.5 * NS)
    assert crossing(T, FALL, VDD / 2, False, 0.0) == approx(1.5 * NS)


def test_crossing_at_top_and_just_past_it():
    assert crossing(T, RISE, VDD, True, 0.0) == approx(2 * NS)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(T, RISE, VDD + 1e-6, True, 0.0)


def test_crossing_at_after_and_just_past_it():
    middle = crossing(T, RISE, VDD / 2, True, 0.0)
    assert crossing(T, RISE, VDD / 2, True, middle) == middle
    with pytest.raises(MeasureError):
        crossing(T, RISE, VDD / 2, True, middle + 1e-15)


def test_crossing_just_off_the_rail_an_edge_leaves():
    # A crossing needs the waveform on the near side of the level first, so the rail an edge
    # rests on before it starts is never crossed
    print("rising edge from 0 V: 1 uV found, 0 V not; falling edge from 1.8 V: 1.8 V - 1 uV found, 1.8 V not")
    assert crossing(T, RISE, 1e-6, True, 0.0) == approx(1 * NS + 1e-6 / VDD * NS)
    with pytest.raises(MeasureError, match="no rising crossing of 0 V"):
        crossing(T, RISE, 0.0, True, 0.0)
    assert crossing(T, FALL, VDD - 1e-6, False, 0.0) == approx(1 * NS + 1e-6 / VDD * NS)
    with pytest.raises(MeasureError, match="no falling crossing of 1.8 V"):
        crossing(T, FALL, VDD, False, 0.0)


def test_falling_crossing_at_bottom_and_just_past_it():
    assert crossing(T, FALL, 0.0, False, 0.0) == approx(2 * NS)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing(T, FALL, -1e-6, False, 0.0)


def test_crossing_of_two_points_and_of_one():
    assert crossing([0.0, 1 * NS], [0.0, VDD], VDD / 2, True, 0.0) == approx(0.5 * NS)
    with pytest.raises(MeasureError, match="1 time points, at least 2 needed"):
        crossing([0.0], [0.0], VDD / 2, True, 0.0)


def test_crossing_in_wrong_direction_is_not_taken():
    # Falls through 0.9 V at 1.25 ns, rises through it at 2.75 ns
    t, dip = trace([(1 * NS, VDD), (1.5 * NS, 0.0), (2.5 * NS, 0.0), (3 * NS, VDD)])
    assert crossing(t, dip, VDD / 2, True, 0.0) == approx(2.75 * NS)
    assert crossing(t, dip, VDD / 2, False, 0.0) == approx(1.25 * NS)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing(T, RISE, VDD / 2, False, 0.0)


def test_crossing_of_garbled_waveform():
    with pytest.raises(MeasureError, match="values for"):
        crossing(T, RISE[:-1], VDD / 2, True, 0.0)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        crossing([0.0, 1 * NS, 1 * NS], [0.0, 1.0, 1.8], VDD / 2, True, 0.0)
    with pytest.raises(MeasureError, match="not finite"):
        crossing([0.0, 1 * NS, 2 * NS], [0.0, math.nan, 1.8], VDD / 2, True, 0.0)
    with pytest.raises(MeasureError, match="not finite"):
        crossing([0.0, math.inf, 2 * NS], [0.0, 1.0, 1.8], VDD / 2, True, 0.0)


# Slews

def test_slew_of_ramp():
    # 20 to 80 per cent of a 1 ns ramp takes 0.6 ns
    assert slew(T, RISE, VDD, True, 0.0) == approx(0.6 * NS)
    assert slew(T, FALL, VDD, False, 0.0) == approx(0.6 * NS)


def test_slew_of_edge_reaching_79_per_cent_fails():
    _, short = trace([(1 * NS, 0.0), (2 * NS, 0.79 * VDD)])
    with pytest.raises(MeasureError, match="rising slew"):
        slew(T, short, VDD, True, 0.0)
    _, short = trace([(1 * NS, VDD), (2 * NS, 0.21 * VDD)])
    with pytest.raises(MeasureError, match="falling slew"):
        slew(T, short, VDD, False, 0.0)


def test_slew_of_edge_reaching_81_per_cent():
    # Rises by 81 per cent of the supply in 1 ns, so 20 to 80 per cent takes 0.6 / 0.81 ns
    _, short = trace([(1 * NS, 0.0), (2 * NS, 0.81 * VDD)])
    assert slew(T, short, VDD, True, 0.0) == approx(0.6 / 0.81 * NS)


# An edge from 0.1 V below ground to 0.1 V above the supply, 2 V/ns, so 0 and 100 per cent are crossed
_, WIDE = trace([(1 * NS, -0.1), (2 * NS, VDD + 0.1)])


def test_slew_thresholds_at_0_and_100_per_cent():
    # 0 V at 1.05 ns and 1.8 V at 1.95 ns
    found = slew(T, WIDE, VDD, True, 0.0, 0.0, 100.0)
    print(f"0-100 % slew of the wide edge: {found / NS:.6f} ns")
    assert found == approx(0.9 * NS)


@pytest.mark.parametrize("lower, upper", [(-1e-9, 80.0), (20.0, 100.0 + 1e-9), (50.0, 50.0), (80.0, 20.0)])
def test_slew_thresholds_out_of_bounds_or_order_fail(lower, upper):
    print(f"slew thresholds {lower:g} and {upper:g} per cent: must fail")
    with pytest.raises(MeasureError, match="out of order"):
        slew(T, WIDE, VDD, True, 0.0, lower, upper)


def test_slew_thresholds_just_apart():
    # 0.001 per cent of 1.8 V at 2 V/ns
    found = slew(T, WIDE, VDD, True, 0.0, 50.0, 50.001)
    print(f"50 to 50.001 % slew: {found / NS:.3g} ns")
    assert found == pytest.approx(1e-5 * VDD / 2.0 * NS, rel=1e-6)


@pytest.mark.parametrize("vdd", [0.0, -VDD])
def test_slew_and_delay_of_a_supply_not_above_0_fail(vdd):
    with pytest.raises(MeasureError, match="must be positive"):
        slew(T, RISE, vdd, True, 0.0)
    with pytest.raises(MeasureError, match="must be positive"):
        delay(T, RISE, FALL, vdd, True, False, 0.0)


def test_slew_and_delay_of_a_supply_just_above_0():
    # At 1 nV the thresholds sit just off ground, on the first and last samples of each ramp
    tiny = 1e-9
    print(f"supply {tiny:g} V: slew {slew(T, RISE, tiny, True, 0.0) / NS:.3g} ns, "
          f"delay {delay(T, RISE, FALL, tiny, True, False, 0.0) / NS:.6f} ns")
    assert slew(T, RISE, tiny, True, 0.0) == approx(0.6 * tiny / VDD * NS)
    assert delay(T, RISE, FALL, tiny, True, False, 0.0) == approx((1 - tiny / VDD) * NS)


# Delays

def test_negative_delay():
    # The input crosses 0.9 V at 2 ns, the output at 1.4 ns
    _, slow_input = trace([(1 * NS, 0.0), (3 * NS, VDD)])
    _, fast_output = trace([(1.2 * NS, VDD), (1.6 * NS, 0.0)])
    assert delay(T, slow_input, fast_output, VDD, True, False, 1 * NS) == approx(-0.6 * NS)


def test_delay_of_output_that_never_switches():
    with pytest.raises(MeasureError, match="delay output"):
        delay(T, RISE, RISE, VDD, True, False, 0.0)


# Integrals

# A current of -2 mA for 1 ns with 0.1 ns edges: the source delivers 2 mA x 1.1 ns = 2.2 pC
PULSE_CORNERS = [(1 * NS, 0.0), (1.1 * NS, -2e-3), (2.1 * NS, -2e-3), (2.2 * NS, 0.0)]
_, PULSE = trace(PULSE_CORNERS)


def test_charge_of_pulse():
    assert charge(T, PULSE, 0.0, 5 * NS) == approx(2.2e-12)
    assert integral(T, PULSE, 0.0, 5 * NS) == approx(-2.2e-12)


def test_charge_with_bounds_between_samples():
    # 1.005 to 1.105 ns: the edge from 0.1 mA to 2 mA (0.095 ns at 1.05 mA), then 0.005 ns at 2 mA
    assert charge(T, PULSE, 1.005 * NS, 1.105 * NS) == approx(0.095 * NS * 1.05e-3 + 0.005 * NS * 2e-3)


def test_charge_with_bounds_outside_data():
    assert charge(T, PULSE, T[0], T[-1]) == approx(2.2e-12)
    with pytest.raises(MeasureError, match="outside the data"):
        charge(T, PULSE, T[0] - 1e-15, T[-1])
    with pytest.raises(MeasureError, match="outside the data"):
        charge(T, PULSE, T[0], T[-1] + 1e-15)
    with pytest.raises(MeasureError, match="not in order"):
        charge(T, PULSE, 1 * NS, 1 * NS)
    with pytest.raises(MeasureError, match="not in order"):
        charge(T, PULSE, 2 * NS, 1 * NS)


def test_charge_over_bounds_1_fs_apart():
    # 2 mA on the pulse's flat top for 1 fs
    assert charge(T, PULSE, 1.5 * NS, 1.5 * NS + 1e-15) == pytest.approx(2e-18, rel=1e-6)


# Supply energy

def test_supply_energy_of_two_supplies():
    # 1.8 V x 2.2 pC from vpwr and 1.8 V x 0.55 pC from vpb
    quarter = [value / 4 for value in PULSE]
    expected = 1.8 * 2.2e-12 + 1.8 * 0.55e-12
    forward = supply_energy(T, {"i(vvpwr)": PULSE, "i(vvpb)": quarter},
                            {"i(vvpwr)": 1.8, "i(vvpb)": 1.8}, 0.0, 5 * NS)
    backward = supply_energy(T, {"i(vvpb)": quarter, "i(vvpwr)": PULSE},
                             {"i(vvpb)": 1.8, "i(vvpwr)": 1.8}, 0.0, 5 * NS)
    assert forward == approx(expected)
    assert backward == forward


def test_supply_energy_of_ground_is_zero():
    sink = [-value for value in PULSE]
    alone = supply_energy(T, {"i(vvpwr)": PULSE}, {"i(vvpwr)": 1.8}, 0.0, 5 * NS)
    with_ground = supply_energy(T, {"i(vvpwr)": PULSE, "i(vvgnd)": sink},
                                {"i(vvpwr)": 1.8, "i(vvgnd)": 0.0}, 0.0, 5 * NS)
    assert with_ground == alone == approx(1.8 * 2.2e-12)


def test_supply_energy_with_unmatched_supplies():
    with pytest.raises(MeasureError, match="voltages of"):
        supply_energy(T, {"i(vvpwr)": PULSE}, {"i(vvpb)": 1.8}, 0.0, 5 * NS)
    with pytest.raises(MeasureError, match="no supplies"):
        supply_energy(T, {}, {}, 0.0, 5 * NS)


# Settling

def test_settled_at_tolerance_and_just_past_it():
    # The ramp is at 0.9 V at 1.5 ns
    assert settled(T, RISE, 1.0, 0.1 + 1e-9, 1.5 * NS)
    assert not settled(T, RISE, 1.0, 0.1 - 1e-9, 1.5 * NS)
    require_settled(T, RISE, VDD, 0.0, 3 * NS, "output high")
    with pytest.raises(MeasureError, match="output high"):
        require_settled(T, RISE, VDD, 0.01, 1.5 * NS, "output high")
    with pytest.raises(MeasureError, match="outside the data"):
        settled(T, RISE, VDD, 0.01, 6 * NS)


def test_settled_above_the_level():
    # 0.9 V against a level of 0.8 V
    assert settled(T, RISE, 0.8, 0.1 + 1e-9, 1.5 * NS)
    assert not settled(T, RISE, 0.8, 0.1 - 1e-9, 1.5 * NS)


def test_settled_tolerance_of_0_and_below():
    assert settled(T, RISE, VDD, 0.0, 3 * NS)
    with pytest.raises(MeasureError, match="tolerance -1e-12 V is negative"):
        settled(T, RISE, VDD, -1e-12, 3 * NS)


# Reading wrdata files

def test_read_rc_step():
    data = read_wrdata(RC_STEP, RC_NAMES)
    assert list(data) == ["time"] + RC_NAMES
    assert len(data["time"]) == 320
    assert data["time"][0] == 0.0 and data["time"][-1] == 6e-9

    # Row 66 of the file reads 1.1 ns, 1.8 V, 87.0657807 mV, -1.71293422 mA
    row = data["time"].index(1.1e-9)
    assert (data["v(a)"][row], data["v(y)"][row], data["i(v1)"][row]) == (1.8, 8.70657807e-02, -1.71293422e-03)


def test_measures_of_rc_step():
    data = read_wrdata(RC_STEP, RC_NAMES)
    t = data["time"]

    # Input edge from 1 to 1.1 ns
    assert crossing(t, data["v(a)"], 0.9, True, 0.0) == approx(1.05e-9)
    assert slew(t, data["v(a)"], VDD, True, 0.0) == approx(0.06e-9)

    # Output of an RC (1 ns) driven by a 0.1 ns ramp: after the ramp it is
    # 1.8 V x (1 - 10 (e^0.1 - 1) e^-(t - 1 ns)/1 ns), which is 0.9 V at 1 ns + ln(20 (e^0.1 - 1)) ns
    assert crossing(t, data["v(y)"], 0.9, True, 0.0) == pytest.approx(
        1e-9 + math.log(20 * (math.exp(0.1) - 1)) * 1e-9, rel=1e-4)

    # The source delivers the charge of the 1 pF capacitor, 1 pF x 1.56819435 V at 3.1 ns
    assert charge(t, data["i(v1)"], 0.0, 3.1e-9) == pytest.approx(1.56819435e-12, rel=1e-4)


def test_read_two_rows():
    data = read_wrdata(CASES / "two_rows.txt", ["V(Y)"])
    assert data == {"time": [0.0, 1.002e-9], "V(Y)": [0.0, 7.18562874e-05]}


def test_read_time_rising_by_the_last_printed_digit():
    data = read_wrdata(CASES / "time_close.txt", ["v(y)"])
    assert data["time"] == [0.0, 1.002e-9, 1.00200001e-9]


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "cannot read"),
    ("empty.txt", "empty file"),
    ("one_row.txt", "1 rows of data"),
    ("garbled_row.txt", "line 3: 'oops' is not a number"),
    ("short_row.txt", "line 3 has 3 fields"),
    ("long_row.txt", "line 3 has 5 fields"),
    ("nan.txt", "line 3: v.y. is nan"),
    ("inf.txt", "line 3: v.y. is inf"),
    ("time_repeated.txt", "not increasing"),
    ("time_decreasing.txt", "not increasing"),
    ("no_vecnames.txt", "must begin with time"),
    ("no_singlescale.txt", "repeats a name"),
])
def test_read_bad_file(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, ["v(y)"])


def test_read_missing_column():
    with pytest.raises(MeasureError, match=r"no column 'v\(z\)'"):
        read_wrdata(RC_STEP, ["v(a)", "v(z)"])
