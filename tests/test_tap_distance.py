"""Tap spacing against a hand calculation."""
from __future__ import annotations

import pytest

from ulox import tech
from ulox.cells import tap
from ulox.layout.draw import draw
from ulox.template import TEMPLATE, derive

# Hand calculation (Ulox design review, first round, D5)
# LU.2 = 15 um and a one-site tap is 0.46 um wide. D = floor(15 - 0.23) = 14 um. OpenROAD's
# tapcell rounds D down to whole sites, 14 / 0.46 = 30.4, so 30 sites = 13.8 um, and puts in-row
# taps twice that apart: 27.6 um. A trial placement of 640 ulox_inv_1 with `tapcell -distance 14`
# gave the same 27.6 um. The farthest point of a row then lies 13.8 um from a tap centre, 1.2 um
# inside LU.2, and Magic measures LU.2 from the tap's licon, which sits at the tap centre.
LU2_NM = 15000
SITE_NM = 460
PLACED_PITCH_NM = 27600


def lu2(nm: int):
    return lambda name: nm if name == "LU.2" else tech.rule(name)


def test_kit_lu2_is_15_um():
    assert tech.rule("LU.2") == LU2_NM


def test_distance_and_placed_pitch():
    assert TEMPLATE.tapcell_distance == 14000
    assert TEMPLATE.tap_pitch_in_row == PLACED_PITCH_NM
    assert PLACED_PITCH_NM % SITE_NM == 0 and PLACED_PITCH_NM // SITE_NM == 60


def test_farthest_point_within_lu2():
    farthest = TEMPLATE.tap_pitch_in_row // 2
    assert farthest == 13800
    assert LU2_NM - farthest == 1200


def test_tap_licons_sit_at_the_tap_centre():
    cell = draw(tap.description())
    assert cell.width == SITE_NM
    licons = cell.on("licon1")
    assert len(licons) == 2 and all(r.x0 + r.x1 == SITE_NM for r in licons)


@pytest.mark.parametrize("latchup, distance, pitch", [
    (14230, 14000, 27600),      # floor(14.23 - 0.23) = 14 um, 30 sites
    (14225, 13000, 25760),      # floor(13.995) = 13 um, 13 / 0.46 = 28.3, so 28 sites
    (15230, 15000, 29440),      # floor(15.0) = 15 um, 15 / 0.46 = 32.6, so 32 sites
    (15225, 14000, 27600),
])
def test_lu2_just_past_each_whole_um(latchup, distance, pitch):
    t = derive(rule=lu2(latchup))
    assert (t.tapcell_distance, t.tap_pitch_in_row) == (distance, pitch)
    assert t.tap_pitch_in_row // 2 + SITE_NM // 2 <= latchup


def test_doubled_spacing_passed_as_d_breaks_lu2():
    """D5: 2 x 15 = 30 um passed as D gives 65 sites (29.9 um) between a tap and the midpoint."""
    sites = 30000 // SITE_NM
    assert sites == 65
    assert sites * SITE_NM - LU2_NM == 14900
