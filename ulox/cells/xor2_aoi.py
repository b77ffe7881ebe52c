"""ulox_xor2_aoi_1: Y = A ^ B as NOR2 into AOI21, 7 sites."""
from ulox.layout.describe import (GROUND, GROUND_BODY, POWER, POWER_BODY, Contact, Gate, Mcon, Met1,
                                  Pin, RowCell, Strap, Wire)
from ulox.template import TEMPLATE as T

SITES = 7

# One strip in each row, five full columns. The N pfet sits at the supply side of the AOI21
# pull-up, so the p row needs no break. Contact and gate x in nm.
COLUMNS = [
    Contact(260, GROUND, "N"),
    Gate(475, "B", contact_x=600),
    Contact(690, "N", None),
    Gate(1020, "A", contact_x=1080),
    Contact(1260, GROUND, POWER),
    Gate(1500, "N", contact_x=1560),
    Contact(1725, "Y", "P"),
    Gate(2130, "A", contact_x=2070),
    Contact(2530, None, "Y"),
    Gate(2745, "B", contact_x=2870),
    Contact(2960, GROUND, "P"),
]


def description() -> RowCell:
    track = T.track_y

    # An n contact under a pad's li1 takes its li1 across, so that it ends at the licon's top, and
    # the A pad beside the VGND contact does the same in the contact row.
    straps = [
        Strap(GROUND, 260, "vgnd", "n"),
        Strap(GROUND, 1260, "vgnd", "n"),
        Strap(GROUND, 2960, "vgnd", "n", enclose="x"),
        Strap(POWER, 1260, "p", "vpwr"),
        Strap("N", 260, "p", "p"),
        Strap("N", 690, "n", "n", enclose="x"),
        Strap("N", 1560, "poly", "poly"),
        Strap("Y", 1725, "n", "n", enclose="x"),
        Strap("Y", 2530, "track1", "p"),
        Strap("P", 1725, "p", "p"),
        Strap("P", 2960, "p", "p"),
        Strap("A", 1080, "poly", "poly", enclose="x"),

        # Join the left B pad to pin B in li1
        Strap("B", 600, "poly", "track4"),
        Strap("B", 2870, "poly", "poly"),
    ]

    # Y crosses the contact row in li1 at x = 2.53 um, clear of the A and B pads
    wires = [Wire("Y", 1, 1725, 2530)]

    # N on track 1, A on track 3, B on track 4. P, the AOI21 inner node, joins its two p contacts
    # on track 5 in this one element; tests/faults/cut_aoi_inner.patch removes it (fault F2).
    met1 = [
        Met1("N", 260, track(1), 260, track(5)),
        Met1("N", 260, track(1), 1560, track(1)),
        Met1("N", 1560, track(1), 1560, 850),
        Met1("A", 1080, track(3), 2070, track(3)),
        Met1("B", 690, track(4), 2870, track(4)),
        Met1("B", 2870, 850, 2870, track(4)),
        Met1("P", 1725, track(5), 2960, track(5)),
    ]
    mcons = [
        Mcon("N", 260, track(5)),
        Mcon("N", 690, track(1)),
        Mcon("N", 1560, 850),
        Mcon("A", 1080, 1010, along="y"),
        Mcon("A", 2070, track(3)),
        Mcon("B", 690, track(4)),
        Mcon("B", 2870, 850),
        Mcon("P", 1725, track(5)),
        Mcon("P", 2960, track(5)),
    ]
    return RowCell(
        name="ulox_xor2_aoi_1",
        sites=SITES,
        columns=COLUMNS,
        straps=straps,
        pins=[Pin("B", site=1, first=4, last=5), Pin("A", site=4, first=2, last=3),
              Pin("Y", site=5, first=1, last=3, direction="output")],
        ports=("A", "B", GROUND, GROUND_BODY, POWER_BODY, POWER, "Y"),
        wires=wires,
        met1=met1,
        mcons=mcons,
    )
