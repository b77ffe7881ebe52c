"""The tapcell distance D (Ulox design review, first round, D5) against a hand calculation.

Drives: ulox.template.derive() with the kit's LU.2 and with LU.2 overridden; ulox.layout.draw on
ulox_tap. Measures: tapcell_distance and tap_pitch_in_row, and where ulox_tap's licons sit.
Window: one derive() a case; lengths in nm, exact integers.

Hand calculation. LU.2 = 15 um; a one-site tap is 0.46 um wide, half of it 0.23 um.
D = floor(15 - 0.23) = floor(14.77) = 14 um; tapcell puts in-row taps 2 D = 28 um apart.
Between two taps 28 um apart (centres) the farthest point of the row lies 14 um from a tap centre
and 14 - 0.23 = 13.77 um from the nearer tap's edge: within 15 um.
Just past the limit: LU.2 = 14.2 um gives floor(13.97) = 13 um; LU.2 = 14.23 um still gives 14 um.
D = 15 (the kit's distance passed as D): a 30 um pitch whose midpoint lies 15 um from each tap
centre, where the tap's licons sit and from which Magic measures LU.2 ("must be < 15.0um"), so
there is no margin at all; the same point is 15 - 0.23 = 14.77 um from the tap cell's edge, which
alone does not reject D = 15. The test asserts the template never gives it: D + 0.23 <= LU.2.
D = 30 (the "2 x 15 um" spacing passed as D, D5's case): a 60 um pitch whose midpoint lies 30 um
from a tap centre and 29.77 um from a tap's edge, 14.77 um past LU.2.
"""
from __future__ import annotations

from ulox import tech
from ulox.cells import tap
from ulox.layout.draw import draw
from ulox.template import TEMPLATE, derive

LU2_NM = 15000          # the kit's latch-up distance, LU.2
TAP_WIDTH_NM = 460      # ulox_tap is one site
HALF_TAP_NM = TAP_WIDTH_NM // 2


def lu2(nm: int):
    return lambda name: nm if name == "LU.2" else tech.rule(name)


def farthest(d_nm: int) -> tuple[int, int]:
    """For tapcell distance D: (distance of the row's farthest point from a tap centre, from the
    nearer tap's edge). In-row taps stand 2 D apart, so the farthest point is midway."""
    pitch = 2 * d_nm
    return pitch // 2, pitch // 2 - HALF_TAP_NM


def test_kit_lu2_is_15_um():
    assert tech.rule("LU.2") == LU2_NM


def test_template_distance_is_14_um_and_pitch_28_um():
    assert TEMPLATE.tapcell_distance == (LU2_NM - HALF_TAP_NM) // 1000 * 1000 == 14000
    assert TEMPLATE.tap_pitch_in_row == 2 * TEMPLATE.tapcell_distance == 28000


def test_farthest_point_within_lu2():
    centre, edge = farthest(TEMPLATE.tapcell_distance)
    assert (centre, edge) == (14000, 13770)
    assert edge <= LU2_NM and centre <= LU2_NM
    assert LU2_NM - centre == 1000      # 1 um of margin, measured from the tap's centre


def test_tap_licons_sit_at_the_tap_centre():
    """The distance 'from a tap centre' is Magic's measure: its LU.2 check grows from the tap's
    licon centre, and ulox_tap's licons are centred on x = 0.23 um."""
    cell = draw(tap.description())
    assert cell.width == TAP_WIDTH_NM
    licons = cell.on("licon1")
    assert licons and all(r.x0 + r.x1 == TAP_WIDTH_NM for r in licons)


def test_lu2_just_past_the_limit():
    assert derive(rule=lu2(14230)).tapcell_distance == 14000     # floor(14.23 - 0.23) = 14
    assert derive(rule=lu2(14200)).tapcell_distance == 13000     # floor(13.97) = 13
    assert derive(rule=lu2(14200)).tap_pitch_in_row == 26000


def test_d_equal_to_lu2_has_no_margin():
    """D = 15: midpoint 15 um from a tap centre (no margin against LU.2), 14.77 um from its edge."""
    centre, edge = farthest(LU2_NM)
    assert 2 * LU2_NM == 30000
    assert (centre, edge) == (15000, 14770)
    assert centre == LU2_NM and edge <= LU2_NM
    # The template never gives it: the whole tap stays within LU.2 of the farthest point.
    for lu in (LU2_NM, 14230, 14200, 15229, 15230):
        d = derive(rule=lu2(lu)).tapcell_distance
        assert d + HALF_TAP_NM <= lu < d + HALF_TAP_NM + 1000
        assert d < lu


def test_doubled_spacing_passed_as_d_breaks_lu2():
    """D = 2 x 15 = 30 um (D5): pitch 60 um, midpoint 30 um from a tap centre, 29.77 um from an edge."""
    centre, edge = farthest(2 * LU2_NM)
    assert (centre, edge) == (30000, 29770)
    assert edge > LU2_NM and edge - LU2_NM == 14770
