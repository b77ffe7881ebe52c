"""Cell descriptions: columns, poly joins and wiring."""
from __future__ import annotations

from dataclasses import dataclass, field

from ulox import tech
from ulox.template import TEMPLATE

# Supply ports
# VGND and VPWR are the rails. VNB and VPB are the bodies (substrate and nwell), labelled on a row
# cell and tied to the rails inside the tap.
GROUND, POWER = "VGND", "VPWR"
GROUND_BODY, POWER_BODY = "VNB", "VPB"
SUPPLY_USE = {GROUND: "ground", POWER: "power", GROUND_BODY: "ground", POWER_BODY: "power"}


@dataclass(frozen=True)
class Contact:
    """A diffusion contact column: the nets it contacts on the n row and the p row (None: no
    contact there). x is the column's centre in nm."""
    x: int
    n: str | None
    p: str | None


@dataclass(frozen=True)
class Gate:
    """A gate column of length L (nm) at x, driven by `net`. Rows 'np' crosses both diffusion
    rows; 'n' runs from poly.8 below the n-diffusion up through the contact row, and 'p' from
    poly.8 above the p-diffusion down through it. contact_x centres the gate's own poly licon on
    the contact row; it is None for a gate that a PolyJoin ties to a gate of its net with one."""
    x: int
    net: str
    contact_x: int | None
    length: int = tech.rule("poly.1a")
    rows: str = "np"


@dataclass(frozen=True)
class Break:
    """The diffusion of `row` ('n' or 'p') ends before x and begins again after it. It goes among
    the columns, in their left-to-right order."""
    x: int
    row: str


@dataclass(frozen=True)
class PolyJoin:
    """Poly of `net` on the contact row, at the pad's height, from x0 to x1 (its ends, in nm). It
    joins the gates and pads of its net that it overlaps, and each end lies on a gate of its net."""
    net: str
    x0: int
    x1: int


@dataclass(frozen=True)
class Strap:
    """A vertical li1 strap of `net` centred at x, from one level to another. Levels: 'vgnd' and
    'vpwr' (the rails), 'n' and 'p' (the diffusion licons of the column at x), 'poly' (the poly
    licon at x), 'track1' to 'track5' (a wire on that track). `enclose` names the direction in
    which the li1 encloses the licons it reaches by li.5: 'y' (above and below them) or 'x' (on
    their left and right, li.1 + 2 li.5 wide, ending at the licons' own top and bottom)."""
    net: str
    x: int
    start: str
    end: str
    enclose: str = "y"


@dataclass(frozen=True)
class Pin:
    """A signal pin: an li1 stripe centred on pin track `site` (x = 0.23 + 0.46 site um), from
    horizontal track `first` to track `last`."""
    net: str
    site: int
    first: int = TEMPLATE.first_pin_track
    last: int = TEMPLATE.last_pin_track
    direction: str = "input"


@dataclass(frozen=True)
class Wire:
    """A horizontal li1 wire of `net` on track `track` (1 to 5), li.1 wide. x0 and x1 are the
    centres of its ends, left to right; the wire reaches li.1 / 2 past them."""
    net: str
    track: int
    x0: int
    x1: int


@dataclass(frozen=True)
class Met1:
    """A met1 wire of `net`, m1.1 wide, whose centre line runs from (x0, y0) to (x1, y1), left to
    right or bottom to top. It reaches m1.1 / 2 past both ends."""
    net: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass(frozen=True)
class Mcon:
    """An mcon of `net` centred at (x, y) on an li1 pad li.1 square and a met1 pad that encloses
    it by m1.4, and by m1.5 at both ends along `along` ('x' or 'y')."""
    net: str
    x: int
    y: int
    along: str = "x"


@dataclass
class RowCell:
    """A single-row cell: n and p diffusion strips crossed by its gate columns."""
    name: str
    sites: int
    columns: list[Contact | Gate | Break]
    straps: list[Strap] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    ports: tuple[str, ...] = ()
    joins: list[PolyJoin] = field(default_factory=list)
    wires: list[Wire] = field(default_factory=list)
    met1: list[Met1] = field(default_factory=list)
    mcons: list[Mcon] = field(default_factory=list)


@dataclass
class TapCell:
    """A well tap: a p-tap under VGND and an n-tap under VPWR, each strapped to its rail."""
    name: str
    sites: int = 1
    ports: tuple[str, ...] = (GROUND, POWER)
