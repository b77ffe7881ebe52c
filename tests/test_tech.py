"""Kit rules of ulox.tech."""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

import pytest
from pdkmaster.technology.property_ import Enclosure

from ulox import tech

PDK = tech.PDK_DEFAULT


def kit_root(pdk: str = PDK) -> Path:
    return tech.pdk_root() / pdk / "libs.tech"


def kit_file(relative: str, pdk: str = PDK) -> Path:
    path = kit_root(pdk) / relative
    if not path.is_file():
        pytest.fail(f"kit file {path} is missing")
    return path


@lru_cache(maxsize=None)
def kit_text(relative: str) -> str:
    return kit_file(relative).read_text(errors="replace")


def um_to_nm(text: str) -> int:
    return tech.um_to_nm(float(text))


def magic_section(name: str) -> str:
    """The text of one top-level section of Magic's technology file (drc, cifoutput, cifinput)."""
    m = re.search(rf"^{name}\s*$(.*?)^end\s*$", kit_text("magic/sky130A.tech"), re.M | re.S)
    assert m, f"Magic's sky130A.tech has no {name} section"
    return m.group(1)


def test_missing_kit_file_fails():
    with pytest.raises(pytest.fail.Exception, match="nokit"):
        kit_file("magic/nokit.tech", pdk="nokit")


def test_every_constant_rule_is_checked_here():
    assert set(tech.CONSTANT_RULES) == {"npc.1", "licon.15", "LU.2"}


def test_npc_1_in_klayout_deck():
    deck = kit_text("klayout/drc/sky130A_mr.drc")
    m = re.search(r"^npc\.width\(([\d.]+)\s*,[^)]*\)\.output\(\"npc\.1\"", deck, re.M)
    assert m, "sky130A_mr.drc has no npc.width(...).output(\"npc.1\")"
    assert um_to_nm(m.group(1)) == tech.CONSTANT_RULES["npc.1"][0] == tech.rule("npc.1")


def test_licon_15_in_klayout_deck_and_magic():
    deck = kit_text("klayout/drc/sky130A.lydrc")
    m = re.search(r"npc\.enclosing\(licon\.and\(poly\),\s*([\d.]+)[^)]*\)\.output\(\"licon\.15\"", deck)
    assert m, "sky130A.lydrc has no npc.enclosing(licon.and(poly), ...).output(\"licon.15\")"
    assert um_to_nm(m.group(1)) == tech.CONSTANT_RULES["licon.15"][0] == tech.rule("licon.15")
    # Magic's GDS output draws NPC as the poly contacts (pc) grown by licon.15. Style gdsii states
    # "scalefactor 10 nanometers": its distances are in nm.
    out = magic_section("cifoutput")
    style = re.search(r"^style gdsii\b(.*?)^style ", out, re.M | re.S)
    assert style, "Magic's cifoutput has no style gdsii"
    assert re.search(r"^\s*scalefactor 10\s+nanometers", style.group(1), re.M)
    npc = re.search(r"^ layer NPC pc\s*$(.*?)^\s*calma\s+95\s+20", style.group(1), re.M | re.S)
    assert npc, "Magic's style gdsii has no NPC layer made from pc"
    grows = re.findall(r"^\s*grow\s+(\d+)", npc.group(1), re.M)
    assert grows and int(grows[0]) == tech.rule("licon.15")


def test_lu2_in_magic():
    """Magic states LU.2 (and LU.3) as 15 um and checks it by growing the tap licons: 17 steps of
    0.84 um and one of 0.635 um from the contact's edge, 14.915 um, plus half of licon.1 (0.085 um)
    is 15 um from the licon's centre."""
    drc = magic_section("drc")
    for name, what in (("LU.2", "N-diff distance to P-tap"), ("LU.3", "P-diff distance to N-tap")):
        m = re.search(rf"\"{what} must be < ([\d.]+)um \({re.escape(name)}\)\"", drc)
        assert m, f"Magic states no {name}"
        assert um_to_nm(m.group(1)) == tech.CONSTANT_RULES["LU.2"][0] == tech.rule("LU.2")
    text = kit_text("magic/sky130A.tech")
    for layer in ("ptap_reach", "ntap_reach"):
        m = re.search(rf"^\s*templayer {layer}\b(.*?)^\s*templayer ", text, re.M | re.S)
        assert m, f"Magic has no templayer {layer}"
        grown = sum(int(g) for g in re.findall(r"^\s*grow\s+(\d+)", m.group(1), re.M))
        assert grown + tech.rule("licon.1") // 2 == tech.rule("LU.2"), f"{layer} grows {grown} nm"


def test_np_gap_reasons_in_magic():
    """The template page cites Magic's poly contact spacings: licon.14 to any diffusion, and
    licon.9 + psdm.5a to p-diffusion, which the template reads as licon.9 + nsd.5a."""
    drc = magic_section("drc")
    m = re.search(r"spacing pc allpdifflv,allpdiffmv (\d+) touching_illegal \\\s*\n\s*"
                  r"\"poly contact spacing to P-diffusion < %d \(licon\.9 \+ psdm\.5a\)\"", drc)
    assert m, "Magic states no poly contact spacing to P-diffusion (licon.9 + psdm.5a)"
    assert int(m.group(1)) == tech.rule("licon.9") + tech.rule("nsd.5a")
    m = re.search(r"spacing pc alldiff (\d+) touching_illegal \\\s*\n\s*"
                  r"\"poly contact spacing to diffusion < %d \(licon\.14\)\"", drc)
    assert m and int(m.group(1)) == tech.rule("licon.14")


def test_mcon_enclosures_in_magic():
    """Magic states met1 around an mcon twice: m1.4 on every side and m1.5 in one direction."""
    drc = magic_section("drc")
    m = re.search(r"^\s*surround mcon/m1 \*met1 (\d+) absence_illegal\b", drc, re.M)
    assert m and int(m.group(1)) == tech.rule("m1.4")
    m = re.search(r"^\s*surround mcon/m1 \*met1 (\d+) directional\b", drc, re.M)
    assert m and int(m.group(1)) == tech.rule("m1.5")


# ---------------------------------------------------------------------------------------------
# Layer numbers PDKMaster leaves out.

# The name KLayout's layer properties give each KIT_EXTRA_LAYERS entry ("layer.purpose").
LYP_NAME = {
    "tap": "tap.drawing", "npc": "npc.drawing", "li1.label": "li1.label",
    "met1.label": "met1.label", "nwell.label": "nwell.label", "nwell.pin": "nwell.pin",
    "pwell.label": "pwell.label", "pwell.pin": "pwell.pin",
}


@lru_cache(maxsize=1)
def lyp_layers() -> dict[str, tuple[int, int]]:
    text = kit_text("klayout/tech/sky130A.lyp")
    found = re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text)
    assert found, "sky130A.lyp names no layers"
    return {name: (int(layer), int(dt)) for name, layer, dt in found}


@lru_cache(maxsize=1)
def magic_gds_input() -> set[tuple[int, int]]:
    """Every layer/datatype Magic's GDS input rules (cifinput, style sky130) read."""
    cifin = magic_section("cifinput")
    style = re.search(r"^style\s+sky130\b(.*?)(^style\s|\Z)", cifin, re.M | re.S)
    assert style, "Magic's cifinput has no style sky130"
    pairs = re.findall(r"^\s*calma\s+\w+\s+([\d,\s]+?)\s+(\d+)\s*$", style.group(1), re.M)
    out = set()
    for layers, dt in pairs:
        for layer in re.split(r"[,\s]+", layers.strip()):
            out.add((int(layer), int(dt)))
    return out


def test_every_extra_layer_has_a_kit_name():
    assert set(LYP_NAME) == set(tech.KIT_EXTRA_LAYERS)


@pytest.mark.parametrize("name", sorted(tech.KIT_EXTRA_LAYERS))
def test_extra_layer_in_klayout_layer_properties(name):
    lyp = lyp_layers()
    assert LYP_NAME[name] in lyp, f"sky130A.lyp has no {LYP_NAME[name]}"
    assert lyp[LYP_NAME[name]] == tech.KIT_EXTRA_LAYERS[name] == tech.layers()[name]


@pytest.mark.parametrize("name", sorted(tech.KIT_EXTRA_LAYERS))
def test_extra_layer_in_magic_gds_input(name):
    assert tech.KIT_EXTRA_LAYERS[name] in magic_gds_input(), \
        f"Magic's GDS input does not read {name} {tech.KIT_EXTRA_LAYERS[name]}"


# ---------------------------------------------------------------------------------------------
# Enclosure picks, on a stand-in technology

class Named:
    def __init__(self, name: str):
        self.name = name


class Spacing:
    """Stands in for PDKMaster's Spacing, which rules_from finds by its class name."""
    def __init__(self, first: str, second: str, min_space: float):
        self.primitives1, self.primitives2 = (Named(first),), (Named(second),)
        self.min_space = min_space


class Primitives:
    """Looked up by name, iterated over as primitives, as PDKMaster's list is."""
    def __init__(self, named: dict, others: list):
        self.named, self.others = named, others

    def __getitem__(self, name: str):
        return self.named[name]

    def __iter__(self):
        return iter([*self.named.values(), *self.others])


class Primitive:
    def __init__(self, **attributes):
        self.__dict__.update(attributes)


# Each pair (smaller, larger) in um, unequal, and no number shared between pairs.
PAIRS = {
    "difftap": (0.04, 0.12), "poly": (0.05, 0.085), "li": (0.0, 0.08), "mcon_m1": (0.03, 0.06),
    "via_m1": (0.055, 0.09), "well": (0.18, 0.23), "substrate": (0.34, 0.39),
    "same_type": (0.13, 0.17), "nsdm": (0.125, 0.155),
}

# The side each rule takes, in nm: the kit's plain rule is the smaller number of its pair and its
# one-direction rule the larger; a spacing or enclosure of a well or implant is the larger.
PICKS = {
    "licon.5a": 40, "licon.7": 120, "licon.8": 50, "licon.8a": 85, "li.5": 80, "m1.4": 30,
    "m1.5": 60, "via.4a": 55, "via.5a": 90, "difftap.8": 230, "difftap.9": 390, "difftap.11": 170,
    "nsd.5a": 155,
}


def stand_in(larger_first: bool, drop: str | None = None):
    """A technology with every enclosure pair in one order. Lists of layers are in another order
    than the kit's, and psdm's enclosure (0.5 um) is unlike nsdm's, so a pick by position shows."""
    def e(name: str) -> Enclosure:
        small, large = PAIRS[name]
        return Enclosure((large, small) if larger_first else (small, large))

    licon_bottom = [("poly", e("poly")), ("difftap", e("difftap"))]
    licon_bottom = [(n, v) for n, v in licon_bottom if n != drop]
    named = {
        "licon": Primitive(width=0.17, min_space=0.17,
                           bottom=[Named(n) for n, _ in licon_bottom],
                           min_bottom_enclosure=tuple(v for _, v in licon_bottom),
                           top=[Named("li")], min_top_enclosure=(e("li"),)),
        "mcon": Primitive(width=0.17, min_space=0.19, top=[Named("m1")],
                          min_top_enclosure=(e("mcon_m1"),)),
        "via": Primitive(width=0.15, bottom=[Named("m1")], min_bottom_enclosure=(e("via_m1"),)),
        "mosgate": Primitive(min_w=0.42, min_polyactive_extension=0.13, min_contactgate_space=0.055),
        "mosgate_sc": Primitive(min_w=0.36),
        "difftap": Primitive(min_width=0.15, min_space=0.27, well=[Named("nwm")],
                             min_well_enclosure=(e("well"),),
                             min_substrate_enclosure=e("substrate"),
                             min_substrate_enclosure_same_type=e("same_type"),
                             implant=[Named("psdm"), Named("nsdm")],
                             min_implant_enclosure=(Enclosure(0.5), e("nsdm"))),
        "nwm": Primitive(min_width=0.84, min_space=1.27),
        "nsdm": Primitive(min_width=0.38, min_space=0.38),
        "poly": Primitive(min_width=0.15, min_space=0.21),
        "li": Primitive(min_width=0.17, min_space=0.17),
        "m1": Primitive(min_width=0.14, min_space=0.14),
    }
    spacings = [Spacing("difftap", "poly", 0.075), Spacing("inside(licon,poly)", "psdm", 0.11),
                Spacing("licon", "difftap", 0.19)]
    return Primitive(grid=0.005, primitives=Primitives(named, spacings))


@pytest.mark.parametrize("larger_first", [False, True], ids=["smaller first", "larger first"])
def test_enclosure_picks_in_both_orders(larger_first):
    got = tech.rules_from(stand_in(larger_first))
    assert {name: got[name].nm for name in PICKS} == PICKS


def test_missing_enclosure_fails():
    with pytest.raises(KeyError, match="no enclosure for poly"):
        tech.rules_from(stand_in(False, drop="poly"))


def test_enclosure_off_the_nm_fails():
    technology = stand_in(False)
    technology.primitives["mcon"].min_top_enclosure = (Enclosure((0.0305, 0.06)),)
    with pytest.raises(ValueError, match="not a whole number of nm"):
        tech.rules_from(technology)


def test_kit_enclosures():
    # The kit's values, in nm, as its DRC manual gives them (Periphery rules)
    kit = {
        "licon.5a": 40, "licon.7": 120, "licon.8": 50, "licon.8a": 80, "li.5": 80, "m1.4": 30,
        "m1.5": 60, "via.4a": 55, "via.5a": 85, "difftap.8": 180, "difftap.9": 340, "difftap.11": 130,
        "nsd.5a": 125,
    }
    assert {name: tech.rule(name) for name in kit} == kit


def test_rules_are_read_once():
    assert tech.rules() is tech.rules()


def test_unknown_rule_is_named():
    with pytest.raises(KeyError, match="nokit.1"):
        tech.rule("nokit.1")
