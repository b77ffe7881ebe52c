"""ulox.tech's named constants and extra layer numbers, found in the kit's own files.

Drives: nothing; reads the kit's files under $PDK_ROOT/sky130A/libs.tech (PDK_ROOT defaults to
/opt/pdk, as in the Makefile): the KLayout decks klayout/drc/sky130A_mr.drc and
klayout/drc/sky130A.lydrc, KLayout's layer properties klayout/tech/sky130A.lyp, and Magic's
technology file magic/sky130A.tech (its DRC rules, its CIF/GDS output and its GDS input rules).
Measures: the value each file states for every CONSTANT_RULES entry (npc.1, npc.2, licon.15, LU.2),
and the GDS layer/datatype it gives every KIT_EXTRA_LAYERS entry. Window: one read of each file.
A missing kit file, or a value or number not found in it, fails the test; nothing is skipped.
"""
from __future__ import annotations

import os
import re
from functools import lru_cache
from pathlib import Path

import pytest

from ulox import tech

PDK = "sky130A"


def kit_root(pdk: str = PDK) -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / pdk / "libs.tech"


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
    assert set(tech.CONSTANT_RULES) == {"npc.1", "npc.2", "licon.15", "LU.2"}


@pytest.mark.parametrize("name, check", [("npc.1", "width"), ("npc.2", "space")])
def test_npc_rules_in_klayout_deck(name, check):
    deck = kit_text("klayout/drc/sky130A_mr.drc")
    m = re.search(rf"^npc\.{check}\(([\d.]+)\s*,[^)]*\)\.output\(\"{re.escape(name)}\"", deck, re.M)
    assert m, f"sky130A_mr.drc has no npc.{check}(...).output(\"{name}\")"
    assert um_to_nm(m.group(1)) == tech.CONSTANT_RULES[name][0] == tech.rule(name)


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
