"""Cell descriptions to rectangles on the kit's layers."""
from __future__ import annotations

import math
from dataclasses import dataclass

from ulox import tech
from ulox.layout.describe import (GROUND, GROUND_BODY, POWER, POWER_BODY, Break, Contact, Gate,
                                  Mcon, Met1, Pin, PolyJoin, RowCell, TapCell, Wire)
from ulox.layout.geom import CellLayout, LayoutError, Rect
from ulox.template import TEMPLATE as T

um = tech.um
ROWS = ("n", "p")

# Layers whose shapes carry nets, with their spacing rules
SPACING_RULE = {"poly": "poly.2", "li1": "li.3", "met1": "m1.2"}
CUT_SPACING_RULE = {"licon1": "licon.2", "mcon": "ct.2"}


def r(name: str) -> int:
    return tech.rule(name)


@dataclass(frozen=True)
class LiconGroup:
    """The licons of one net at one level of a column: a diffusion stack or a poly licon. `cuts`
    holds each licon's (bottom, top), lowest first; the drawing and the li1 both read them."""
    level: str
    x: int
    cuts: tuple[tuple[int, int], ...]
    net: str

    @property
    def bottom(self) -> int:
        return self.cuts[0][0]

    @property
    def top(self) -> int:
        return self.cuts[-1][1]


def _licon_stack(y0: int, y1: int, enclosure: int) -> list[tuple[int, int]]:
    """Licons that fit between y0 and y1 with `enclosure` at both ends, centred; as (bottom, top)."""
    w, s = r("licon.1"), r("licon.2")
    n = (y1 - y0 - 2 * enclosure + s) // (w + s)
    if n < 1:
        raise LayoutError(f"no licon fits between {y0} and {y1} nm with {enclosure} nm enclosure")
    span = n * w + (n - 1) * s
    start = (y0 + y1 - span) // 2 // T.grid * T.grid
    return [(start + i * (w + s), start + i * (w + s) + w) for i in range(n)]


def _cell(desc: RowCell | TapCell) -> CellLayout:
    sites = desc.sites
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise LayoutError(f"{desc.name}: sites = {sites!r}; a cell is a whole number of sites, "
                          "at least one")
    return CellLayout(desc.name, sites * T.site_width, T.row_height)


def frame(cell: CellLayout, *, tap: bool = False) -> None:
    """Boundary, areaid.sc, nwell, implants, rails with mcons, and the supply labels. The frame is
    the same for every row cell, so that any two cells abut in any flip."""
    w, h = cell.width, cell.height
    cell.rect("prBoundary", 0, 0, w, h)
    cell.rect("areaid.sc", 0, 0, w, h)
    ov = T.nwell_overhang
    cell.rect("nwell", -ov, T.nwell_bottom, w + ov, h + ov)
    over = T.implant_overhang
    if tap:
        edge = T.tap_implant_edge
        cell.rect("nsdm", 0, -over, w, over)
        cell.rect("psdm", 0, over, w, edge)
        cell.rect("nsdm", 0, edge, w, h - over)
        cell.rect("psdm", 0, h - over, w, h + over)
    else:
        cell.rect("nsdm", 0, -over, w, T.nsdm_top)
        cell.rect("psdm", 0, T.psdm_bottom, w, h + over)
    half_m1, half_li = T.met1_rail_width // 2, T.li1_rail_width // 2
    c = r("ct.1") // 2
    for y, net in ((0, GROUND), (h, POWER)):
        cell.rect("met1", 0, y - half_m1, w, y + half_m1, net)
        cell.rect("li1", 0, y - half_li, w, y + half_li, net)
        for i in range(w // T.site_width):
            x = T.pin_x(i)
            cell.rect("mcon", x - c, y - c, x + c, y + c, net)
        x = T.pin_x(0)
        cell.rect("met1.pin", x - c, y - c, x + c, y + c, net)
        cell.label("met1.pin", net, x, y)
        cell.label("met1.label", net, x, y)
    if tap:
        return  # the tap ties the bodies to the rails, so it has no body labels

    # Label the bodies at the rails: substrate on pwell purposes, then nwell
    x = T.pin_x(0)
    mid = half_li // 2 // T.grid * T.grid
    cell.rect("pwell.pin", x - c, 0, x + c, half_li)
    cell.label("pwell.pin", GROUND_BODY, x, mid)
    cell.label("pwell.label", GROUND_BODY, x, mid)
    cell.rect("nwell.pin", x - c, h - half_li, x + c, h)
    cell.label("nwell.pin", POWER_BODY, x, h - mid)
    cell.label("nwell.label", POWER_BODY, x, h - mid)


def _touches(col: Contact | Gate, row: str) -> bool:
    if isinstance(col, Contact):
        return bool(getattr(col, row))
    return row in col.rows


def _check_description(desc: RowCell) -> None:
    """Refuse element fields the drawing can't read."""
    def net(value, what: str, optional: bool = False) -> None:
        if value is None and optional:
            return
        if not isinstance(value, str) or not value:
            raise LayoutError(f"{desc.name}: {what} has net {value!r}; a net is a non-empty name")

    for col in desc.columns:
        if isinstance(col, Contact):
            net(col.n, f"contact at x = {col.x} nm (n)", optional=True)
            net(col.p, f"contact at x = {col.x} nm (p)", optional=True)
            if not col.n and not col.p:
                raise LayoutError(f"{desc.name}: contact at x = {col.x} nm has a net on neither "
                                  "row")
        elif isinstance(col, Gate):
            net(col.net, f"gate at x = {col.x} nm")
            if col.rows not in ("np", "n", "p"):
                raise LayoutError(f"{desc.name}: gate {col.net} at x = {col.x} nm has rows "
                                  f"{col.rows!r}; rows are 'np', 'n' or 'p'")
        elif isinstance(col, Break):
            if col.row not in ROWS:
                raise LayoutError(f"{desc.name}: break at x = {col.x} nm is on row {col.row!r}; "
                                  "a break is on row 'n' or 'p'")
        else:
            raise LayoutError(f"{desc.name}: {type(col).__name__} is not a column; columns are "
                              "Contact, Gate and Break")
    for item in [*desc.joins, *desc.straps, *desc.pins, *desc.wires, *desc.met1, *desc.mcons]:
        net(item.net, f"{type(item).__name__} {item}")


def _strips(desc: RowCell, row: str) -> list[tuple[int, int]]:
    """The diffusion strips of one row, left to right, as (x0, x1): each run of the row's contacts
    and gates between its breaks, from its first to its last contact."""
    half, enclosure = r("licon.1") // 2, r("licon.5a")
    runs: list[list[Contact | Gate]] = [[]]
    breaks: list[tuple[Break, int]] = []
    for col in desc.columns:
        if isinstance(col, Break):
            if col.row == row:
                breaks.append((col, len(runs)))
                runs.append([])
        elif _touches(col, row):
            runs[-1].append(col)

    # Refuse a gate of the row that crosses a break
    for b, _ in breaks:
        for run in runs:
            for g in run:
                if isinstance(g, Gate) and abs(g.x - b.x) <= g.length // 2:
                    raise LayoutError(f"{desc.name}: gate {g.net} at x = {um(g.x)} um lies in the "
                                      f"{row}-diffusion break at x = {um(b.x)} um")

    strips = []
    for index, run in enumerate(runs):
        if not run:
            continue
        for end in (run[0], run[-1]):
            if isinstance(end, Gate):
                raise LayoutError(
                    f"{desc.name}: the {row}-diffusion strip ends in gate {end.net} at x = "
                    f"{um(end.x)} um with no contact column beyond it. The generator draws no "
                    f"diffusion end past a gate (poly.7), so end every strip with a contact.")

        # Refuse two nets on one piece of diffusion
        for a, b in zip(run, run[1:]):
            if isinstance(a, Contact) and isinstance(b, Contact):
                if getattr(a, row) != getattr(b, row):
                    raise LayoutError(
                        f"{desc.name}: the {row}-diffusion joins {getattr(a, row)} at x = "
                        f"{um(a.x)} um and {getattr(b, row)} at x = {um(b.x)} um with no gate "
                        "between them")
        strips.append((run[0].x - half - enclosure, run[-1].x + half + enclosure, index))

    for (_, left, _), (right, _, _) in zip(strips, strips[1:]):
        if right - left < r("difftap.3"):
            raise LayoutError(f"{desc.name}: {row}-diffusion strips ending at x = {um(left)} um "
                              f"and starting at {um(right)} um lie {um(right - left)} um apart, "
                              f"under difftap.3 = {um(r('difftap.3'))} um")

    # Check that each break parts two strips
    for b, index in breaks:
        before = [s for s in strips if s[2] < index]
        after = [s for s in strips if s[2] >= index]
        if not before or not after:
            side = "left" if not before else "right"
            raise LayoutError(f"{desc.name}: the {row}-diffusion break at x = {um(b.x)} um has "
                              f"no strip on its {side}")
        if not before[-1][1] <= b.x <= after[0][0]:
            raise LayoutError(f"{desc.name}: the {row}-diffusion break at x = {um(b.x)} um is "
                              f"not in the gap between its strips ({um(before[-1][1])} to "
                              f"{um(after[0][0])} um)")
    return [(x0, x1) for x0, x1, _ in strips]


def diffusion_licons(row: str) -> list[tuple[int, int]]:
    """The licon stack of a diffusion contact on the n or p row, as (bottom, top)."""
    y0, y1 = (T.ndiff_bottom, T.ndiff_top) if row == "n" else (T.pdiff_bottom, T.pdiff_top)
    return _licon_stack(y0, y1, r("licon.7"))


def _levels(desc: RowCell) -> dict[tuple[str, int], LiconGroup]:
    """Each licon group of the cell by (level, x): the licons that are drawn, and that li1 straps
    and pins reach."""
    out: dict[tuple[str, int], LiconGroup] = {}

    def add(level: str, x: int, stack: list[tuple[int, int]], net: str) -> None:
        group = LiconGroup(level, x, tuple(stack), net)
        old = out.setdefault((level, x), group)
        if old.net != net:
            raise LayoutError(f"{desc.name}: the {level} licon at x = {um(x)} um is of both "
                              f"{old.net} and {net}")

    for col in desc.columns:
        if isinstance(col, Contact):
            for row in ROWS:
                if getattr(col, row):
                    add(row, col.x, diffusion_licons(row), getattr(col, row))
        elif isinstance(col, Gate) and col.contact_x is not None:
            add("poly", col.contact_x, [(T.poly_licon_bottom, T.poly_licon_top)], col.net)
    return out


def draw_row_cell(desc: RowCell) -> CellLayout:
    cell = _cell(desc)
    frame(cell)
    lw = r("licon.1")
    half = lw // 2
    _check_description(desc)
    contacts = [c for c in desc.columns if isinstance(c, Contact)]
    gates = [g for g in desc.columns if isinstance(g, Gate)]
    if not contacts or not gates:
        raise LayoutError(f"{desc.name}: a row cell needs contact and gate columns")
    xs = [c.x for c in desc.columns]
    if xs != sorted(xs):
        raise LayoutError(f"{desc.name}: columns are not in left-to-right order")

    # Diffusion strips, row by row
    for row, y0, y1 in (("n", T.ndiff_bottom, T.ndiff_top), ("p", T.pdiff_bottom, T.pdiff_top)):
        for d0, d1 in _strips(desc, row):
            if d0 < T.diff_side_clearance or cell.width - d1 < T.diff_side_clearance:
                raise LayoutError(f"{desc.name}: diffusion ({d0}..{d1} nm) comes within "
                                  f"{T.diff_side_clearance} nm of a side (difftap.3 / 2)")
            cell.rect("diff", d0, y0, d1, y1)

    # Diffusion licons
    levels = _levels(desc)
    for group in levels.values():
        if group.level in ROWS:
            for b, t in group.cuts:
                cell.rect("licon1", group.x - half, b, group.x + half, t, group.net)

    # Gates, their poly strips and poly licons
    py0, py1 = T.poly_pad_bottom, T.poly_pad_top
    pad_half = T.poly_pad_width // 2
    columns, pads = [], []
    for g in gates:
        gl = g.length
        if gl % (2 * T.grid):
            raise LayoutError(f"{desc.name}: gate length {gl} nm at x = {g.x} nm does not halve "
                              f"onto the {T.grid} nm grid")
        for col in contacts:
            if not any(_touches(col, row) and row in g.rows for row in ROWS):
                continue
            gap = abs(col.x - g.x) - half - gl // 2
            if gap < r("licon.11"):
                raise LayoutError(f"{desc.name}: licon at x = {col.x} nm is {gap} nm from the gate "
                                  f"at x = {g.x} nm, under licon.11 = {r('licon.11')} nm")
        bottom = T.ndiff_bottom - r("poly.8") if "n" in g.rows else py0
        top = T.pdiff_top + r("poly.8") if "p" in g.rows else py1
        columns.append((g, cell.rect("poly", g.x - gl // 2, bottom, g.x + gl // 2, top, g.net)))
        cx = g.contact_x
        if cx is None:
            continue
        for b, t in levels[("poly", cx)].cuts:
            cell.rect("licon1", cx - half, b, cx + half, t, g.net)
        px0, px1 = cx - pad_half, cx + pad_half
        if px0 < r("poly.2") // 2 or cell.width - px1 < r("poly.2") // 2:
            raise LayoutError(f"{desc.name}: poly pad at x = {cx} nm comes within half of poly.2 "
                              "of a side")
        pads.append(cell.rect("poly", px0, py0, px1, py1, g.net))
        cell.rect("poly", min(g.x - gl // 2, px0), py0, max(g.x + gl // 2, px1), py1, g.net)

    # Poly joins on the contact row
    for j in desc.joins:
        _join(cell, desc, j, gates)
    _check_poly_contacts(cell, columns, pads)
    cell.rect("npc", 0, T.npc_bottom, cell.width, T.npc_top)

    # li1 straps
    li5 = r("li.5")
    half_li = T.li1_rail_width // 2
    tracks = {f"track{k}": k for k in range(T.first_pin_track, T.last_pin_track + 1)}
    for s in desc.straps:
        if s.enclose not in ("x", "y"):
            raise LayoutError(f"{desc.name}: strap {s.net} at x = {um(s.x)} um encloses its licons "
                              f"along {s.enclose!r}; li1 encloses them along 'x' or 'y'")
        ys, sides = [], []
        for level in (s.start, s.end):
            if level == "vgnd":
                ys += [-half_li, half_li]
            elif level == "vpwr":
                ys += [cell.height - half_li, cell.height + half_li]
            elif level in tracks:
                y = T.track_y(tracks[level])
                ys += [y - r("li.1") // 2, y + r("li.1") // 2]
            elif (level, s.x) in levels:
                group = levels[(level, s.x)]
                if group.net != s.net:
                    raise LayoutError(f"{desc.name}: strap {s.net} at x = {um(s.x)} um reaches "
                                      f"the {level} licons of {group.net}")
                if s.enclose == "y":
                    ys += [group.bottom - li5, group.top + li5]
                else:
                    ys += [group.bottom, group.top]
                    sides.append(group)
            else:
                raise LayoutError(f"{desc.name}: strap {s.net} at x = {s.x} nm reaches level "
                                  f"{level!r}, which has no licon there")
        hw = max(r("li.1"), lw) // 2
        cell.rect("li1", s.x - hw, min(ys), s.x + hw, max(ys), s.net)
        for group in sides:
            cell.rect("li1", s.x - half - li5, group.bottom, s.x + half + li5, group.top, s.net)

    # Pins: li1 stripes on the pin tracks, wide enough for the licons under them.
    for p in desc.pins:
        _pin(cell, desc, p, list(levels.values()))

    # li1 wires, mcons and met1 wires
    for w in desc.wires:
        _wire(cell, desc, w, tracks.values())
    for m in desc.mcons:
        _mcon(cell, desc, m)
    for w in desc.met1:
        _met1(cell, desc, w)
    check_shapes(cell)
    for p in desc.pins:
        check_landing(cell, p)
    return cell


def _join(cell: CellLayout, desc: RowCell, j: PolyJoin, gates: list[Gate]) -> None:
    if j.x1 <= j.x0:
        raise LayoutError(f"{desc.name}: poly join {j.net} runs from x = {um(j.x0)} to "
                          f"{um(j.x1)} um; a join runs left to right")
    for end in (j.x0, j.x1):
        if not any(g.net == j.net and abs(g.x - end) <= g.length // 2 for g in gates):
            raise LayoutError(f"{desc.name}: poly join {j.net} ({um(j.x0)} to {um(j.x1)} um) "
                              f"ends at x = {um(end)} um, which is on no gate of {j.net}")
    cell.rect("poly", j.x0, T.poly_pad_bottom, j.x1, T.poly_pad_top, j.net)


def _check_poly_contacts(cell: CellLayout, columns: list[tuple[Gate, Rect]],
                         pads: list[Rect]) -> None:
    """Refuse a gate whose poly, through joins and pads of its net, reaches no poly licon."""
    shapes = cell.on("poly")
    parent = list(range(len(shapes)))

    def find(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(shapes):
        for k in range(i + 1, len(shapes)):
            if shapes[k].net == a.net and _joined(a, shapes[k]):
                parent[find(k)] = find(i)
    contacted = {find(shapes.index(p)) for p in pads}
    for g, rect in columns:
        if find(shapes.index(rect)) not in contacted:
            raise LayoutError(f"{cell.name}: gate {g.net} at x = {um(g.x)} um reaches no poly "
                              "licon; give it a contact_x or a PolyJoin to a gate of its net "
                              "that has one")


def _pin(cell: CellLayout, desc: RowCell, p: Pin, groups: list[LiconGroup]) -> None:
    if not (T.first_pin_track <= p.first < p.last <= T.last_pin_track):
        raise LayoutError(f"{desc.name}: pin {p.net} spans tracks {p.first}..{p.last}; a pin spans "
                          f"two or more of tracks {T.first_pin_track}..{T.last_pin_track}")
    xc = T.pin_x(p.site)
    c = r("ct.1") // 2
    y0, y1 = T.track_y(p.first) - c, T.track_y(p.last) + c
    hw = r("li.1") // 2
    lw = r("licon.1") // 2
    space = r("li.3")

    def near(x: int) -> bool:
        return abs(x - xc) < hw + lw + space

    # Widen over the pin's own licon groups until no more come in reach
    own = [g for g in groups if g.net == p.net]
    grown = True
    while grown:
        grown = False
        for g in own:
            if near(g.x) and g.bottom < y1 and g.top > y0:
                wider = (max(hw, abs(g.x - xc) + lw), min(y0, g.bottom - r("li.5")),
                         max(y1, g.top + r("li.5")))
                grown = grown or wider != (hw, y0, y1)
                hw, y0, y1 = wider

    # Refuse other nets' licon groups within li.3 of the stripe
    for g in groups:
        if g.net != p.net and near(g.x) and g.bottom < y1 + space and g.top > y0 - space:
            raise LayoutError(f"{desc.name}: pin {p.net} ({um(xc - hw)} to {um(xc + hw)} um) comes "
                              f"within li.3 of the {g.level} licons of {g.net} at x = {um(g.x)} um")
    if xc - hw < r("li.3") // 2 or cell.width - (xc + hw) < r("li.3") // 2:
        raise LayoutError(f"{desc.name}: pin {p.net} comes within half of li.3 of a side")
    cell.rect("li1", xc - hw, y0, xc + hw, y1, p.net)
    cell.rect("li1.pin", xc - hw, y0, xc + hw, y1, p.net)
    for layer in ("li1.pin", "li1.label"):
        cell.label(layer, p.net, xc, T.track_y((p.first + p.last) // 2))


def _wire(cell: CellLayout, desc: RowCell, w: Wire, tracks) -> None:
    if w.track not in tracks or isinstance(w.track, bool):
        raise LayoutError(f"{desc.name}: wire {w.net} is on track {w.track!r}; wires run on tracks "
                          f"{T.first_pin_track}..{T.last_pin_track}")
    if w.x1 <= w.x0:
        raise LayoutError(f"{desc.name}: wire {w.net} runs from x = {um(w.x0)} to {um(w.x1)} um; "
                          "a wire runs left to right")
    hw = r("li.1") // 2
    y = T.track_y(w.track)
    cell.rect("li1", w.x0 - hw, y - hw, w.x1 + hw, y + hw, w.net)


def _mcon(cell: CellLayout, desc: RowCell, m: Mcon) -> None:
    if m.along not in ("x", "y"):
        raise LayoutError(f"{desc.name}: mcon {m.net} at ({um(m.x)}, {um(m.y)}) um is along "
                          f"{m.along!r}; an mcon's met1 is along 'x' or 'y'")
    c = r("ct.1") // 2
    pad = max(r("li.1"), r("ct.1")) // 2
    cell.rect("mcon", m.x - c, m.y - c, m.x + c, m.y + c, m.net)
    cell.rect("li1", m.x - pad, m.y - pad, m.x + pad, m.y + pad, m.net)
    met1 = landing(m.x, m.y, m.along)
    cell.rect("met1", met1.x0, met1.y0, met1.x1, met1.y1, m.net)


def landing(x: int, y: int, along: str) -> Rect:
    """The met1 of an mcon at (x, y), enclosed by m1.5 along `along` and m1.4 across it. The kit
    asks m1.5 on two opposite sides and m1.4 on the other two."""
    c = r("ct.1") // 2
    ex, ey = (r("m1.5"), r("m1.4")) if along == "x" else (r("m1.4"), r("m1.5"))
    return Rect("met1", x - c - ex, y - c - ey, x + c + ex, y + c + ey)


def check_landing(cell: CellLayout, p: Pin) -> None:
    """Refuse a pin whose net keeps no mcon landing: an mcon of the net that the cell has, or one
    that the router can drop on the net's li1 where an li1 track crosses a track that the pin
    spans, with its met1 at m1.2 from the met1 of other nets."""
    if any(s.net == p.net for s in cell.on("mcon")):
        return
    space = r("m1.2")
    c = r("ct.1") // 2
    own = [s for s in cell.on("li1") if s.net == p.net]
    others = [s for s in cell.on("met1") if s.net != p.net]
    nearest = []
    for k in range(p.first, p.last + 1):
        y = T.track_y(k)
        for i in range(cell.width // T.site_width):
            x = T.pin_x(i)
            if not _covered(x - c, y - c, x + c, y + c, own):
                continue
            for along in ("x", "y"):
                pad = landing(x, y, along)
                gaps = [(math.hypot(*_gap(pad, s)), s.net) for s in others]
                closest = min(gaps, default=(math.inf, None))
                if closest[0] >= space:
                    return
                nearest.append(f"({um(x)}, {um(y)}) along {along}: {closest[1]} "
                               f"{um(round(closest[0]))} um away")
    where = "; ".join(nearest) if nearest else "its li1 covers no track crossing"
    raise LayoutError(f"{cell.name}: pin {p.net} keeps no mcon landing at m1.2 = {um(space)} um "
                      f"from other nets' met1 on tracks {p.first}..{p.last} ({where})")


def _met1(cell: CellLayout, desc: RowCell, w: Met1) -> None:
    horizontal = w.y0 == w.y1 and w.x0 < w.x1
    vertical = w.x0 == w.x1 and w.y0 < w.y1
    if not (horizontal or vertical):
        raise LayoutError(f"{desc.name}: met1 {w.net} from ({um(w.x0)}, {um(w.y0)}) to "
                          f"({um(w.x1)}, {um(w.y1)}) um is not a horizontal or vertical line "
                          "drawn left to right or bottom to top")
    hw = r("m1.1") // 2
    cell.rect("met1", w.x0 - hw, w.y0 - hw, w.x1 + hw, w.y1 + hw, w.net)


def _gap(a: Rect, b: Rect) -> tuple[int, int]:
    return max(0, b.x0 - a.x1, a.x0 - b.x1), max(0, b.y0 - a.y1, a.y0 - b.y1)


def _overlap(a: Rect, b: Rect) -> tuple[int, int]:
    """The overlap of two rectangles along x and y; negative where they lie apart."""
    return min(a.x1, b.x1) - max(a.x0, b.x0), min(a.y1, b.y1) - max(a.y0, b.y0)


def _joined(a: Rect, b: Rect) -> bool:
    """Overlapping or sharing a length of edge, so one polygon."""
    ox, oy = _overlap(a, b)
    return (ox > 0 and oy >= 0) or (ox >= 0 and oy > 0)


def _place(a: Rect, b: Rect) -> str:
    """The middle of the gap or overlap between two rectangles, in um."""
    x = (max(a.x0, b.x0) + min(a.x1, b.x1)) // 2
    y = (max(a.y0, b.y0) + min(a.y1, b.y1)) // 2
    return f"({um(x)}, {um(y)}) um"


def check_shapes(cell: CellLayout) -> None:
    """Refuse, on poly, li1 and met1, a shape without a net, two nets closer than the layer's
    spacing, two shapes of one net that neither join nor keep that spacing, and a shape within
    half the spacing of a side (the rails span the cell). Refuse cuts closer than their spacing
    and li1 over a licon of another net."""
    for layer, rule in SPACING_RULE.items():
        space = r(rule)
        shapes = cell.on(layer)
        for a in shapes:
            if a.net is None:
                raise LayoutError(f"{cell.name}: {layer} ({um(a.x0)}, {um(a.y0)}; {um(a.x1)}, "
                                  f"{um(a.y1)}) um carries no net")
            spans = a.x0 <= 0 and a.x1 >= cell.width
            if not spans and (a.x0 < space // 2 or cell.width - a.x1 < space // 2):
                raise LayoutError(f"{cell.name}: {layer} of {a.net} ({um(a.x0)} to {um(a.x1)} um) "
                                  f"comes within half of {rule} of a side")
        for i, a in enumerate(shapes):
            for b in shapes[i + 1:]:
                _check_pair(cell, layer, rule, space, a, b, shapes)

    for layer, rule in CUT_SPACING_RULE.items():
        space = r(rule)
        cuts = cell.on(layer)
        for i, a in enumerate(cuts):
            for b in cuts[i + 1:]:
                dx, dy = _gap(a, b)
                if dx * dx + dy * dy < space * space:
                    raise LayoutError(f"{cell.name}: {layer} of {a.net} and of {b.net} lie "
                                      f"{um(round(math.hypot(dx, dy)))} um apart at "
                                      f"{_place(a, b)}, under {rule} = {um(space)} um")

    # Refuse li1 over another net's licon
    for licon in cell.on("licon1"):
        for s in cell.on("li1"):
            ox, oy = _overlap(licon, s)
            if s.net != licon.net and ox > 0 and oy > 0:
                raise LayoutError(f"{cell.name}: li1 of {s.net} covers a licon of {licon.net} at "
                                  f"{_place(licon, s)}")


def _covered(x0: int, y0: int, x1: int, y1: int, shapes: list[Rect]) -> bool:
    """Whether the shapes cover a rectangle; a line or a point must lie inside one shape."""
    if x0 == x1 or y0 == y1:
        return any((s.x0 < x0 and x1 < s.x1 if x0 == x1 else s.x0 <= x0 and x1 <= s.x1) and
                   (s.y0 < y0 and y1 < s.y1 if y0 == y1 else s.y0 <= y0 and y1 <= s.y1)
                   for s in shapes)
    xs = sorted({x0, x1, *(v for s in shapes for v in (s.x0, s.x1) if x0 < v < x1)})
    ys = sorted({y0, y1, *(v for s in shapes for v in (s.y0, s.y1) if y0 < v < y1)})
    return all(any(s.x0 <= xa and xb <= s.x1 and s.y0 <= ya and yb <= s.y1 for s in shapes)
               for xa, xb in zip(xs, xs[1:]) for ya, yb in zip(ys, ys[1:]))


def _check_pair(cell: CellLayout, layer: str, rule: str, space: int, a: Rect, b: Rect,
                shapes: list[Rect]) -> None:
    dx, dy = _gap(a, b)
    if dx * dx + dy * dy >= space * space:
        return
    apart = f"lie {um(round(math.hypot(dx, dy)))} um apart"
    ox, oy = _overlap(a, b)
    if a.net == b.net:
        # Shapes of one net may lie close where others of the net fill the room between them
        between = (min(a.x1, b.x1), min(a.y1, b.y1), max(a.x0, b.x0), max(a.y0, b.y0))
        x0, x1 = sorted(between[0::2])
        y0, y1 = sorted(between[1::2])
        if _joined(a, b) or _covered(x0, y0, x1, y1, [s for s in shapes if s.net == a.net]):
            return
        what = "touch only at a corner" if ox == 0 and oy == 0 else apart
        raise LayoutError(f"{cell.name}: two {layer} shapes of {a.net} {what} at {_place(a, b)}, "
                          f"under {rule} = {um(space)} um; join them or part them")
    what = "overlap" if ox > 0 and oy > 0 else "touch" if ox >= 0 and oy >= 0 else apart
    raise LayoutError(f"{cell.name}: {layer} of {a.net} and {layer} of {b.net} {what} at "
                      f"{_place(a, b)}, under {rule} = {um(space)} um")


def draw_tap_cell(desc: TapCell) -> CellLayout:
    cell = _cell(desc)
    frame(cell, tap=True)
    side = T.diff_side_clearance
    lw = r("licon.1") // 2
    x0, x1 = side, cell.width - side
    half_li = T.li1_rail_width // 2
    for y0, y1, rail in ((T.ptap_bottom, T.ptap_top, "vgnd"), (T.ntap_bottom, T.ntap_top, "vpwr")):
        net = GROUND if rail == "vgnd" else POWER
        cell.rect("tap", x0, y0, x1, y1)
        stack = _licon_stack(y0, y1, r("licon.7"))
        for i in range(desc.sites):
            xc = T.pin_x(i)
            for b, t in stack:
                cell.rect("licon1", xc - lw, b, xc + lw, t, net)
            hw = max(r("li.1"), 2 * lw) // 2
            if rail == "vgnd":
                cell.rect("li1", xc - hw, -half_li, xc + hw, stack[-1][1] + r("li.5"), net)
            else:
                cell.rect("li1", xc - hw, stack[0][0] - r("li.5"), xc + hw, cell.height + half_li,
                          net)
    check_shapes(cell)
    return cell


def draw(desc: RowCell | TapCell) -> CellLayout:
    if isinstance(desc, TapCell):
        return draw_tap_cell(desc)
    return draw_row_cell(desc)
