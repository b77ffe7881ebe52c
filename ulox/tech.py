"""Kit rules and layers."""
from __future__ import annotations

import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

# Lengths are integers in nm, the GDS database unit.
NM_PER_UM = 1000

# Kit location when the environment names none
PDK_ROOT_DEFAULT = "/opt/pdk"
PDK_DEFAULT = "sky130A"


def pdk_name() -> str:
    return os.environ.get("PDK", PDK_DEFAULT)


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", PDK_ROOT_DEFAULT))


def pdk_path() -> Path:
    """The kit's folder, $PDK_ROOT/$PDK."""
    return pdk_root() / pdk_name()


def um(nm: int) -> str:
    """nm as um, with as many decimals as it needs (0.48, 2.38, 14)."""
    text = f"{nm / NM_PER_UM:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def um_to_nm(value_um: float) -> int:
    """A length in um as an integer number of nm; refuses values that are not whole nm."""
    nm = round(value_um * NM_PER_UM)
    if abs(nm - value_um * NM_PER_UM) > 1e-6:
        raise ValueError(f"{value_um} um is not a whole number of nm")
    return nm


@dataclass(frozen=True)
class Rule:
    """One kit rule: its name as the kit spells it, its value in nm, and where the value was read."""
    name: str
    nm: int
    source: str
    text: str

    @property
    def um(self) -> float:
        return self.nm / NM_PER_UM


@lru_cache(maxsize=1)
def technology():
    from c4m.pdk.sky130 import pdkmaster as c4m_sky130
    return c4m_sky130.tech


@lru_cache(maxsize=1)
def gds_layers() -> dict[str, tuple[int, int]]:
    from c4m.pdk.sky130 import pdkmaster as c4m_sky130
    return dict(c4m_sky130.gds_layers)


def _spacing(tech, first: str, second: str) -> float:
    """The value of PDKMaster's Spacing rule between two named primitives."""
    for prim in tech.primitives:
        if type(prim).__name__ != "Spacing":
            continue
        names1 = [p.name for p in prim.primitives1]
        names2 = [p.name for p in (prim.primitives2 or ())]
        if names1 == [first] and names2 == [second]:
            return prim.min_space
    raise KeyError(f"PDKMaster has no Spacing({first},{second})")


# Rules PDKMaster does not model. Each names the kit rule it stands for and where the kit states it;
# tests/test_tech.py finds each value in the kit's Magic technology file or KLayout deck.
CONSTANT_RULES = {
    "npc.1": (270, "min. npc width (KLayout deck npc.1)"),
    "licon.15": (100, "npc enclosure of poly licon (Magic grows NPC 0.1 um around poly contacts)"),
    "LU.2": (15000, "n-diffusion distance to a p-tap, and p-diffusion to an n-tap (LU.2, LU.3)"),
}


def _enclosure(enclosures, layers, name: str):
    """The enclosure that belongs to the layer called `name` in a primitive's list of layers."""
    names = [layer.name for layer in layers]
    if name not in names:
        raise KeyError(f"PDKMaster gives no enclosure for {name}; it lists {names}")
    return enclosures[names.index(name)]


def rules_from(t) -> dict[str, Rule]:
    """Every rule the project uses, by the kit's rule name, from a PDKMaster technology."""
    p = t.primitives
    licon, mcon, via = p["licon"], p["mcon"], p["via"]
    gate, gate_sc, difftap = p["mosgate"], p["mosgate_sc"], p["difftap"]

    # Enclosure pairs
    # PDKMaster holds an asymmetric enclosure as two numbers in either order. The plain rules
    # (licon.5a, licon.8, m1.4, via.4a) take the smaller number and the one-direction rules
    # (licon.7, licon.8a, m1.5, via.5a) the larger; the well, implant and li1 rules take the larger.
    diff_enc = _enclosure(licon.min_bottom_enclosure, licon.bottom, "difftap")
    poly_enc = _enclosure(licon.min_bottom_enclosure, licon.bottom, "poly")
    li_enc = _enclosure(licon.min_top_enclosure, licon.top, "li")
    m1_enc_mcon = _enclosure(mcon.min_top_enclosure, mcon.top, "m1")
    m1_enc_via = _enclosure(via.min_bottom_enclosure, via.bottom, "m1")
    well_enc = _enclosure(difftap.min_well_enclosure, difftap.well, "nwm")
    implant_enc = _enclosure(difftap.min_implant_enclosure, difftap.implant, "nsdm")

    pm = "PDKMaster "
    table = [
        ("x.1b", t.grid, pm + "tech.grid", "manufacturing grid"),
        ("difftap.1", difftap.min_width, pm + "difftap.min_width", "min. diff/tap width"),
        ("difftap.2", gate.min_w, pm + "mosgate.min_w", "min. transistor width outside areaid.sc"),
        ("difftap.2_sc", gate_sc.min_w, pm + "mosgate_sc.min_w",
         "min. transistor width inside areaid.sc (nfet_01v8 in standard cells)"),
        ("difftap.3", difftap.min_space, pm + "difftap.min_space", "min. diff/tap spacing"),
        ("difftap.8", well_enc.max(), pm + "difftap.min_well_enclosure",
         "nwell enclosure of p-diffusion and n-tap"),
        ("difftap.9", difftap.min_substrate_enclosure.max(), pm + "difftap.min_substrate_enclosure",
         "n-diffusion spacing to nwell"),
        ("difftap.11", difftap.min_substrate_enclosure_same_type.max(),
         pm + "difftap.min_substrate_enclosure_same_type", "p-tap spacing to nwell"),
        ("nwell.1", p["nwm"].min_width, pm + "nwm.min_width", "min. nwell width"),
        ("nsd.1", p["nsdm"].min_space, pm + "nsdm.min_space", "min. nsdm and psdm spacing"),
        ("nsd.2", p["nsdm"].min_width, pm + "nsdm.min_width", "min. nsdm and psdm width"),
        ("nsd.5a", implant_enc.max(), pm + "difftap.min_implant_enclosure[nsdm]",
         "nsdm and psdm enclosure of diffusion"),
        ("poly.1a", p["poly"].min_width, pm + "poly.min_width", "min. poly width"),
        ("poly.2", p["poly"].min_space, pm + "poly.min_space", "min. poly spacing"),
        ("poly.4", _spacing(t, "difftap", "poly"), pm + "Spacing(difftap,poly)",
         "poly spacing to diffusion"),
        ("poly.8", gate.min_polyactive_extension, pm + "mosgate.min_polyactive_extension",
         "poly extension past diffusion (gate end cap)"),
        ("licon.1", licon.width, pm + "licon.width", "licon width (exact)"),
        ("licon.2", licon.min_space, pm + "licon.min_space", "min. licon spacing"),
        ("licon.5a", diff_enc.min(), pm + "licon.min_bottom_enclosure[difftap]",
         "diffusion enclosure of licon"),
        ("licon.7", diff_enc.max(), pm + "licon.min_bottom_enclosure[difftap]",
         "tap enclosure of licon in one direction (also serves licon.5c, 0.06 um)"),
        ("licon.8", poly_enc.min(), pm + "licon.min_bottom_enclosure[poly]", "poly enclosure of licon"),
        ("licon.8a", poly_enc.max(), pm + "licon.min_bottom_enclosure[poly]",
         "poly enclosure of licon in one direction"),
        ("licon.9", _spacing(t, "inside(licon,poly)", "psdm"), pm + "Spacing(inside(licon,poly),psdm)",
         "poly licon spacing to psdm"),
        ("licon.11", gate.min_contactgate_space, pm + "mosgate.min_contactgate_space",
         "diffusion licon spacing to gate"),
        ("licon.14", _spacing(t, "licon", "difftap"), pm + "Spacing(licon,difftap)",
         "poly licon spacing to diffusion"),
        ("li.1", p["li"].min_width, pm + "li.min_width", "min. li1 width"),
        ("li.3", p["li"].min_space, pm + "li.min_space", "min. li1 spacing"),
        ("li.5", li_enc.max(), pm + "licon.min_top_enclosure", "li1 enclosure of licon on two adjacent edges"),
        ("ct.1", mcon.width, pm + "mcon.width", "mcon width (exact)"),
        ("ct.2", mcon.min_space, pm + "mcon.min_space", "min. mcon spacing"),
        ("m1.1", p["m1"].min_width, pm + "m1.min_width", "min. met1 width"),
        ("m1.2", p["m1"].min_space, pm + "m1.min_space", "min. met1 spacing"),
        ("m1.4", m1_enc_mcon.min(), pm + "mcon.min_top_enclosure", "met1 enclosure of mcon"),
        ("m1.5", m1_enc_mcon.max(), pm + "mcon.min_top_enclosure",
         "met1 enclosure of mcon in one direction (two opposite sides)"),
        ("via.1a", via.width, pm + "via.width", "via width (exact)"),
        ("via.4a", m1_enc_via.min(), pm + "via.min_bottom_enclosure", "met1 enclosure of via"),
        ("via.5a", m1_enc_via.max(), pm + "via.min_bottom_enclosure", "met1 enclosure of via in one direction"),
    ]
    out = {name: Rule(name, um_to_nm(value), source, text) for name, value, source, text in table}
    for name, (nm, text) in CONSTANT_RULES.items():
        out[name] = Rule(name, nm, "named constant (not in PDKMaster)", text)
    return out


@lru_cache(maxsize=1)
def rules() -> dict[str, Rule]:
    """Every rule the project uses, read once from c4m-pdk-sky130's technology."""
    return rules_from(technology())


def rule(name: str) -> int:
    """A rule's value in nm."""
    try:
        return rules()[name].nm
    except KeyError:
        raise KeyError(f"no kit rule named {name!r} in ulox.tech") from None


# GDS layers. The drawing layers come from c4m-pdk-sky130's gds_layers under PDKMaster's names; the
# kit layers PDKMaster leaves out (tap, npc, label purposes, the pwell pin) are the kit's own numbers,
# as its KLayout layer properties (libs.tech/klayout/tech/sky130A.lyp) and Magic's GDS input rules
# (libs.tech/magic/sky130A.tech, cifinput) give them; tests/test_tech.py reads both.
KIT_EXTRA_LAYERS = {
    "tap": (65, 44),
    "npc": (95, 20),
    "li1.label": (67, 5),
    "met1.label": (68, 5),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
}

# Project layer names (the kit's names) -> PDKMaster's names in gds_layers.
_PDKMASTER_NAMES = {
    "nwell": "nwm", "diff": "difftap", "poly": "poly", "licon1": "licon", "li1": "li",
    "li1.pin": "li.pin", "mcon": "mcon", "met1": "m1", "met1.pin": "m1.pin", "nsdm": "nsdm",
    "psdm": "psdm", "areaid.sc": "areaid_sc", "prBoundary": "prBoundary",
}


@lru_cache(maxsize=1)
def layers() -> dict[str, tuple[int, int]]:
    """Every layer the generator draws, by the kit's name, with its GDS layer and datatype."""
    gl = gds_layers()
    out = {name: tuple(gl[pm]) for name, pm in _PDKMASTER_NAMES.items()}
    out.update(KIT_EXTRA_LAYERS)
    return out


# The layer on which each drawing layer's min. width rule is judged by the generator.
MIN_WIDTH_RULE = {
    "diff": "difftap.1", "tap": "difftap.1", "poly": "poly.1a", "licon1": "licon.1", "li1": "li.1",
    "mcon": "ct.1", "met1": "m1.1", "nwell": "nwell.1", "nsdm": "nsd.2", "psdm": "nsd.2",
    "npc": "npc.1",
}
