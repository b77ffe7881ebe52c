"""What a cell description holds: columns of diffusion contacts and gates along the row, li1
straps that join nets, and pins on named tracks. ulox/cells/ writes descriptions; ulox.layout.draw
turns them into rectangles."""
from __future__ import annotations

from dataclasses import dataclass, field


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
    length: int = 150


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
    first: int = 1
    last: int = 5
    direction: str = "input"


@dataclass(frozen=True)
class Device:
    """A transistor the description intends: for the reader and for the schematic's comments."""
    name: str
    kind: str
    w_nm: int
    l_nm: int
    d: str
    g: str
    s: str


@dataclass
class RowCell:
    """A single-row cell: one n and one p diffusion strip crossed by its gate columns."""
    name: str
    sites: int
    columns: list[Contact | Gate]
    straps: list[Strap] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    devices: list[Device] = field(default_factory=list)
    ports: tuple[str, ...] = ()


@dataclass
class TapCell:
    """A well tap: a p-tap under VGND and an n-tap under VPWR, each strapped to its rail."""
    name: str
    sites: int = 1
    ports: tuple[str, ...] = ("VGND", "VNB", "VPB", "VPWR")
