"""Rectangles and labels on the kit's layers, with the checks every drawn shape must pass.

Coordinates are integers in nm. A shape off the manufacturing grid, narrower than its layer's
minimum width, or on a layer the kit table does not hold raises LayoutError, naming the cell,
layer, rule and place.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ulox import tech


class LayoutError(ValueError):
    """A shape that breaks a rule the generator checks itself."""


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def width(self) -> int:
        return min(self.x1 - self.x0, self.y1 - self.y0)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


def _um(nm: int) -> str:
    return f"{nm / tech.NM_PER_UM:g}"


@dataclass
class CellLayout:
    name: str
    width: int
    height: int
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        """Add a rectangle given by two corners in any order, after checking it."""
        r = Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.check(r)
        self.rects.append(r)
        return r

    def label(self, layer: str, text: str, x: int, y: int) -> Label:
        if layer not in tech.layers():
            raise LayoutError(f"{self.name}: label {text!r} on unknown layer {layer!r}")
        grid = tech.rule("x.1b")
        if x % grid or y % grid:
            raise LayoutError(f"{self.name}: label {text!r} at ({_um(x)}, {_um(y)}) um is off the "
                              f"{_um(grid)} um grid (x.1b)")
        lab = Label(layer, text, x, y)
        self.labels.append(lab)
        return lab

    def check(self, r: Rect) -> None:
        if r.layer not in tech.layers():
            raise LayoutError(f"{self.name}: unknown layer {r.layer!r}; known: "
                              f"{', '.join(sorted(tech.layers()))}")
        grid = tech.rule("x.1b")
        for v in (r.x0, r.y0, r.x1, r.y1):
            if not isinstance(v, int) or v % grid:
                raise LayoutError(f"{self.name}: {r.layer} rectangle ({_um(r.x0)}, {_um(r.y0)}; "
                                  f"{_um(r.x1)}, {_um(r.y1)}) um is off the {_um(grid)} um grid (x.1b)")
        if r.x0 == r.x1 or r.y0 == r.y1:
            raise LayoutError(f"{self.name}: {r.layer} rectangle at ({_um(r.x0)}, {_um(r.y0)}) um "
                              "has no area")
        rule = tech.MIN_WIDTH_RULE.get(r.layer)
        if rule and r.width < tech.rule(rule):
            raise LayoutError(f"{self.name}: {r.layer} rectangle ({_um(r.x0)}, {_um(r.y0)}; "
                              f"{_um(r.x1)}, {_um(r.y1)}) um is {_um(r.width)} um wide, under "
                              f"{rule} = {_um(tech.rule(rule))} um")
        if r.layer in ("licon1", "mcon"):
            exact = tech.rule("licon.1" if r.layer == "licon1" else "ct.1")
            if (r.x1 - r.x0, r.y1 - r.y0) != (exact, exact):
                raise LayoutError(f"{self.name}: {r.layer} at ({_um(r.x0)}, {_um(r.y0)}) um is not "
                                  f"{_um(exact)} um square")

    def on(self, layer: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]
