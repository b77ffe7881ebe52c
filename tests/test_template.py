"""Template derivation tests."""
from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from ulox import tech
from ulox.template import TEMPLATE, TemplateError, derive

ROOT = Path(__file__).resolve().parents[1]
LIMITS_PATH = ROOT / "tests" / "cases" / "template_limits.toml"


def with_rules(changes: dict[str, int]):
    """A rule lookup that takes `changes` (nm, by kit rule name) and the kit's value otherwise."""
    for name in changes:
        assert name in tech.rules(), f"the test changes {name!r}, which ulox.tech does not hold"

    def lookup(name: str) -> int:
        return changes[name] if name in changes else tech.rule(name)
    return lookup


def load_limits() -> list[dict]:
    with LIMITS_PATH.open("rb") as f:
        cases = tomllib.load(f)["limit"]
    for case in cases:
        assert set(case) <= {"rule", "with", "inside", "past", "error", "sum"}, case
    return cases


LIMITS = load_limits()


# Real rules
# Each expected number follows from the kit's values (listed in the header of
# tests/cases/template_limits.toml) by the sum in its comment.

def test_real_rules_give_the_row():
    t = TEMPLATE
    assert t.row_height == 2380                     # 7 x 340
    assert t.met1_rail_width == 480                 # 2 x (510 - 75 - 55 - 140)
    assert t.li1_rail_width == 170
    assert t.diff_edge_clearance == 235             # 130 + 210 / 2
    assert t.np_gap == 595                          # 190 + 170 + 110 + 125
    assert t.wn_plus_wp_max == 1315                 # 2380 - 2 x 235 - 595
    assert (t.wn, t.wp) == (420, 895)
    assert (t.ndiff_bottom, t.ndiff_top) == (235, 655)
    assert (t.poly_licon_bottom, t.poly_licon_top) == (845, 1015)
    assert (t.pdiff_bottom, t.pdiff_top) == (1250, 2145)
    assert (t.npc_bottom, t.npc_top) == (745, 1115)
    assert (t.poly_pad_bottom, t.poly_pad_top) == (765, 1095)     # 845 - 80, 1015 + 80


def test_real_rules_give_the_contact_row():
    t = TEMPLATE
    assert t.poly_pad_width == 270                                  # 170 + 2 x 50
    assert (t.poly_pad_below, t.poly_pad_above) == (110, 155)       # 765 - 655, 1250 - 1095
    assert t.poly_pass_min == 435                                   # 75 + 150 + 210
    assert t.poly_pad_row_length == 480                             # 270 + 210
    assert t.poly_pad_slide == 120                                  # 270 - 150


def test_real_rules_give_the_wells_and_implants():
    t = TEMPLATE
    assert (t.nsdm_top, t.psdm_bottom) == (780, 1125)       # 655 + 125, 1250 - 125
    assert t.implant_overhang == 190                        # 380 / 2
    # nwell between 655 + 340 = 995 and 1250 - 180 = 1070: midway 1032.5, down to the grid
    assert (t.nwell_bottom_min, t.nwell_bottom_max, t.nwell_bottom) == (995, 1070, 1030)
    assert t.nwell_overhang == 190                          # (840 - 460) / 2


def test_real_rules_give_the_tap():
    t = TEMPLATE
    assert t.tap_implant_edge == 1505                       # 1125 + 380
    assert (t.ptap_bottom, t.ptap_top) == (315, 900)        # 190 + 125, 1030 - 130
    assert (t.ntap_bottom, t.ntap_top) == (1630, 2065)      # 1505 + 125, 2380 - 190 - 125
    assert t.tapcell_distance == 14000


def test_tracks_and_pin_x():
    t = TEMPLATE
    assert [t.track_y(k) for k in range(7)] == [170, 510, 850, 1190, 1530, 1870, 2210]
    assert [t.pin_x(i) for i in range(3)] == [230, 690, 1150]
    for k in (-1, 7):
        with pytest.raises(TemplateError, match=f"track {k}"):
            t.track_y(k)


# Just past each limit

@pytest.mark.parametrize("case", LIMITS,
                         ids=[f"{c['rule']}:{c['inside']}->{c['past']}" for c in LIMITS])
def test_just_past_the_limit(case):
    base = dict(case.get("with", {}))
    derive(rule=with_rules({**base, case["rule"]: case["inside"]}))
    with pytest.raises(TemplateError, match=case["error"].replace(".", r"\.").replace(")", r"\)")):
        derive(rule=with_rules({**base, case["rule"]: case["past"]}))


def test_every_rule_derive_reads_has_a_limit_case():
    read = []

    def recording(name):
        read.append(name)
        return tech.rule(name)
    derive(rule=recording)
    assert set(read) - {case["rule"] for case in LIMITS} == set()


def test_every_template_error_has_a_limit_case():
    """Each raise in ulox/template.py is reached by some case, named by a piece of its message."""
    pieces = {
        "not positive", "off the grid", "track pitch", "under m1.1", "breaks ct.2", "difftap.3",
        "difftap.2_sc", "the budget", "p-diffusion", "within nsd.1", "narrower than nsd.2",
        "no nwell edge", "nwell.1", "does not enclose the p-tap", "n-tap", "npc.1", "LU.2",
        "poly.4", "does not halve onto",
    }
    source = (ROOT / "ulox" / "template.py").read_text()
    assert source.count("raise TemplateError") == 21     # 19 limits, wn/wp off the grid, track
    errors = " ".join(case["error"] for case in LIMITS)
    assert {piece for piece in pieces if piece not in errors} == set()


@pytest.mark.parametrize("wn, ok", [(360, True), (355, False)])
def test_wn_under_difftap_2_sc(wn, ok):
    if ok:
        assert derive(wn_nm=wn).wp == 1315 - 360
    else:
        with pytest.raises(TemplateError, match=r"difftap\.2_sc"):
            derive(wn_nm=wn)


def test_wn_and_wp_off_grid():
    with pytest.raises(TemplateError, match=r"wn = 422 nm is off"):
        derive(wn_nm=422)
    # licon.9 = 112 makes the gap 597 and Wp = 1313 - 420 = 893
    with pytest.raises(TemplateError, match=r"wp = 893 nm is off"):
        derive(rule=with_rules({"licon.9": 112}))


def test_licon_14_at_0_665_um_fails():
    """licon.14 = 0.665 um once derived with the poly licon 0.235 um from the p-diffusion."""
    with pytest.raises(TemplateError):
        derive(rule=with_rules({"licon.14": 665}))


def test_missing_rule_fails():
    with pytest.raises(KeyError, match="nokit.1"):
        tech.rule("nokit.1")
    rules = {name: rule.nm for name, rule in tech.rules().items() if name != "licon.9"}
    with pytest.raises(KeyError, match=r"licon\.9"):
        derive(rule=rules.__getitem__)


# Picks of a least or greatest value, each side winning once

@pytest.mark.parametrize("changes, expected", [
    ({}, 480),                                  # via side 480, mcon side 510: the via wins
    ({"via.4a": 30}, 510),                      # via side 530, mcon side 510: the mcon wins
    ({"m1.4": 60}, 450),                        # via 480, mcon 2 x (510 - 85 - 60 - 140) = 450
    ({"via.4a": 30, "m1.4": 60}, 450),          # via 530, mcon 450: the mcon wins
])
def test_rail_takes_the_narrower_of_via_and_mcon(changes, expected):
    assert derive(rule=with_rules(changes)).met1_rail_width == expected


@pytest.mark.parametrize("changes, expected", [
    ({"li.1": 190, "li.3": 150}, 190),          # li.1 190 against ct.1 170: li.1 wins
    ({"ct.1": 180}, 180),                       # li.1 170 against ct.1 180: ct.1 wins
])
def test_li1_rail_takes_the_wider_of_li1_and_mcon(changes, expected):
    assert derive(rule=with_rules(changes)).li1_rail_width == expected


@pytest.mark.parametrize("changes, expected", [
    ({}, 190),                                  # (840 - 460) / 2 = 190 against 180 - 135 = 45
    ({"nwell.1": 460}, 45),                     # 0 against 45: the diffusion side wins
    ({"nwell.1": 845}, 195),                    # 192.5 rounds up to the grid
])
def test_nwell_overhang_takes_the_larger(changes, expected):
    assert derive(rule=with_rules(changes)).nwell_overhang == expected


@pytest.mark.parametrize("changes, expected", [
    ({}, 995),                                  # n-diffusion 655 + 340 against p-tap 315 + 410 + 130 = 855
    ({"difftap.11": 300}, 1025),                # 995 against 315 + 410 + 300 = 1025: the p-tap wins
])
def test_nwell_low_limit_takes_the_larger(changes, expected):
    assert derive(rule=with_rules(changes)).nwell_bottom_min == expected


@pytest.mark.parametrize("changes, expected", [
    ({}, 595),                                  # contact chain 595 against well chain 520
    ({"difftap.9": 440}, 620),                  # 595 against 440 + 180 = 620: the well wins
])
def test_np_gap_takes_the_larger(changes, expected):
    assert derive(rule=with_rules(changes)).np_gap == expected


def test_ntap_sits_difftap_8_inside_the_nwell():
    """The n-tap starts at the tap implant edge + nsd.5a. The nwell edge lies at least difftap.8
    under the p-diffusion, which lies under the implant edge, so the n-tap keeps difftap.8."""
    for changes in ({}, {"difftap.8": 280}, {"difftap.9": 440}, {"nsd.2": 390}):
        t = derive(rule=with_rules(changes))
        assert t.ntap_bottom - t.nwell_bottom >= with_rules(changes)("difftap.8")


def test_template_page_is_current():
    from ulox.template_page import page
    path = ROOT / "doc" / "template.md"
    assert path.is_file(), f"{path} is missing: run `make docs`"
    text = page()
    for name in TEMPLATE.values:
        assert f"\n| {name} | " in text, f"derived value {name} is not in the page's table"
    for name in tech.rules():
        assert f"\n| {name} | " in text, f"kit rule {name} is not in the page's table"
    for case in LIMITS:
        assert f"| {case['rule']} | {case['inside']} | {case['past']} |" in text, case
    assert path.read_text() == text, "doc/template.md is stale: run `make docs`"
