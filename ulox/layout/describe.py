"""Cell descriptions: contact and gate columns, li1 straps and pins."""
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
    """A gate column of length L (nm) shared by the n and p rows, driven by `net` through a poly
    licon on the poly contact row, centred at contact_x."""
    x: int
    net: str
    contact_x: int
    length: int = tech.rule("poly.1a")


@dataclass(frozen=True)
class Strap:
    """A vertical li1 strap of `net` centred at x, from one level to another. Levels: 'vgnd' and
    'vpwr' (the rails), 'n' and 'p' (the diffusion licons of the column at x), 'poly' (the poly
    licon at x)."""
    net: str
    x: int
    start: str
    end: str


@dataclass(frozen=True)
class Pin:
    """A signal pin: an li1 stripe centred on pin track `site` (x = 0.23 + 0.46 site um), from
    horizontal track `first` to track `last`."""
    net: str
    site: int
    first: int = TEMPLATE.first_pin_track
    last: int = TEMPLATE.last_pin_track
    direction: str = "input"


@dataclass
class RowCell:
    """A single-row cell: one n and one p diffusion strip crossed by its gate columns."""
    name: str
    sites: int
    columns: list[Contact | Gate]
    straps: list[Strap] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    ports: tuple[str, ...] = ()


@dataclass
class TapCell:
    """A well tap: a p-tap under VGND and an n-tap under VPWR, each strapped to its rail."""
    name: str
    sites: int = 1
    ports: tuple[str, ...] = (GROUND, POWER)
