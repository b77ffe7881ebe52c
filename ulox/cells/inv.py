"""ulox_inv_1: Y = !A. One nfet_01v8 and one pfet_01v8 on one gate column, 3 sites.

Columns from left to right: the source contacts (VGND on the n row, VPWR on the p row), the gate,
and the drain contacts, which sit on pin track 1 so that the Y strap is the Y pin. The poly licon
sits on the poly contact row under pin track 2, as far right as the poly spacing to the next cell
allows, and the A pin stripe covers it.
"""
from ulox import tech
from ulox.layout.describe import Contact, Device, Gate, Pin, RowCell, Strap
from ulox.template import TEMPLATE as T

SITES = 3
L_NM = tech.rule("poly.1a")          # L = 0.15 um (R4), the poly width minimum


def description() -> RowCell:
    r = tech.rule
    licon_half = r("licon.1") // 2
    drain_x = T.pin_x(1)
    gate_x = drain_x - licon_half - r("licon.11") - L_NM // 2
    source_x = gate_x - L_NM // 2 - r("licon.11") - licon_half
    width = SITES * T.site_width
    contact_x = min(T.pin_x(2), width - r("poly.2") // 2 - r("licon.8") - licon_half)
    return RowCell(
        name="ulox_inv_1",
        sites=SITES,
        columns=[
            Contact(x=source_x, n="VGND", p="VPWR"),
            Gate(x=gate_x, net="A", contact_x=contact_x, length=L_NM),
            Contact(x=drain_x, n="Y", p="Y"),
        ],
        straps=[
            Strap("VGND", source_x, "vgnd", "n"),
            Strap("VPWR", source_x, "p", "vpwr"),
            Strap("Y", drain_x, "n", "p"),
        ],
        pins=[Pin("A", site=2), Pin("Y", site=1, direction="output")],
        devices=[
            Device("MN", "nfet_01v8", T.wn, L_NM, d="Y", g="A", s="VGND"),
            Device("MP", "pfet_01v8", T.wp, L_NM, d="Y", g="A", s="VPWR"),
        ],
        ports=("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
    )
