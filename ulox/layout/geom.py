"""Rectangles and labels on the kit's layers, in integer nm."""
from __future__ import annotations

from dataclasses import dataclass, field

from ulox import tech
from ulox.tech import um


class LayoutError(ValueError):
    """A shape that breaks a rule the generator checks itself."""


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    @property
    def width(self) -> int:
        return min(self.x1 - self.x0, self.y1 - self.y0)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class CellLayout:
    name: str
    width: int
    height: int
    rects: list[Rect] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> Rect:
        """Add a rectangle given by two corners in any order, after checking it."""
        r = Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net)
        self.check(r)
        self.rects.append(r)
        return r

    def label(self, layer: str, text: str, x: int, y: int) -> Label:
        if layer not in tech.layers():
            raise LayoutError(f"{self.name}: label {text!r} on unknown layer {layer!r}")
        grid = tech.rule("x.1b")
        if x % grid or y % grid:
            raise LayoutError(f"{self.name}: label {text!r} at ({um(x)}, {um(y)}) um is off the "
                              f"{um(grid)} um grid (x.1b)")
        lab = Label(layer, text, x, y)
        self.labels.append(lab)
        return lab

    def check(self, r: Rect) -> None:
        """Refuse a shape on an unknown layer, off the grid, without area, under its layer's
        width rule, or a cut that is not exactly square at the kit's size."""
        if r.layer not in tech.layers():
            raise LayoutError(f"{self.name}: unknown layer {r.layer!r}; known: "
                              f"{', '.join(sorted(tech.layers()))}")
        grid = tech.rule("x.1b")
        for v in (r.x0, r.y0, r.x1, r.y1):
            if not isinstance(v, int) or v % grid:
                raise LayoutError(f"{self.name}: {r.layer} rectangle ({um(r.x0)}, {um(r.y0)}; "
                                  f"{um(r.x1)}, {um(r.y1)}) um is off the {um(grid)} um grid (x.1b)")
        if r.x0 == r.x1 or r.y0 == r.y1:
            raise LayoutError(f"{self.name}: {r.layer} rectangle at ({um(r.x0)}, {um(r.y0)}) um "
                              "has no area")
        rule = tech.MIN_WIDTH_RULE.get(r.layer)
        if rule and r.width < tech.rule(rule):
            raise LayoutError(f"{self.name}: {r.layer} rectangle ({um(r.x0)}, {um(r.y0)}; "
                              f"{um(r.x1)}, {um(r.y1)}) um is {um(r.width)} um wide, under "
                              f"{rule} = {um(tech.rule(rule))} um")
        if r.layer in ("licon1", "mcon"):
            exact = tech.rule("licon.1" if r.layer == "licon1" else "ct.1")
            if (r.x1 - r.x0, r.y1 - r.y0) != (exact, exact):
                raise LayoutError(f"{self.name}: {r.layer} at ({um(r.x0)}, {um(r.y0)}) um is not "
                                  f"{um(exact)} um square")

    def on(self, layer: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]
