"""Cell descriptions to rectangles on the kit's layers."""
from __future__ import annotations

from ulox import tech
from ulox.layout.describe import (GROUND, GROUND_BODY, POWER, POWER_BODY, Contact, Gate, Pin,
                                  RowCell, TapCell)
from ulox.layout.geom import CellLayout, LayoutError
from ulox.template import TEMPLATE as T


def r(name: str) -> int:
    return tech.rule(name)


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
        cell.rect("met1", 0, y - half_m1, w, y + half_m1)
        cell.rect("li1", 0, y - half_li, w, y + half_li)
        for i in range(w // T.site_width):
            x = T.pin_x(i)
            cell.rect("mcon", x - c, y - c, x + c, y + c)
        x = T.pin_x(0)
        cell.rect("met1.pin", x - c, y - c, x + c, y + c)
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


def _levels(desc: RowCell) -> dict[tuple[str, int], tuple[int, int]]:
    """The y extent of each licon group an li1 strap can reach: (level, x) -> (bottom, top)."""
    out: dict[tuple[str, int], tuple[int, int]] = {}
    e = r("licon.7")
    for col in desc.columns:
        if isinstance(col, Contact):
            if col.n:
                stack = _licon_stack(T.ndiff_bottom, T.ndiff_top, e)
                out[("n", col.x)] = (stack[0][0], stack[-1][1])
            if col.p:
                stack = _licon_stack(T.pdiff_bottom, T.pdiff_top, e)
                out[("p", col.x)] = (stack[0][0], stack[-1][1])
        else:
            out[("poly", col.contact_x)] = (T.poly_licon_bottom, T.poly_licon_top)
    return out


def draw_row_cell(desc: RowCell) -> CellLayout:
    cell = _cell(desc)
    frame(cell)
    lw, e = r("licon.1"), r("licon.7")
    half = lw // 2
    contacts = [c for c in desc.columns if isinstance(c, Contact)]
    gates = [g for g in desc.columns if isinstance(g, Gate)]
    if not contacts or not gates:
        raise LayoutError(f"{desc.name}: a row cell needs contact and gate columns")
    xs = [c.x for c in desc.columns]
    if xs != sorted(xs):
        raise LayoutError(f"{desc.name}: columns are not in left-to-right order")

    # Diffusion strips from the first to the last contact column.
    d0 = contacts[0].x - half - r("licon.5a")
    d1 = contacts[-1].x + half + r("licon.5a")
    if d0 < T.diff_side_clearance or cell.width - d1 < T.diff_side_clearance:
        raise LayoutError(f"{desc.name}: diffusion ({d0}..{d1} nm) comes within "
                          f"{T.diff_side_clearance} nm of a side (difftap.3 / 2)")
    cell.rect("diff", d0, T.ndiff_bottom, d1, T.ndiff_top)
    cell.rect("diff", d0, T.pdiff_bottom, d1, T.pdiff_top)

    # Diffusion licons.
    for col in contacts:
        for net, (y0, y1) in ((col.n, (T.ndiff_bottom, T.ndiff_top)),
                              (col.p, (T.pdiff_bottom, T.pdiff_top))):
            if net:
                for b, t in _licon_stack(y0, y1, e):
                    cell.rect("licon1", col.x - half, b, col.x + half, t)

    # Gates, their poly strips and poly licons.
    pb, pt = T.poly_licon_bottom, T.poly_licon_top
    py0, py1 = T.poly_pad_bottom, T.poly_pad_top
    for g in gates:
        gl = g.length
        if gl % (2 * T.grid):
            raise LayoutError(f"{desc.name}: gate length {gl} nm at x = {g.x} nm does not halve "
                              f"onto the {T.grid} nm grid")
        for col in contacts:
            gap = abs(col.x - g.x) - half - gl // 2
            if gap < r("licon.11"):
                raise LayoutError(f"{desc.name}: licon at x = {col.x} nm is {gap} nm from the gate "
                                  f"at x = {g.x} nm, under licon.11 = {r('licon.11')} nm")
        cell.rect("poly", g.x - gl // 2, T.ndiff_bottom - r("poly.8"),
                  g.x + gl // 2, T.pdiff_top + r("poly.8"))
        cx = g.contact_x
        cell.rect("licon1", cx - half, pb, cx + half, pt)
        px0, px1 = cx - half - r("licon.8"), cx + half + r("licon.8")
        if px0 < r("poly.2") // 2 or cell.width - px1 < r("poly.2") // 2:
            raise LayoutError(f"{desc.name}: poly pad at x = {cx} nm comes within half of poly.2 "
                              "of a side")
        cell.rect("poly", px0, py0, px1, py1)
        cell.rect("poly", min(g.x - gl // 2, px0), py0, max(g.x + gl // 2, px1), py1)
    cell.rect("npc", 0, T.npc_bottom, cell.width, T.npc_top)

    # li1 straps.
    levels = _levels(desc)
    li5 = r("li.5")
    half_li = T.li1_rail_width // 2
    for s in desc.straps:
        ys = []
        for level in (s.start, s.end):
            if level == "vgnd":
                ys += [-half_li, half_li]
            elif level == "vpwr":
                ys += [cell.height - half_li, cell.height + half_li]
            elif (level, s.x) in levels:
                b, t = levels[(level, s.x)]
                ys += [b - li5, t + li5]
            else:
                raise LayoutError(f"{desc.name}: strap {s.net} at x = {s.x} nm reaches level "
                                  f"{level!r}, which has no licon there")
        hw = max(r("li.1"), lw) // 2
        cell.rect("li1", s.x - hw, min(ys), s.x + hw, max(ys))

    # Pins: li1 stripes on the pin tracks, wide enough for the licons under them.
    for p in desc.pins:
        _pin(cell, desc, p, levels)
    return cell


def _pin(cell: CellLayout, desc: RowCell, p: Pin, levels) -> None:
    if not (T.first_pin_track <= p.first < p.last <= T.last_pin_track):
        raise LayoutError(f"{desc.name}: pin {p.net} spans tracks {p.first}..{p.last}; a pin spans "
                          f"two or more of tracks {T.first_pin_track}..{T.last_pin_track}")
    xc = T.pin_x(p.site)
    c = r("ct.1") // 2
    y0, y1 = T.track_y(p.first) - c, T.track_y(p.last) + c
    hw = r("li.1") // 2
    lw = r("licon.1") // 2
    for (level, x), (b, t) in levels.items():
        if abs(x - xc) < hw + lw + r("li.3") and b < y1 and t > y0:
            hw = max(hw, abs(x - xc) + lw)
            y0, y1 = min(y0, b - r("li.5")), max(y1, t + r("li.5"))
    if xc - hw < r("li.3") // 2 or cell.width - (xc + hw) < r("li.3") // 2:
        raise LayoutError(f"{desc.name}: pin {p.net} comes within half of li.3 of a side")
    cell.rect("li1", xc - hw, y0, xc + hw, y1)
    cell.rect("li1.pin", xc - hw, y0, xc + hw, y1)
    for layer in ("li1.pin", "li1.label"):
        cell.label(layer, p.net, xc, T.track_y((p.first + p.last) // 2))


def draw_tap_cell(desc: TapCell) -> CellLayout:
    cell = _cell(desc)
    frame(cell, tap=True)
    side = T.diff_side_clearance
    lw = r("licon.1") // 2
    x0, x1 = side, cell.width - side
    half_li = T.li1_rail_width // 2
    for y0, y1, rail in ((T.ptap_bottom, T.ptap_top, "vgnd"), (T.ntap_bottom, T.ntap_top, "vpwr")):
        cell.rect("tap", x0, y0, x1, y1)
        stack = _licon_stack(y0, y1, r("licon.7"))
        for i in range(desc.sites):
            xc = T.pin_x(i)
            for b, t in stack:
                cell.rect("licon1", xc - lw, b, xc + lw, t)
            hw = max(r("li.1"), 2 * lw) // 2
            if rail == "vgnd":
                cell.rect("li1", xc - hw, -half_li, xc + hw, stack[-1][1] + r("li.5"))
            else:
                cell.rect("li1", xc - hw, stack[0][0] - r("li.5"), xc + hw, cell.height + half_li)
    return cell


def draw(desc: RowCell | TapCell) -> CellLayout:
    if isinstance(desc, TapCell):
        return draw_tap_cell(desc)
    return draw_row_cell(desc)
