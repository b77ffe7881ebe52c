"""ulox_xor2_tg_1: Y = A ^ B with two transmission gates, 9 sites."""
from ulox.layout.describe import (GROUND, GROUND_BODY, POWER, POWER_BODY, Break, Contact, Gate,
                                  Mcon, Met1, Pin, RowCell, Strap)
from ulox.template import TEMPLATE as T

SITES = 9

# Full columns only (doc/tg-floorplan.md, the plan that routes). The n row is one strip; the p row
# breaks twice, around the transmission gates. Contact and gate x in nm.
COLUMNS = [
    Contact(260, "AN", "AN"),
    Gate(480, "A", contact_x=600),
    Contact(695, GROUND, POWER),
    Gate(1030, "B", contact_x=1150),
    Contact(1490, "BN", "BN"),
    Break(1750, "p"),
    Contact(2010, None, "BT"),
    Gate(2225, "A", contact_x=2105),
    Contact(2445, "Y", "Y"),
    Gate(2660, "AN", contact_x=2955),
    Contact(2875, None, "BN"),
    Break(3135, "p"),
    Contact(3395, "BT", "BT"),
    Gate(3615, "BN", contact_x=3735),
    Contact(3830, GROUND, POWER),
]


def description() -> RowCell:
    track = T.track_y

    # The VGND contacts beside the A and BN pads take their li1 across, so that it ends at the
    # licon's top and clears the pads' li1 by li.3.
    straps = [
        Strap(GROUND, 695, "vgnd", "n", enclose="x"),
        Strap(GROUND, 3830, "vgnd", "n", enclose="x"),
        Strap(POWER, 695, "p", "vpwr"),
        Strap(POWER, 3830, "p", "vpwr"),
        Strap("AN", 260, "n", "p"),
        Strap("AN", 2955, "track1", "poly"),
        Strap("A", 600, "poly", "track2"),
        Strap("BN", 1490, "n", "p"),
        Strap("BN", 2875, "p", "p"),
        Strap("BN", 3735, "poly", "poly"),
        Strap("BT", 2010, "p", "p"),
        Strap("BT", 3395, "n", "p"),
        Strap("Y", 2445, "n", "p"),
    ]

    # Long nets run in met1: AN on track 1, A on track 2, BN on track 4, BT on track 5.
    # BN's mcon at 1.49 um sits on track 5 and A's right-hand mcon on pin A's x, so that their met1
    # pads keep m1.2 from a router's mcon on pin B's track 3 and on pin Y's track 2.
    met1 = [
        Met1("AN", 260, track(1), 2955, track(1)),
        Met1("A", 680, track(2), 2070, track(2)),
        Met1("BN", 1490, track(4), 1490, track(5)),
        Met1("BN", 1490, track(4), 3735, track(4)),
        Met1("BN", 3735, 1010, 3735, track(4)),
        Met1("BT", 2010, track(5), 3395, track(5)),
    ]
    mcons = [
        Mcon("AN", 260, track(1)),
        Mcon("AN", 2955, track(1)),
        Mcon("A", 680, track(2)),
        Mcon("A", 2070, track(2)),
        Mcon("BN", 1490, track(5)),
        Mcon("BN", 2875, track(4)),
        Mcon("BN", 3735, 1010, along="y"),
        Mcon("BT", 2010, track(5)),
        Mcon("BT", 3395, track(5)),
    ]
    return RowCell(
        name="ulox_xor2_tg_1",
        sites=SITES,
        columns=COLUMNS,
        straps=straps,
        pins=[Pin("A", site=4, first=1, last=2), Pin("B", site=2, first=2, last=3),
              Pin("Y", site=5, first=1, last=2, direction="output")],
        ports=("A", "B", GROUND, GROUND_BODY, POWER_BODY, POWER, "Y"),
        met1=met1,
        mcons=mcons,
    )
