"""The template derivation (ulox.template.derive) against the kit's rules and just past each limit.

Drives: derive() with the real rule lookup (ulox.tech.rule), and with a lookup that changes one
rule (or two) and passes every other through. Measures: the derived numbers, or the TemplateError
and the rule its message names. Window: one derive() call a case, a few ms each, after the kit's
technology has loaded once (about 9 s).

Each limit below follows from the real rules by the arithmetic in its comment. Real rules (nm): x.1b 5,
li.1 = li.3 = 170, via.1a 150, via.4a 55, m1.1 = m1.2 = 140, ct.1 170, ct.2 190, m1.4 30, poly.8 130,
poly.2 210, licon.1 170, licon.7 120, licon.9 110, licon.14 190, licon.15 100, nsd.1 380, nsd.2 380,
nsd.5a 125, difftap.2 420, difftap.2_sc 360, difftap.3 270, difftap.8 180, difftap.9 340,
difftap.11 130, nwell.1 840, npc.1 270, LU.2 15000. With them: track 1 at y = 510, edge clearance
235, n/p gap 595, Wn 420, so Wp = 2380 - 2 x 235 - 595 - 420 = 895.
"""
from __future__ import annotations

import pytest

from ulox import tech
from ulox.template import TEMPLATE, TemplateError, derive


def with_rules(changes: dict[str, int]):
    """A rule lookup around ulox.tech.rule: the values in `changes` (nm, by kit rule name) and the
    kit's value for every other rule. Each changed name must be a rule ulox.tech holds."""
    for name in changes:
        assert name in tech.rules(), f"the test changes {name!r}, which ulox.tech does not hold"

    def lookup(name: str) -> int:
        return changes[name] if name in changes else tech.rule(name)
    return lookup


# ---------------------------------------------------------------------------------------------
# The real rules.

def test_real_rules_give_the_planned_numbers():
    t = TEMPLATE
    assert t.row_height == 2380
    assert t.track_pitch == 340
    assert t.met1_rail_width == 480
    assert t.diff_edge_clearance == 235
    assert t.np_gap == 595
    assert t.wn_plus_wp_max == 1315
    assert t.wn == 420
    assert t.wp == 895
    assert t.nwell_bottom == 1030
    assert t.tapcell_distance == 14000
    assert t.tap_pitch_in_row == 28000


def test_tracks_and_pin_x():
    t = TEMPLATE
    assert [t.track_y(k) for k in range(7)] == [170, 510, 850, 1190, 1530, 1870, 2210]
    assert [t.pin_x(i) for i in range(3)] == [230, 690, 1150]
    for k in (-1, 7):
        with pytest.raises(TemplateError, match=f"track {k}"):
            t.track_y(k)


def test_real_template_keeps_the_rules_it_derives_from():
    """Re-check the real template's geometry, rule by rule, independently of derive's own checks."""
    t, r = TEMPLATE, tech.rule
    lengths = {k: d.nm for k, d in t.values.items() if k not in ("first_pin_track", "last_pin_track")}
    assert {k: nm for k, nm in lengths.items() if nm % r("x.1b")} == {}, "off the x.1b grid"
    assert (t.met1_rail_width // 2) % r("x.1b") == 0 and (t.li1_rail_width // 2) % r("x.1b") == 0
    # A via on track 1 with via.4a towards the rail keeps m1.2 from the rail; so does an mcon (m1.4).
    assert t.track_y(1) - r("via.1a") // 2 - r("via.4a") - t.met1_rail_width // 2 >= r("m1.2")
    assert t.track_y(1) - r("ct.1") // 2 - r("m1.4") - t.met1_rail_width // 2 >= r("m1.2")
    # Flipped rows: poly ends (poly.8 past diffusion) face each other at poly.2 or more.
    assert 2 * (t.ndiff_bottom - r("poly.8")) >= r("poly.2")
    assert 2 * (t.row_height - t.pdiff_top - r("poly.8")) >= r("poly.2")
    assert t.pdiff_top == t.row_height - t.diff_edge_clearance
    # Poly licon: licon.14 from both diffusions, licon.9 from psdm, npc around it by licon.15.
    assert t.poly_licon_bottom - t.ndiff_top >= r("licon.14")
    assert t.pdiff_bottom - t.poly_licon_top >= r("licon.14")
    assert t.psdm_bottom - t.poly_licon_top >= r("licon.9")
    assert t.poly_licon_bottom - t.npc_bottom >= r("licon.15")
    assert t.npc_top - t.poly_licon_top >= r("licon.15")
    assert t.npc_top - t.npc_bottom >= r("npc.1")
    # nwell edge: difftap.9 above n-diffusion, difftap.8 below p-diffusion.
    assert t.nwell_bottom - t.ndiff_top >= r("difftap.9")
    assert t.pdiff_bottom - t.nwell_bottom >= r("difftap.8")
    assert t.row_height - t.nwell_bottom >= r("nwell.1")
    assert t.site_width + 2 * t.nwell_overhang >= r("nwell.1")
    # Implants enclose diffusion by nsd.5a and are at least nsd.2 tall.
    assert t.nsdm_top - t.ndiff_top >= r("nsd.5a") and t.pdiff_bottom - t.psdm_bottom >= r("nsd.5a")
    assert t.nsdm_top >= r("nsd.2") and t.row_height - t.psdm_bottom >= r("nsd.2")
    # Tap: p-tap difftap.11 below nwell, n-tap difftap.8 inside it, each in its implant band.
    assert t.nwell_bottom - t.ptap_top >= r("difftap.11")
    assert t.ntap_bottom - t.nwell_bottom >= r("difftap.8")
    assert t.tap_psdm_top - t.ptap_top >= r("nsd.5a")
    assert t.ntap_bottom - t.tap_nsdm_bottom >= r("nsd.5a")
    assert t.ptap_top - r("difftap.3") // 2 >= r("licon.1") + 2 * r("licon.7")


def test_derive_with_the_real_lookup_is_the_template():
    assert {k: v.nm for k, v in derive().values.items()} == \
        {k: v.nm for k, v in TEMPLATE.values.items()}
    assert {k: v.nm for k, v in derive(rule=with_rules({})).values.items()} == \
        {k: v.nm for k, v in TEMPLATE.values.items()}


# ---------------------------------------------------------------------------------------------
# Just past each limit. (rule, value that passes, value that fails, what the error names)
# The passing value is the last grid step inside the limit, the failing one the next.

LIMITS = [
    # li.1 + li.3 must be the specified 340 nm pitch: one grid step either way fails.
    ("li.1", 170, 175, "track pitch 345"),
    ("li.1", 170, 165, "track pitch 335"),
    ("li.3", 170, 175, "track pitch 345"),
    ("li.3", 170, 165, "track pitch 335"),
    # x.1b = 10: half of via.1a (75) is off the grid.
    ("x.1b", 5, 10, "half of via.1a is off the grid"),
    # rail = 2 x (510 - via.1a/2 - via.4a - m1.2) >= m1.1 = 140, i.e. via.1a/2 + via.4a + m1.2 <= 440.
    # via.1a steps by 10 nm (its half is centred on a track): 2 x (510 - 245 - 55 - 140) = 140;
    # 500 gives 2 x (510 - 250 - 55 - 140) = 130.
    ("via.1a", 490, 500, "under m1.1"),
    ("via.1a", 150, 155, "half of via.1a is off the grid"),
    ("via.4a", 225, 230, "under m1.1"),        # 2 x (510 - 75 - 225 - 140) = 140; 230 gives 130
    ("m1.2", 310, 315, "under m1.1"),          # 2 x (510 - 75 - 55 - 310) = 140; 315 gives 130
    ("m1.1", 480, 485, "under m1.1"),          # the rail is 480
    # The rail is also held to an mcon on track 1: 2 x (510 - ct.1/2 - m1.4 - 140) >= m1.1 = 140,
    # i.e. m1.4 <= 215. ct.1 meets one-mcon-a-site (ct.1 + ct.2 <= 460) first: 270 + 190 = 460.
    ("ct.1", 270, 280, "breaks ct.2"),
    ("ct.1", 170, 175, "half of ct.1 is off the grid"),
    ("m1.4", 215, 220, "under m1.1"),          # 2 x (510 - 85 - 215 - 140) = 140; 220 gives 130
    # One mcon a site: ct.1 + ct.2 <= 460.
    ("ct.2", 290, 295, "breaks ct.2"),
    # Wp = 2380 - 2 x clear - 595 - 420 >= 420 (difftap.2) needs clear = poly.8 + poly.2/2 <= 472.5.
    ("poly.8", 365, 370, "difftap.2"),         # clear 470: Wp 425; clear 475: Wp 415
    ("poly.2", 680, 690, "difftap.2"),         # clear 130 + 340 = 470; 130 + 345 = 475
    ("poly.2", 210, 215, "half of poly.2 is off the grid"),
    # A smaller clearance lowers the row psdm and with it the tap's p-tap: p-tap top = row psdm
    # bottom - nsd.1 - nsd.5a = (clear + 420 + 595 - 125) - 380 - 125 = clear + 385, and the p-tap
    # from 135 must hold licon.1 + 2 x licon.7 = 410: clear >= 160.
    ("poly.8", 55, 50, "no licon fits in the tap"),    # clear 55 + 105 = 160; 155
    ("poly.2", 60, 50, "no licon fits in the tap"),   # clear 130 + 30 = 160; 130 + 25 = 155
    # The n/p gap: licon.14 + licon.1 + licon.9 + nsd.5a <= 1910 - 420 - 420 = 1070 keeps Wp >= 420.
    ("licon.14", 665, 670, "difftap.2"),       # 665 + 170 + 110 + 125 = 1070
    ("licon.9", 585, 590, "difftap.2"),        # 190 + 170 + 585 + 125 = 1070
    # licon.1: the npc strip licon.1 + 2 x licon.15 >= npc.1 = 270 below; the tap's licon above.
    ("licon.1", 70, 60, "npc strip is narrower than npc.1"),
    # Above: gap = 425 + licon.1 (licon.1 + 425 > 520); the nwell edge at (995 + 655 + gap - 180)/2
    # on the grid, the n-tap from nwell + 180 to 2245 must hold licon.1 + 240:
    # 580: nwell 1235, n-tap 1415..2245 = 830 >= 820; 590: nwell 1240, 1420..2245 = 825 < 830.
    ("licon.1", 580, 590, "no licon fits in the tap"),
    ("licon.1", 170, 175, "half of licon.1 is off the grid"),
    # nsd.5a: the tap's p-tap top = row psdm bottom (1125) - nsd.1 - nsd.5a >= 135 + 410.
    ("nsd.5a", 200, 205, "no licon fits in the tap"),
    ("nsd.1", 455, 460, "no licon fits in the tap"),       # 1125 - 455 - 125 = 545
    ("difftap.11", 485, 490, "no licon fits in the tap"),  # p-tap top = 1030 - 485 = 545
    ("licon.7", 155, 160, "no licon fits in the tap"),     # 170 + 2 x 155 = 480 <= 620 - 135
    # difftap.3: the tap starts difftap.3/2 from the edge: 620 - 210 = 410; 620 - 215 = 405.
    ("difftap.3", 420, 430, "no licon fits in the tap"),
    ("difftap.3", 270, 275, "half of difftap.3 is off the grid"),
    # nwell edge limits (see also test_no_nwell_edge_fits):
    # difftap.9 > 415 sets the gap (difftap.9 + 180); the nwell edge sits at 655 + difftap.9 and
    # the nwell in one row, 2380 - 655 - difftap.9, must keep nwell.1 = 840.
    ("difftap.9", 885, 890, "nwell.1"),
    # difftap.8 > 255 sets the gap (340 + difftap.8) <= 1070.
    ("difftap.8", 730, 735, "difftap.2"),
    # The transistor widths.
    ("difftap.2_sc", 420, 425, "difftap.2_sc"),   # Wn = 420
    ("difftap.2", 895, 900, "difftap.2"),         # Wp = 895
    # Implant bands at least nsd.2: nsdm 0..780.
    ("nsd.2", 780, 785, "nsd.2"),
    # nwell in one row: 2380 - 1030 = 1350.
    ("nwell.1", 1350, 1355, "nwell.1"),
    # npc strip: 170 + 2 x licon.15 >= npc.1.
    ("licon.15", 50, 45, "npc.1"),
    ("npc.1", 370, 375, "npc.1"),
    # tapcell distance floor((LU.2 - 230) / 1000) um must be at least 1 um.
    ("LU.2", 1230, 1225, "LU.2"),
]


@pytest.mark.parametrize("name, inside, past, names", LIMITS,
                         ids=[f"{n}:{i}->{p}" for n, i, p, _ in LIMITS])
def test_just_past_the_limit(name, inside, past, names):
    derive(rule=with_rules({name: inside}))
    with pytest.raises(TemplateError, match=names.replace(".", r"\.")):
        derive(rule=with_rules({name: past}))


def test_every_rule_derive_reads_has_a_limit_case():
    """Every rule that derive() reads is moved past its limit by some case in LIMITS."""
    read = []

    def recording(name):
        read.append(name)
        return tech.rule(name)
    derive(rule=recording)
    assert set(read) - {n for n, *_ in LIMITS} == set()


def test_no_nwell_edge_fits():
    """difftap.9 + difftap.8 large. The n/p gap takes difftap.9 + difftap.8 as its lower bound, so
    an nwell edge always fits between the diffusions; the sum's limit shows as Wp < difftap.2 once
    the gap passes 1070 nm. 555 + 515 = 1070 passes with the edge at 655 + 555 = 1210 nm (the one
    place both rules allow); 555 + 520 = 1075 fails."""
    t = derive(rule=with_rules({"difftap.9": 555, "difftap.8": 515}))
    assert t.np_gap == 1070 and t.wp == 420
    assert t.nwell_bottom - t.ndiff_top == 555 and t.pdiff_bottom - t.nwell_bottom == 515
    with pytest.raises(TemplateError, match=r"difftap\.2"):
        derive(rule=with_rules({"difftap.9": 555, "difftap.8": 520}))


@pytest.mark.parametrize("wn, ok", [(360, True), (355, False)])
def test_wn_under_difftap_2_sc(wn, ok):
    if ok:
        t = derive(wn_nm=wn)
        assert t.wn == 360 and t.wp == 1315 - 360
    else:
        with pytest.raises(TemplateError, match=r"difftap\.2_sc"):
            derive(wn_nm=wn)


def test_wn_off_grid():
    with pytest.raises(TemplateError, match=r"x\.1b"):
        derive(wn_nm=422)


def test_missing_rule_names_it():
    with pytest.raises(KeyError, match="nokit.1"):
        tech.rule("nokit.1")

    def without_licon_9(name):
        if name == "licon.9":
            raise KeyError(f"no kit rule named {name!r} in ulox.tech")
        return tech.rule(name)
    with pytest.raises(KeyError, match=r"licon\.9"):
        derive(rule=without_licon_9)


def test_flipped_rows_keep_difftap_3():
    """With the tap's limit taken away (licon.7 = 0), the edge clearance poly.8 + poly.2/2 must
    still keep the diffusions of flipped rows difftap.3 = 270 nm apart: 2 x (30 + 105) = 270
    passes, 2 x (25 + 105) = 260 fails."""
    derive(rule=with_rules({"licon.7": 0, "poly.8": 30}))
    with pytest.raises(TemplateError, match=r"difftap\.3"):
        derive(rule=with_rules({"licon.7": 0, "poly.8": 25}))


def test_template_page_is_current():
    """docs/template.md is what ulox.template_page writes now (run `make docs` after a change)."""
    from pathlib import Path

    from ulox.template_page import page
    path = Path(__file__).resolve().parents[1] / "docs" / "template.md"
    assert path.is_file(), f"{path} is missing: run `make docs`"
    text = page()
    assert text.splitlines()[0].startswith("Generated by `make docs` (`python -m ulox.build docs`)")
    for name in TEMPLATE.values:
        assert f"\n| {name} | " in text, f"derived value {name} is not in the page's table"
    for name in tech.rules():
        assert f"\n| {name} | " in text, f"kit rule {name} is not in the page's table"
    assert path.read_text() == text, "docs/template.md is stale: run `make docs`"


@pytest.mark.parametrize("changes, expected", [
    ({}, 480),                                  # via side 480 nm, mcon side 510 nm: the via binds
    ({"m1.4": 60}, 450),                        # mcon side 2 x (510 - 85 - 60 - 140) = 450 binds
    ({"via.4a": 30, "m1.4": 60}, 450),          # via side 530, mcon side 450: the mcon binds
    ({"via.4a": 30}, 510),                      # via side 530, mcon side 510: the mcon binds
])
def test_rail_takes_the_narrower_of_via_and_mcon(changes, expected):
    assert derive(rule=with_rules(changes)).met1_rail_width == expected
