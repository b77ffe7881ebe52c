# Waveform measurements
#
# The waveforms are in the units that ngspice writes (seconds, volts, amps).
from __future__ import annotations

import math
from bisect import bisect_left, bisect_right
from pathlib import Path


# A run may end this share of its stop time short, since ngspice prints its last time rounded
STOP_SHARE = 1e-6


class MeasureError(ValueError):
    pass


def require_run_end(t, stop: float, what: str) -> None:
    """Refuse a run whose last time point falls short of its stop."""
    if t[-1] < stop * (1 - STOP_SHARE):
        raise MeasureError(f"{what}: run ends at {t[-1]:.4g} s, before {stop:.4g} s")


def read_wrdata(path, names: list[str]) -> dict[str, list[float]]:
    """Columns "time" and each of names from a wrdata file written with wr_singlescale and wr_vecnames.

    Names are matched without regard to case, as SPICE names are.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Check the header
    header = [name.lower() for name in lines[0][1]]
    if header[0] != "time":
        raise MeasureError(f"{path}: header must begin with time (set wr_vecnames), not {lines[0][1][0]!r}")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: header repeats a name (set wr_singlescale): {' '.join(lines[0][1])}")
    wanted = {"time": 0}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name!r} in header {' '.join(lines[0][1])}")
        wanted[name] = header.index(name.lower())

    # Read the rows
    columns: dict[str, list[float]] = {name: [] for name in wanted}
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        for name, index in wanted.items():
            try:
                value = float(fields[index])
            except ValueError:
                raise MeasureError(f"{path}: line {number}: {fields[index]!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number}: {name} is {fields[index]}")
            columns[name].append(value)

    # Check the time axis
    time = columns["time"]
    if len(time) < 2:
        raise MeasureError(f"{path}: {len(time)} rows of data, at least 2 needed")
    for k in range(1, len(time)):
        if time[k] <= time[k - 1]:
            raise MeasureError(f"{path}: time {time[k]:g} s follows {time[k - 1]:g} s, not increasing")
    return columns


def _check(t, values, what: str) -> None:
    if len(t) != len(values):
        raise MeasureError(f"{what}: {len(values)} values for {len(t)} time points")
    if len(t) < 2:
        raise MeasureError(f"{what}: {len(t)} time points, at least 2 needed")
    if not all(math.isfinite(x) for x in t) or not all(math.isfinite(x) for x in values):
        raise MeasureError(f"{what}: waveform holds a value that is not finite")
    if any(t[k] <= t[k - 1] for k in range(1, len(t))):
        raise MeasureError(f"{what}: time is not strictly increasing")


def _value_at(t, v, at: float, what: str) -> float:
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"{what}: time {at:g} s is outside the data, {t[0]:g} to {t[-1]:g} s")
    k = bisect_left(t, at)
    if t[k] == at:
        return v[k]
    return v[k - 1] + (v[k] - v[k - 1]) * (at - t[k - 1]) / (t[k] - t[k - 1])


def _crossing(t, v, level: float, rising: bool, after: float, what: str) -> float:
    _check(t, v, what)
    start = max(bisect_left(t, after) - 1, 0)
    for k in range(start, len(t) - 1):
        before, next_ = v[k], v[k + 1]
        if rising and not before < level <= next_:
            continue
        if not rising and not before > level >= next_:
            continue
        # Take a crossing inside the segment only from after onwards
        time = t[k] + (level - before) * (t[k + 1] - t[k]) / (next_ - before)
        if time >= after:
            return time
    direction = "rising" if rising else "falling"
    raise MeasureError(f"{what}: no {direction} crossing of {level:g} V at or after {after:g} s")


def crossing(t, v, level: float, rising: bool, after: float) -> float:
    """Time of the first crossing of level in the given direction at or after the time after."""
    return _crossing(t, v, level, rising, after, "waveform")


def delay(t, v_in, v_out, vdd: float, in_rising: bool, out_rising: bool, after: float,
          threshold_pct: float = 50.0) -> float:
    """Output threshold crossing minus input threshold crossing; both are searched from after.

    Pass the start of the input edge as after. A fast cell driven by a slow input can switch
    before its input reaches the threshold, so the delay may be negative.
    """
    if vdd <= 0:
        raise MeasureError(f"delay: supply {vdd:g} V must be positive")
    level = vdd * threshold_pct / 100
    start = _crossing(t, v_in, level, in_rising, after, "delay input")
    end = _crossing(t, v_out, level, out_rising, after, "delay output")
    return end - start


def slew(t, v, vdd: float, rising: bool, after: float,
         lower_pct: float = 20.0, upper_pct: float = 80.0) -> float:
    """Time between the lower and upper thresholds of the first edge after the time after."""
    if vdd <= 0:
        raise MeasureError(f"slew: supply {vdd:g} V must be positive")
    if not 0 <= lower_pct < upper_pct <= 100:
        raise MeasureError(f"slew: thresholds {lower_pct:g} and {upper_pct:g} per cent are out of order")
    lower, upper = vdd * lower_pct / 100, vdd * upper_pct / 100
    if rising:
        first = _crossing(t, v, lower, True, after, "rising slew")
        return _crossing(t, v, upper, True, first, "rising slew") - first
    first = _crossing(t, v, upper, False, after, "falling slew")
    return _crossing(t, v, lower, False, first, "falling slew") - first


def _integral(t, y, t0: float, t1: float, what: str) -> float:
    _check(t, y, what)
    if not t0 < t1:
        raise MeasureError(f"{what}: bounds {t0:g} to {t1:g} s are not in order")
    points = [(t0, _value_at(t, y, t0, what))]
    points += [(t[k], y[k]) for k in range(bisect_right(t, t0), bisect_left(t, t1))]
    points.append((t1, _value_at(t, y, t1, what)))
    return sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(points, points[1:]))


def integral(t, y, t0: float, t1: float) -> float:
    """Trapezoid integral of y from t0 to t1."""
    return _integral(t, y, t0, t1, "integral")


def settled(t, v, level: float, tolerance: float, at: float) -> bool:
    """Whether the value at the time at lies within tolerance of level."""
    _check(t, v, "settled")
    if tolerance < 0:
        raise MeasureError(f"settled: tolerance {tolerance:g} V is negative")
    return abs(_value_at(t, v, at, "settled") - level) <= tolerance


def require_settled(t, v, level: float, tolerance: float, at: float, what: str) -> None:
    if not settled(t, v, level, tolerance, at):
        value = _value_at(t, v, at, what)
        raise MeasureError(f"{what}: {value:g} V at {at:g} s, not within {tolerance:g} V of {level:g} V")


def supply_energy(t, currents: dict[str, list[float]], volts: dict[str, float], t0: float, t1: float) -> float:
    """Energy in joules drawn from the supplies between t0 and t1.

    A voltage source's current flows from + through the source to -, so a supply that
    delivers current reads negative.
    """
    if not currents:
        raise MeasureError("supply energy: no supplies given")
    if currents.keys() != volts.keys():
        raise MeasureError(f"supply energy: currents of {sorted(currents)} but voltages of {sorted(volts)}")

    # Sum in name order so that the result does not depend on the order of the dicts
    return sum(-volts[name] * _integral(t, currents[name], t0, t1, f"supply energy of {name}")
               for name in sorted(currents))


def charge(t, i, t0: float, t1: float) -> float:
    """Charge delivered by a source whose current is i, from t0 to t1."""
    return -_integral(t, i, t0, t1, "charge")
