"""Floor plans of ulox_xor2_tg_1."""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ulox import tech
from ulox.layout.describe import GROUND, POWER
from ulox.template import TEMPLATE as T

CELL = "ulox_xor2_tg_1"
ROOT = Path(__file__).resolve().parents[2]
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"

MODES = ("full", "half", "join")
MODE_TEXT = {
    "full": "full columns only",
    "half": "half-columns, each with its own pad",
    "join": "half-columns, same-net gates may be joined in the contact row",
}


class PlanError(ValueError):
    """A netlist or rule set the search cannot use."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    gate: str
    left: str
    right: str

    def flipped(self) -> Device:
        return Device(self.name, self.kind, self.gate, self.right, self.left)


def read_devices(path: Path) -> list[Device]:
    """The transistors of the cell's CDL, each as nfet ('n') or pfet ('p')."""
    if not path.is_file():
        raise PlanError(f"{path}: no such netlist")
    devices = []
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            inside = True
        elif head == ".ENDS":
            inside = False
        elif inside and head.startswith("X"):
            if len(words) < 6:
                raise PlanError(f"{path}:{number}: cannot read {line.strip()!r}")
            drain, gate, source, _body, model = words[1:6]
            kind = "n" if "nfet" in model else "p" if "pfet" in model else None
            if kind is None:
                raise PlanError(f"{path}:{number}: {model} is neither an nfet nor a pfet")
            devices.append(Device(words[0][1:], kind, gate, source, drain))
        elif inside:
            raise PlanError(f"{path}:{number}: cannot read {line.strip()!r}")
    if not devices:
        raise PlanError(f"{path}: no transistors in a .SUBCKT")
    return devices


@dataclass(frozen=True)
class Spacing:
    """Distances along the row in nm, from the kit's rules."""
    contact_gate: int
    strip_end: int
    break_pitch: int
    edge_gate: int
    gate_half: int
    poly_space: int
    pad_half: int
    pad_edge: int
    pad_offset: int

    @property
    def gate_pitch(self) -> int:
        return 2 * self.contact_gate

    @property
    def break_gate_pitch(self) -> int:
        return 2 * self.contact_gate + self.break_pitch


def spacing(rule=tech.rule, pad_offset: int | None = None) -> Spacing:
    licon_half = rule("licon.1") // 2
    gate_half = rule("poly.1a") // 2
    strip_end = licon_half + rule("licon.5a")
    pad = rule("licon.1") + 2 * rule("licon.8")

    contact_gate = licon_half + rule("licon.11") + gate_half

    # Keep a pad within pad width - gate length of its gate. That is the offset at which pads on
    # their own pitch (pad + poly.2) sit over gates at the least pitch (poly.1a + poly.2).
    offset = pad - rule("poly.1a") if pad_offset is None else pad_offset
    return Spacing(
        contact_gate=contact_gate,
        strip_end=strip_end,
        break_pitch=2 * strip_end + rule("difftap.3"),
        edge_gate=T.diff_side_clearance + strip_end + contact_gate,
        gate_half=gate_half,
        poly_space=rule("poly.2"),
        pad_half=pad // 2,
        pad_edge=rule("poly.2") // 2 + pad // 2,
        pad_offset=offset,
    )


@dataclass(frozen=True)
class Row:
    """One row's diffusion, left to right: its transistors, turned so that `left` is on the left,
    and whether a break follows each but the last."""
    devices: tuple[Device, ...]
    breaks: tuple[bool, ...]

    @property
    def gates(self) -> tuple[str, ...]:
        return tuple(d.gate for d in self.devices)

    def steps(self, s: Spacing) -> tuple[int, ...]:
        return tuple(s.break_gate_pitch if b else s.gate_pitch for b in self.breaks)

    def mirrored(self) -> Row:
        return Row(tuple(d.flipped() for d in reversed(self.devices)), tuple(reversed(self.breaks)))

    def contacts(self, xs: list[int], s: Spacing) -> list[tuple[int, str]]:
        """Diffusion contacts as (x, net). A contact between two gates sits next to the left one."""
        out = [(xs[0] - s.contact_gate, self.devices[0].left)]
        for k, broken in enumerate(self.breaks):
            here = self.devices[k].right
            out.append((xs[k] + s.contact_gate, here))
            if broken:
                out.append((xs[k + 1] - s.contact_gate, self.devices[k + 1].left))
        out.append((xs[-1] + s.contact_gate, self.devices[-1].right))
        return out

    def text(self) -> str:
        parts = [self.devices[0].left]
        for k, d in enumerate(self.devices):
            parts.append(f"[{d.name} {d.gate}]")
            parts.append(d.right)
            if k < len(self.breaks) and self.breaks[k]:
                parts.append("|")
                parts.append(self.devices[k + 1].left)
        return " ".join(parts)


def rows(devices: list[Device]) -> list[Row]:
    """Every left-to-right order of the transistors in diffusion strips. Neighbours in a strip share
    a source or drain; a break may also split neighbours that could share."""
    out = []

    def grow(chain: list[Device], breaks: list[bool], left: list[Device]) -> None:
        if not left:
            out.append(Row(tuple(chain), tuple(breaks)))
            return
        for d in left:
            rest = [e for e in left if e is not d]
            for turned in (d, d.flipped()):
                if not chain:
                    grow([turned], [], rest)
                    continue
                if chain[-1].right == turned.left:
                    grow(chain + [turned], breaks + [False], rest)
                grow(chain + [turned], breaks + [True], rest)

    grow([], [], devices)
    return out


@dataclass
class Member:
    """A gate in the contact row: an n-only ('n'), p-only ('p') or full ('full') column."""
    kind: str
    net: str
    n_index: int | None
    p_index: int | None
    x: int


@dataclass
class Island:
    """Poly in the contact row: one or more gates of a net, joined, with one pad."""
    net: str
    members: list[Member]
    pad: int = 0
    left: int = 0
    right: int = 0


@dataclass
class Plan:
    mode: str
    n: Row
    p: Row
    islands: list[Island]
    width: int
    n_x: list[int] = field(default_factory=list)
    p_x: list[int] = field(default_factory=list)

    def sites(self) -> int:
        return math.ceil(self.width / T.site_width)

    def shape(self) -> tuple:
        """The plan's gate geometry: gate nets, breaks and contact-row islands."""
        return (self.n.gates, self.n.breaks, self.p.gates, self.p.breaks, band_shape(self.islands))

    def mirrored_shape(self) -> tuple:
        band = tuple((i.net, tuple(m.kind for m in reversed(i.members)))
                     for i in reversed(self.islands))
        n, p = self.n, self.p
        return (n.gates[::-1], n.breaks[::-1], p.gates[::-1], p.breaks[::-1], band)

    def key(self) -> tuple:
        """The plan with its transistors, the same for a plan and its mirror image."""
        forward = (self.n.text(), self.p.text(), self.shape())
        backward = (self.n.mirrored().text(), self.p.mirrored().text(), self.mirrored_shape())
        return min(forward, backward)

    def shape_key(self) -> tuple:
        return min(self.shape(), self.mirrored_shape())


def place(n_gates, n_steps, p_gates, p_steps, s: Spacing, mode: str, limit: int):
    """Every merge of the two rows' gates into contact-row islands that fits `limit`, each placed
    as far left as the rules allow. Yields (width, islands, n x, p x)."""
    n_rest = [sum(n_steps[i:]) for i in range(len(n_steps) + 1)]
    p_rest = [sum(p_steps[j:]) for j in range(len(p_steps) + 1)]
    n_total, p_total = len(n_gates), len(p_gates)

    def bound(i, x_n, j, x_p):
        low_n = (x_n + n_rest[i - 1] if i else s.edge_gate + n_rest[0]) + s.edge_gate
        low_p = (x_p + p_rest[j - 1] if j else s.edge_gate + p_rest[0]) + s.edge_gate
        return max(low_n, low_p)

    def close(island: Island, previous: Island | None, n_x, p_x) -> None:
        # Place the pad as far left as the last island and the first gate allow, then pull the
        # last gate up to it.
        first, last = island.members[0], island.members[-1]
        pad = max(s.pad_edge, first.x - s.pad_offset)
        if previous is not None:
            pad = max(pad, previous.right + s.poly_space + s.pad_half)
        if last.x < pad - s.pad_offset:
            last.x = pad - s.pad_offset
            if last.n_index is not None:
                n_x[last.n_index] = last.x
            if last.p_index is not None:
                p_x[last.p_index] = last.x
        island.pad = pad
        island.left = min(first.x - s.gate_half, pad - s.pad_half)
        island.right = max(last.x + s.gate_half, pad + s.pad_half)

    def walk(i, j, n_x, p_x, islands):
        x_n = n_x[i - 1] if i else None
        x_p = p_x[j - 1] if j else None
        if bound(i, x_n, j, x_p) > limit:
            return
        if i == n_total and j == p_total:
            done = copy_islands(islands)
            n_done, p_done = list(n_x), list(p_x)
            close(done[-1], done[-2] if len(done) > 1 else None, n_done, p_done)
            width = max(n_done[-1] + s.edge_gate, p_done[-1] + s.edge_gate,
                        done[-1].pad + s.pad_edge)
            if width <= limit:
                yield width, done, n_done, p_done
            return

        choices = []
        if mode != "full":
            if i < n_total:
                choices.append(("n", n_gates[i]))
            if j < p_total:
                choices.append(("p", p_gates[j]))
        if i < n_total and j < p_total and n_gates[i] == p_gates[j]:
            choices.append(("full", n_gates[i]))

        for kind, net in choices:
            joins = [False]
            if mode == "join" and islands and islands[-1].net == net:
                joins.append(True)
            for join in joins:
                new_islands = copy_islands(islands)
                new_n, new_p = list(n_x), list(p_x)
                if islands and not join:
                    close(new_islands[-1], new_islands[-2] if len(new_islands) > 1 else None,
                          new_n, new_p)
                x = 0
                if kind in ("n", "full"):
                    x = max(x, new_n[i - 1] + n_steps[i - 1] if i else s.edge_gate)
                if kind in ("p", "full"):
                    x = max(x, new_p[j - 1] + p_steps[j - 1] if j else s.edge_gate)
                if join:
                    # Two half-columns joined at one x are a full column, which is tried
                    # on its own.
                    last = new_islands[-1].members[-1]
                    if x <= last.x and {kind, last.kind} == {"n", "p"}:
                        continue
                    x = max(x, last.x)
                elif new_islands:
                    x = max(x, new_islands[-1].right + s.poly_space + s.gate_half)
                member = Member(kind, net, i if kind != "p" else None,
                                j if kind != "n" else None, x)
                if join:
                    new_islands[-1].members.append(member)
                else:
                    new_islands.append(Island(net, [member]))
                if kind != "p":
                    new_n[i] = x
                if kind != "n":
                    new_p[j] = x
                yield from walk(i + (kind != "p"), j + (kind != "n"), new_n, new_p, new_islands)

    yield from walk(0, 0, [0] * n_total, [0] * p_total, [])


def band_shape(islands: list[Island]) -> tuple:
    return tuple((i.net, tuple(m.kind for m in i.members)) for i in islands)


def fused(band: tuple) -> list[tuple]:
    """Each band in which one joined pair of an n-only and a p-only gate becomes a full column."""
    out = []
    for k, (net, kinds) in enumerate(band):
        for j in range(len(kinds) - 1):
            if {kinds[j], kinds[j + 1]} == {"n", "p"}:
                merged = kinds[:j] + ("full",) + kinds[j + 2:]
                out.append(band[:k] + ((net, merged),) + band[k + 1:])
    return out


def copy_islands(islands: list[Island]) -> list[Island]:
    return [Island(i.net, [Member(m.kind, m.net, m.n_index, m.p_index, m.x) for m in i.members],
                   i.pad, i.left, i.right) for i in islands]


def search(devices: list[Device], s: Spacing, mode: str, slack: int = 0) -> list[Plan]:
    """The least-width plans of a mode, and every plan within `slack` of them, one of each mirror
    pair, narrowest first."""
    by_row = {"n": {}, "p": {}}
    for kind in by_row:
        row_devices = [d for d in devices if d.kind == kind]
        if not row_devices:
            raise PlanError(f"no {kind}fet in the netlist")
        for row in rows(row_devices):
            by_row[kind].setdefault((row.gates, row.breaks), []).append(row)

    def least(pattern) -> int:
        gates, breaks = pattern
        steps = Row(tuple(), breaks).steps(s)
        return 2 * s.edge_gate + sum(steps)

    n_patterns = sorted(by_row["n"], key=least)
    p_patterns = sorted(by_row["p"], key=least)
    best = math.inf
    found: list[tuple[int, tuple, tuple, list[Island], list[int], list[int]]] = []
    for n_pattern in n_patterns:
        if least(n_pattern) > best + slack:
            break
        n_steps = Row(tuple(), n_pattern[1]).steps(s)
        for p_pattern in p_patterns:
            if max(least(n_pattern), least(p_pattern)) > best + slack:
                break
            p_steps = Row(tuple(), p_pattern[1]).steps(s)
            limit = best + slack
            for width, islands, n_x, p_x in place(n_pattern[0], n_steps, p_pattern[0], p_steps,
                                                  s, mode, limit):
                if width < best:
                    best = width
                    found = [f for f in found if f[0] <= best + slack]
                found.append((width, n_pattern, p_pattern, islands, n_x, p_x))
    # Drop a plan whose joined n and p half-columns could stand as one full column at no cost,
    # so that each full column is listed once.
    narrowest: dict[tuple, int] = {}
    for width, n_pattern, p_pattern, islands, _, _ in found:
        shape = (n_pattern, p_pattern, band_shape(islands))
        narrowest[shape] = min(width, narrowest.get(shape, math.inf))

    plans, seen = [], set()
    for width, n_pattern, p_pattern, islands, n_x, p_x in sorted(found, key=lambda f: f[0]):
        if width > best + slack:
            continue
        if any(narrowest.get((n_pattern, p_pattern, band), math.inf) <= width
               for band in fused(band_shape(islands))):
            continue
        for n_row in by_row["n"][n_pattern]:
            for p_row in by_row["p"][p_pattern]:
                plan = Plan(mode, n_row, p_row, copy_islands(islands), width, list(n_x), list(p_x))
                if plan.key() not in seen:
                    seen.add(plan.key())
                    plans.append(plan)
    return plans


def um(nm: int) -> str:
    return tech.um(nm)


def terminals(plan: Plan, s: Spacing) -> dict[str, list[tuple[int, str]]]:
    """Where each signal net must be reached: n and p contacts and pads, as (x, place)."""
    out: dict[str, list[tuple[int, str]]] = {}
    for place, row, xs in (("n", plan.n, plan.n_x), ("p", plan.p, plan.p_x)):
        for x, net in row.contacts(xs, s):
            if net not in (GROUND, POWER):
                out.setdefault(net, []).append((x, place))
    for island in plan.islands:
        out.setdefault(island.net, []).append((island.pad, "pad"))
    return {net: sorted(places) for net, places in sorted(out.items())}


def densest_cut(plan: Plan, s: Spacing) -> tuple[int, int]:
    """The most signal nets whose terminals lie on both sides of one x, and that x."""
    spans = [(p[0][0], p[-1][0]) for p in terminals(plan, s).values()]
    cuts = sorted({a for a, _ in spans} | {b for _, b in spans})
    best = (0, 0)
    for x in cuts:
        count = sum(1 for a, b in spans if a <= x < b)
        best = max(best, (count, x))
    return best


def describe(plan: Plan, s: Spacing) -> list[str]:
    lines = [f"width {plan.width} nm ({um(plan.width)} um), {plan.sites()} sites "
             f"({um(plan.sites() * T.site_width)} um)"]
    for name, row, xs in (("n", plan.n, plan.n_x), ("p", plan.p, plan.p_x)):
        lines.append(f"  {name} row: {row.text()}")
        gates = ", ".join(f"{d.name} {d.gate} {x}" for d, x in zip(row.devices, xs))
        contacts = ", ".join(f"{net} {x}" for x, net in row.contacts(xs, s))
        lines.append(f"    gates: {gates}")
        lines.append(f"    contacts: {contacts}")
    for island in plan.islands:
        members = " + ".join(f"{m.kind} {m.x}" for m in island.members)
        joined = " (joined)" if len(island.members) > 1 else ""
        lines.append(f"  pad {island.net} {island.pad}: {members}{joined}, "
                     f"poly {island.left}..{island.right}")
    for net, places in terminals(plan, s).items():
        listed = ", ".join(f"{place} {x}" for x, place in places)
        lines.append(f"  net {net}: {listed}; span {places[-1][0] - places[0][0]}")
    count, x = densest_cut(plan, s)
    lines.append(f"  densest cut: {count} nets at x = {x}")
    return lines


def mirror_images(plans: list[Plan]) -> int:
    """How many plans the list stands for when a plan and its mirror image count as two."""
    return sum(1 if p.key() == (p.n.text(), p.p.text(), p.shape()) and
               p.key() == (p.n.mirrored().text(), p.p.mirrored().text(), p.mirrored_shape()) else 2
               for p in plans)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m ulox.study.tg_floorplan",
                                     description=f"Least-width floor plans of {CELL}.")
    parser.add_argument("--mode", choices=MODES, action="append",
                        help="full, half or join (default: all three)")
    parser.add_argument("--slack", type=int, default=0,
                        help="also list plans up to this many nm wider")
    parser.add_argument("--pad-offset", type=int, default=None,
                        help="largest pad offset from its gate in nm "
                             "(default: pad width - gate length)")
    parser.add_argument("--show", type=int, default=4,
                        help="gate geometries to print in full for each mode")
    parser.add_argument("--netlist", type=Path, default=CDL)
    args = parser.parse_args(argv)

    try:
        report(args)
    except PlanError as error:
        print(f"tg_floorplan: {error}", file=sys.stderr)
        return 1
    return 0


def report(args: argparse.Namespace) -> None:
    devices = read_devices(args.netlist)
    s = spacing(pad_offset=args.pad_offset)
    print(f"netlist: {args.netlist}, {len(devices)} transistors")
    print(f"spacing (nm): contact to gate {s.contact_gate}, gate pitch {s.gate_pitch}, "
          f"gate pitch across a break {s.break_gate_pitch}, side to first gate {s.edge_gate}, "
          f"pad {2 * s.pad_half} at pitch {2 * s.pad_half + s.poly_space}, pad offset at most "
          f"{s.pad_offset}, pad centre {s.pad_edge} from a side")

    for mode in args.mode or MODES:
        print(f"\nmode {mode}: {MODE_TEXT[mode]}", flush=True)
        plans = search(devices, s, mode, args.slack)
        if not plans:
            print("  no plan")
            continue

        # Summarise each width
        for width in sorted({p.width for p in plans}):
            at = [p for p in plans if p.width == width]
            shapes = {p.shape_key() for p in at}
            orders = {min((p.n.gates, p.p.gates), (p.n.gates[::-1], p.p.gates[::-1])) for p in at}
            print(f"  {width} nm ({um(width)} um, {math.ceil(width / T.site_width)} sites): "
                  f"{len(at)} plans ({mirror_images(at)} with mirror images), "
                  f"{len(shapes)} gate geometries, {len(orders)} gate orders")

        # Print the narrowest geometries in full
        shown = set()
        for plan in plans:
            if plan.shape_key() in shown:
                continue
            shown.add(plan.shape_key())
            if len(shown) > args.show:
                break
            print("\n".join(describe(plan, s)))


if __name__ == "__main__":
    sys.exit(main())
