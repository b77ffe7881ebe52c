"""ulox_inv_1: Y = !A, 3 sites."""
from ulox import tech
from ulox.layout.describe import (GROUND, GROUND_BODY, POWER, POWER_BODY, Contact, Gate, Pin,
                                  RowCell, Strap)
from ulox.template import TEMPLATE as T

SITES = 3


def description() -> RowCell:
    r = tech.rule

    # Place the drain on pin track 1, so that the Y strap is the Y pin, and the gate and source
    # at licon.11 to its left. The poly licon goes under pin track 2, as far right as poly.2 to
    # the next cell allows, and the A pin stripe covers it.
    length = r("poly.1a")
    licon_half = r("licon.1") // 2
    drain_x = T.pin_x(1)
    gate_x = drain_x - licon_half - r("licon.11") - length // 2
    source_x = gate_x - length // 2 - r("licon.11") - licon_half
    width = SITES * T.site_width
    contact_x = min(T.pin_x(2), width - r("poly.2") // 2 - r("licon.8") - licon_half)
    return RowCell(
        name="ulox_inv_1",
        sites=SITES,
        columns=[
            Contact(x=source_x, n=GROUND, p=POWER),
            Gate(x=gate_x, net="A", contact_x=contact_x, length=length),
            Contact(x=drain_x, n="Y", p="Y"),
        ],
        straps=[
            Strap(GROUND, source_x, "vgnd", "n"),
            Strap(POWER, source_x, "p", "vpwr"),
            Strap("Y", drain_x, "n", "p"),
        ],
        pins=[Pin("A", site=2), Pin("Y", site=1, direction="output")],
        ports=("A", GROUND, GROUND_BODY, POWER_BODY, POWER, "Y"),
    )
