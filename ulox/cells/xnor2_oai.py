"""ulox_xnor2_oai_1: Y = !(A ^ B) as NAND2 into OAI21, 7 sites."""
from ulox.layout.describe import (GROUND, GROUND_BODY, POWER, POWER_BODY, Contact, Gate, Mcon,
                                  Met1, Pin, RowCell, Strap, Wire)
from ulox.tech import rule
from ulox.template import TEMPLATE as T

SITES = 7

# A's right pad sits 0.185 um right of its gate, so that the met1 over its mcon keeps m1.2 from an
# mcon landing on pin Y's stripe at x = 2.53 um.
A_PAD_X = T.pin_x(5) + rule("ct.1") + rule("m1.5") + rule("m1.2") + rule("m1.4")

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
    Gate(2745, "A", contact_x=A_PAD_X),
    Contact(2960, "Q", POWER),
]


def description() -> RowCell:
    track = T.track_y

    # Y's mcon on its p contact sits 25 nm left of the column, so that its met1 keeps m1.2 in x
    # alone from an mcon landing on pins A and B at x = 2.07 um
    y_mcon_x = T.pin_x(4) - rule("ct.1") - 2 * rule("m1.5") - rule("m1.2")

    # The n contacts beside pads take their li1 across, so that it ends at the licon's top and
    # clears the pads' li1 by li.3. M joins its n and p contacts in li1 up the stripe at 0.69 um.
    straps = [
        Strap(GROUND, 1120, "vgnd", "n", enclose="x"),
        Strap(POWER, 260, "p", "vpwr"),
        Strap(POWER, 1120, "p", "vpwr"),
        Strap(POWER, 2960, "p", "vpwr"),
        Strap("M", 260, "n", "track1", enclose="x"),
        Strap("M", 690, "track1", "p"),
        Strap("M", 1510, "poly", "poly"),
        Strap("Q", 1665, "n", "track1", enclose="x"),
        Strap("Q", 2960, "n", "track1", enclose="x"),
        Strap("Y", 1665, "p", "p"),
        Strap("Y", 2530, "n", "track4"),
        Strap("A", 350, "poly", "poly"),
        Strap("A", A_PAD_X, "poly", "poly"),
        Strap("B", 1030, "poly", "poly"),
    ]

    # Join M's n contact to its stripe, and carry Q's left contact clear of M's pad mcon
    wires = [
        Wire("M", 1, 260, 690),
        Wire("Q", 1, 1665, 1940),
    ]

    # M and Q on track 1, B over M's pad on track 3, Y on track 4, A on track 5 over pin A
    met1 = [
        Met1("M", 690, track(1), 1510, track(1)),
        Met1("M", 1510, track(1), 1510, 850),
        Met1("Q", 1940, track(1), 2960, track(1)),
        Met1("B", 1030, track(3), 2070, track(3)),
        Met1("Y", y_mcon_x, track(4), 2530, track(4)),
        Met1("A", 350, 1010, 350, track(5)),
        Met1("A", 350, track(5), A_PAD_X, track(5)),
        Met1("A", A_PAD_X, 1010, A_PAD_X, track(5)),
    ]
    mcons = [
        Mcon("M", 690, track(1)),
        Mcon("M", 1510, 850),
        Mcon("Q", 1940, track(1)),
        Mcon("Q", 2960, track(1)),
        Mcon("B", 1030, 1010, along="y"),
        Mcon("B", 2070, 1010, along="y"),
        Mcon("Y", y_mcon_x, track(4)),
        Mcon("Y", 2530, track(4)),
        Mcon("A", 350, 1010, along="y"),
        Mcon("A", A_PAD_X, 1010, along="y"),
        Mcon("A", 2070, track(5)),
    ]
    return RowCell(
        name="ulox_xnor2_oai_1",
        sites=SITES,
        columns=COLUMNS,
        straps=straps,
        pins=[Pin("A", site=4, first=4, last=5), Pin("B", site=4, first=2, last=3),
              Pin("Y", site=5, first=2, last=4, direction="output")],
        ports=("A", "B", GROUND, GROUND_BODY, POWER_BODY, POWER, "Y"),
        wires=wires,
        met1=met1,
        mcons=mcons,
    )
