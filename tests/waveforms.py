"""Synthetic waveforms for the bench and characteriser tests."""
from __future__ import annotations


def pwl(corners, at):
    """Value at time `at` of the piecewise-linear waveform through (time, value) corners."""
    if at <= corners[0][0]:
        return corners[0][1]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        if at <= x1:
            return y0 + (y1 - y0) * (at - x0) / (x1 - x0)
    return corners[-1][1]
