"""The 2.38 um template: every number of the row, derived from the kit's rules in ulox.tech.

The specification (R1) fixes three numbers: 7 horizontal tracks a row, the SITE width of 0.46 um,
and the 0.34 um track pitch. Everything else is derived here from kit rules and read by the
layout generator and by docs/template.md (written by `python -m ulox.build docs`). All lengths are
integers in nm.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from math import floor

from ulox import tech

# The specification's three numbers (architecture R1).
SPEC_TRACKS_PER_ROW = 7
SPEC_TRACK_PITCH_NM = 340
SPEC_SITE_WIDTH_NM = 460
SITE_NAME = "ulox_7t"

# The project's choice of the nfet width in single-finger cells; the pfet takes the rest of the
# vertical budget. 0.42 um is difftap.2 outside areaid.sc; inside it 0.36 um would be legal.
CHOSEN_WN_NM = 420


class TemplateError(ValueError):
    """A rule set from which no legal template follows."""


@dataclass(frozen=True)
class Derived:
    """One derived number: value in nm, the formula in words, and the kit rules it reads."""
    name: str
    nm: int
    formula: str
    rules: tuple[str, ...]

    @property
    def um(self) -> float:
        return self.nm / tech.NM_PER_UM


@dataclass
class Template:
    """All template numbers, each a Derived, by name."""
    values: dict[str, Derived] = field(default_factory=dict)

    def __getattr__(self, name: str) -> int:
        try:
            return self.__dict__["values"][name].nm
        except KeyError:
            raise AttributeError(name) from None

    def add(self, name: str, nm: int, formula: str, *rules: str) -> int:
        self.values[name] = Derived(name, nm, formula, tuple(rules))
        return nm

    def track_y(self, k: int) -> int:
        """Centre of horizontal track k (0 to 6) in nm from the cell's bottom edge."""
        if not 0 <= k < SPEC_TRACKS_PER_ROW:
            raise TemplateError(f"track {k} is outside 0..{SPEC_TRACKS_PER_ROW - 1}")
        return self.track_offset + k * self.track_pitch

    def pin_x(self, i: int) -> int:
        """Centre of pin stripe i (the li1 track of site i) in nm from the cell's left edge."""
        return self.site_width // 2 + i * self.site_width


def _on_grid(name: str, nm: int, grid: int) -> None:
    if nm % grid:
        raise TemplateError(f"{name} = {nm} nm is off the {grid} nm grid (x.1b)")


def derive(rule=tech.rule, wn_nm: int = CHOSEN_WN_NM) -> Template:
    """Derive the template from a rule lookup (name -> nm). Tests pass a changed lookup."""
    t = Template()
    r = rule
    grid = t.add("grid", r("x.1b"), "manufacturing grid", "x.1b")
    if grid <= 0:
        raise TemplateError(f"manufacturing grid x.1b = {grid} nm is not positive")
    # Sizes the template and the generator halve (a via or mcon centred on a track, a licon on a
    # column, poly ends and diffusion facing across a cell edge): each half must be on the grid.
    for name in ("via.1a", "ct.1", "licon.1", "poly.2", "difftap.3"):
        if r(name) % (2 * grid):
            raise TemplateError(f"half of {name} is off the grid")

    # Tracks and rows.
    pitch = t.add("track_pitch", r("li.1") + r("li.3"),
                  "li1 width + li1 spacing: one li1 wire a track", "li.1", "li.3")
    if pitch != SPEC_TRACK_PITCH_NM:
        raise TemplateError(f"track pitch {pitch} nm from li.1 + li.3 is not the specified "
                            f"{SPEC_TRACK_PITCH_NM} nm")
    height = t.add("row_height", SPEC_TRACKS_PER_ROW * pitch, "7 tracks x track pitch (R1)")
    t.add("site_width", SPEC_SITE_WIDTH_NM, "specification (R1): the li1 vertical track of sky130hd")
    t.add("track_offset", pitch // 2, "half a pitch: tracks at y = 0.17 + 0.34 k")
    t.add("first_pin_track", 1, "tracks 0 and 6 lie under the rails")
    t.add("last_pin_track", SPEC_TRACKS_PER_ROW - 2, "tracks 0 and 6 lie under the rails")
    track1 = pitch // 2 + pitch

    # Rails: the widest met1 rail that still lets a via, and an mcon, land on track 1 with the
    # narrow met1 enclosure towards the rail, at the met1 spacing.
    via_side = t.add("rail_half_via_limit", track1 - r("via.1a") // 2 - r("via.4a") - r("m1.2"),
                     "track 1 y - via width / 2 - met1 enclosure of via - met1 spacing",
                     "via.1a", "via.4a", "m1.2")
    mcon_side = t.add("rail_half_mcon_limit", track1 - r("ct.1") // 2 - r("m1.4") - r("m1.2"),
                      "track 1 y - mcon width / 2 - met1 enclosure of mcon - met1 spacing",
                      "ct.1", "m1.4", "m1.2")
    rail = t.add("met1_rail_width", 2 * min(via_side, mcon_side),
                 "2 x (track 1 y - via (or mcon) width / 2 - met1 enclosure of via (or mcon) - met1 "
                 f"spacing), the smaller of the two ({2 * via_side} nm for a via, "
                 f"{2 * mcon_side} nm for an mcon): a via or mcon on track 1 clears the rail",
                 "via.1a", "via.4a", "ct.1", "m1.4", "m1.2")
    if rail < r("m1.1"):
        raise TemplateError(f"met1 rail width {rail} nm is under m1.1")
    t.add("li1_rail_width", max(r("li.1"), r("ct.1")),
          "li1 width, which also covers the rail's mcons (li1 enclosure of mcon is 0)", "li.1", "ct.1")
    t.add("rail_mcon_pitch", SPEC_SITE_WIDTH_NM, "one mcon a site, at the pin x positions")
    if SPEC_SITE_WIDTH_NM < r("ct.1") + r("ct.2"):
        raise TemplateError("one mcon a site breaks ct.2")

    # Pin stripes (D13): li1, centred on x = 0.23 + 0.46 i, over at least two tracks.
    t.add("pin_width_min", r("li.1"), "li1 width", "li.1")
    t.add("pin_length_min", pitch + r("ct.1"),
          "two adjacent tracks' mcon landings: pitch + mcon width", "ct.1")

    # Vertical budget (D11).
    clear = t.add("diff_edge_clearance", r("poly.8") + r("poly.2") // 2,
                  "poly end cap + half the poly spacing: flipped rows' poly ends face each other",
                  "poly.8", "poly.2")
    if 2 * clear < r("difftap.3"):
        raise TemplateError(f"diffusions of flipped rows lie {2 * clear} nm apart across the cell "
                            "edge, under difftap.3")
    gap_contact = t.add("np_gap_contact", r("licon.14") + r("licon.1") + r("licon.9") + r("nsd.5a"),
                        "poly licon to n-diffusion + licon + poly licon to psdm + psdm enclosure "
                        "of p-diffusion", "licon.14", "licon.1", "licon.9", "nsd.5a")
    gap_well = t.add("np_gap_well", r("difftap.9") + r("difftap.8"),
                     "n-diffusion to nwell + nwell enclosure of p-diffusion", "difftap.9", "difftap.8")
    gap = t.add("np_gap", max(gap_contact, gap_well),
                "the larger of: poly licon to n-diffusion (licon.14) + licon + poly licon to psdm "
                f"(licon.9) + psdm enclosure of p-diffusion (nsd.5a) ({gap_contact} nm); "
                f"n-diffusion to nwell + nwell enclosure of p-diffusion ({gap_well} nm)",
                "licon.14", "licon.1", "licon.9", "nsd.5a", "difftap.9", "difftap.8")
    budget = t.add("wn_plus_wp_max", height - 2 * clear - gap,
                   "row height - 2 x edge clearance - n/p gap", "poly.8", "poly.2", "licon.14",
                   "licon.1", "licon.9", "nsd.5a", "difftap.9", "difftap.8")
    wn_min = r("difftap.2_sc")
    wp_min = r("difftap.2")
    t.add("wn_min", wn_min, "nfet_01v8 inside areaid.sc", "difftap.2_sc")
    t.add("wp_min", wp_min, "pfet_01v8 (no areaid.sc allowance)", "difftap.2")
    if wn_nm < wn_min:
        raise TemplateError(f"Wn = {wn_nm} nm is under {wn_min} nm (difftap.2_sc)")
    wn = t.add("wn", wn_nm, "project's choice: the nfet_01v8 width outside areaid.sc", "difftap.2")
    wp = t.add("wp", budget - wn, "the rest of the budget", )
    if wp < wp_min:
        raise TemplateError(f"Wp = {wp} nm is under {wp_min} nm (difftap.2): "
                            f"the budget {budget} nm is too small")
    for name in ("wn", "wp"):
        _on_grid(name, t.values[name].nm, grid)

    # Heights of the device rows and the poly contact row.
    t.add("ndiff_bottom", clear, "edge clearance")
    ntop = t.add("ndiff_top", clear + wn, "ndiff bottom + Wn")
    pc0 = t.add("poly_licon_bottom", ntop + r("licon.14"), "ndiff top + licon.14", "licon.14")
    pc1 = t.add("poly_licon_top", pc0 + r("licon.1"), "+ licon width", "licon.1")
    pbot = t.add("pdiff_bottom", ntop + gap, "ndiff top + n/p gap")
    t.add("pdiff_top", pbot + wp, "pdiff bottom + Wp")
    if pbot + wp != height - clear:
        raise TemplateError("the p-diffusion does not end at the edge clearance")

    # Implant edges: nsdm from the bottom edge up, psdm from its edge to the top; cut at the sides.
    nsdm_top = t.add("nsdm_top", ntop + r("nsd.5a"), "ndiff top + implant enclosure", "nsd.5a")
    psdm_bot = t.add("psdm_bottom", pbot - r("nsd.5a"), "pdiff bottom - implant enclosure", "nsd.5a")
    if psdm_bot - pc1 < r("licon.9"):
        raise TemplateError("psdm comes within licon.9 of the poly licon")
    if nsdm_top < r("nsd.2") or height - psdm_bot < r("nsd.2"):
        raise TemplateError("an implant band is narrower than nsd.2")

    # nwell edge, midway between its two limits, on the grid.
    nw_lo = t.add("nwell_bottom_min", ntop + r("difftap.9"), "ndiff top + difftap.9", "difftap.9")
    nw_hi = t.add("nwell_bottom_max", pbot - r("difftap.8"), "pdiff bottom - difftap.8", "difftap.8")
    if nw_lo > nw_hi:
        raise TemplateError("no nwell edge satisfies difftap.9 and difftap.8")
    nw = (nw_lo + nw_hi) // 2 // grid * grid
    t.add("nwell_bottom", nw,
          f"midway between ndiff top + difftap.9 ({nw_lo} nm) and pdiff bottom - difftap.8 "
          f"({nw_hi} nm), on the grid", "difftap.9", "difftap.8")
    ov_diff = t.add("nwell_overhang_diff", r("difftap.8") - r("difftap.3") // 2,
                    "nwell enclosure of p-diffusion - half the diffusion spacing",
                    "difftap.8", "difftap.3")
    ov_width = -(-(r("nwell.1") - SPEC_SITE_WIDTH_NM) // 2 // grid) * grid
    t.add("nwell_overhang", max(ov_diff, ov_width),
          "nwell past the left, right and top edges: the larger of nwell enclosure of p-diffusion - "
          f"half the diffusion spacing ({ov_diff} nm) and half of (nwell width - one site) "
          f"({ov_width} nm), so that a lone one-site cell keeps nwell.1",
          "difftap.8", "difftap.3", "nwell.1")
    if height - nw < r("nwell.1"):
        raise TemplateError("nwell in one row is narrower than nwell.1")
    t.add("diff_side_clearance", r("difftap.3") // 2, "half the diffusion spacing", "difftap.3")

    # npc strip at the poly contact height, cut at the sides so that it abuts.
    npc0 = t.add("npc_bottom", pc0 - r("licon.15"), "poly licon bottom - npc enclosure", "licon.15")
    npc1 = t.add("npc_top", pc1 + r("licon.15"), "poly licon top + npc enclosure", "licon.15")
    if npc1 - npc0 < r("npc.1"):
        raise TemplateError("npc strip is narrower than npc.1")

    # Tap cell implants: ptap under psdm at the bottom, ntap under nsdm at the top, each band kept
    # nsd.1 from the row cells' opposite-type band that meets it at the tap's sides.
    tp = t.add("tap_psdm_top", psdm_bot - r("nsd.1"), "row psdm bottom - implant spacing", "nsd.1")
    tn = t.add("tap_nsdm_bottom", nsdm_top + r("nsd.1"), "row nsdm top + implant spacing", "nsd.1")
    t.add("ptap_top", min(tp - r("nsd.5a"), nw - r("difftap.11")),
          "tap psdm top - implant enclosure, and p-tap spacing to nwell", "nsd.5a", "difftap.11")
    ntap = t.add("ntap_bottom", max(tn + r("nsd.5a"), nw + r("difftap.8")),
                 "tap nsdm bottom + implant enclosure, and nwell enclosure of n-tap", "nsd.5a",
                 "difftap.8")
    tap_min = r("licon.1") + 2 * r("licon.7")
    side = r("difftap.3") // 2
    if t.ptap_top - side < tap_min or height - side - ntap < tap_min:
        raise TemplateError(f"a tap band is shorter than {tap_min} nm (licon.1 + 2 x licon.7): "
                            "no licon fits in the tap")

    # Tap spacing (D5): OpenROAD's tapcell -distance D puts in-row taps 2D apart, so any point of a
    # row lies within D of a tap's centre; D is the kit's latch-up distance less half a tap,
    # rounded down to whole um.
    lu = r("LU.2")
    d = t.add("tapcell_distance", floor((lu - SPEC_SITE_WIDTH_NM // 2) / 1000) * 1000,
              "LU.2 latch-up distance - half a one-site tap, rounded down to whole um", "LU.2")
    if d < 1000:
        raise TemplateError(f"LU.2 = {lu} nm leaves no whole um for the tapcell distance")
    t.add("tap_pitch_in_row", 2 * d, "tapcell places in-row taps 2 x distance apart (D5)")
    return t


TEMPLATE = derive()
