"""ulox_xnor2_oai_1 as described at a50fb1b, whose pin Y had no landing (test case)."""
from ulox.layout.describe import (GROUND, GROUND_BODY, POWER, POWER_BODY, Contact, Gate, Mcon,
                                  Met1, Pin, RowCell, Strap, Wire)
from ulox.template import TEMPLATE as T

SITES = 7

# One strip in each row and full columns. NM (n row, 0.69 um) and PY (p row, 2.53 um) join two
# gates only and carry no contact. A is the outer pair of columns and B the inner pair, so that
# their met1 bridges nest. Contact and gate x in nm.
COLUMNS = [
    Contact(260, "M", POWER),
    Gate(475, "A", contact_x=350),
    Contact(690, None, "M"),
    Gate(905, "B", contact_x=1030),
    Contact(1120, GROUND, POWER),
    Gate(1450, "M", contact_x=1510),
    Contact(1665, "Q", "Y"),
    Gate(2070, "B", contact_x=2070),
    Contact(2530, "Y", None),
    Gate(2745, "A", contact_x=2870),
    Contact(2960, "Q", POWER),
]


def description() -> RowCell:
    track = T.track_y

    # The n contacts beside pads take their li1 across, so that it ends at the licon's top and
    # clears the pads' li1 by li.3.
    straps = [
        Strap(GROUND, 1120, "vgnd", "n", enclose="x"),
        Strap(POWER, 260, "p", "vpwr"),
        Strap(POWER, 1120, "p", "vpwr"),
        Strap(POWER, 2960, "p", "vpwr"),
        Strap("M", 260, "n", "track1", enclose="x"),
        Strap("M", 690, "p", "p"),
        Strap("M", 1510, "poly", "poly"),
        Strap("Q", 1665, "n", "track1", enclose="x"),
        Strap("Q", 2960, "n", "track1", enclose="x"),
        Strap("Y", 1665, "p", "p"),
        Strap("Y", 2530, "n", "track4"),
        Strap("A", 350, "poly", "poly"),
        Strap("A", 2870, "poly", "poly"),
        Strap("B", 1030, "poly", "poly"),
    ]

    # Join Y's p contact to its riser on track 4, the A pad to pin A on track 2, and carry Q's
    # left contact clear of M's pad mcon
    wires = [
        Wire("Y", 4, 1665, 2530),
        Wire("A", 2, 350, 690),
        Wire("Q", 1, 1665, 1880),
    ]

    # Run M along track 1 under the pads, Q along track 1 over Y's n contact, B on track 4 and A
    # on track 5 over the p row
    met1 = [
        Met1("M", 260, track(1), 1510, track(1)),
        Met1("M", 690, track(1), 690, 1450),
        Met1("M", 1510, track(1), 1510, 1010),
        Met1("Q", 1880, track(1), 2960, track(1)),
        Met1("B", 1030, 1010, 1030, track(4)),
        Met1("B", 1030, track(4), 2070, track(4)),
        Met1("B", 2070, 1010, 2070, track(4)),
        Met1("A", 350, 1010, 350, track(5)),
        Met1("A", 350, track(5), 2870, track(5)),
        Met1("A", 2870, 1010, 2870, track(5)),
    ]
    mcons = [
        Mcon("M", 260, track(1)),
        Mcon("M", 690, 1450, along="y"),
        Mcon("M", 1510, 1010),
        Mcon("Q", 1880, track(1)),
        Mcon("Q", 2960, track(1)),
        Mcon("B", 1030, 1010, along="y"),
        Mcon("B", 2070, 1010, along="y"),
        Mcon("A", 350, 1010, along="y"),
        Mcon("A", 2870, 1010, along="y"),
    ]
    return RowCell(
        name="ulox_xnor2_oai_1",
        sites=SITES,
        columns=COLUMNS,
        straps=straps,
        pins=[Pin("A", site=1, first=1, last=2), Pin("B", site=4, first=2, last=3),
              Pin("Y", site=5, first=2, last=3, direction="output")],
        ports=("A", "B", GROUND, GROUND_BODY, POWER_BODY, POWER, "Y"),
        wires=wires,
        met1=met1,
        mcons=mcons,
    )
