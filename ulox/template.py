"""Ulox row template."""
from __future__ import annotations

from dataclasses import dataclass, field

from ulox import tech

# Numbers the specification fixes (R1)
SPEC_TRACKS_PER_ROW = 7
SPEC_TRACK_PITCH_NM = 340
SPEC_SITE_WIDTH_NM = 460
SITE_NAME = "ulox_7t"


class TemplateError(ValueError):
    """A rule set from which no legal template follows."""


@dataclass(frozen=True)
class Derived:
    """One derived number in nm, the formula in words, and the kit rules it reads."""
    name: str
    nm: int
    formula: str
    rules: tuple[str, ...]

    @property
    def um(self) -> float:
        return self.nm / tech.NM_PER_UM


@dataclass
class Template:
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
        """Centre of horizontal track k, from the cell's bottom edge."""
        if not 0 <= k < SPEC_TRACKS_PER_ROW:
            raise TemplateError(f"track {k} is outside 0..{SPEC_TRACKS_PER_ROW - 1}")
        return self.track_offset + k * self.track_pitch

    def pin_x(self, i: int) -> int:
        """Centre of pin stripe i (the li1 track of site i), from the cell's left edge."""
        return self.site_width // 2 + i * self.site_width


def derive(rule=tech.rule, wn_nm: int | None = None) -> Template:
    """The template from a rule lookup (name -> nm); tests pass a changed lookup."""
    t = Template()
    r = rule
    grid = t.add("grid", r("x.1b"), "manufacturing grid", "x.1b")
    if grid <= 0:
        raise TemplateError(f"manufacturing grid x.1b = {grid} nm is not positive")

    # Check the sizes that are halved
    # A via or mcon is centred on a track, a licon or gate on a column, and poly ends and
    # diffusion face each other across a cell edge, so each of these halves must be on the grid.
    for name in ("via.1a", "ct.1", "licon.1", "poly.2", "difftap.3", "nsd.2", "poly.1a"):
        if r(name) % (2 * grid):
            raise TemplateError(f"half of {name} is off the grid")

    # Tracks and row
    pitch = t.add("track_pitch", r("li.1") + r("li.3"),
                  "li1 width + li1 spacing: one li1 wire a track", "li.1", "li.3")
    if pitch != SPEC_TRACK_PITCH_NM:
        raise TemplateError(f"track pitch {pitch} nm from li.1 + li.3 is not the specified "
                            f"{SPEC_TRACK_PITCH_NM} nm")
    height = t.add("row_height", SPEC_TRACKS_PER_ROW * pitch, "7 tracks x track pitch (R1)")
    site = t.add("site_width", SPEC_SITE_WIDTH_NM,
                 "specification (R1): the li1 vertical track of sky130hd")
    t.add("track_offset", pitch // 2, "half a pitch: tracks at y = 0.17 + 0.34 k")
    t.add("first_pin_track", 1, "tracks 0 and 6 lie under the rails")
    t.add("last_pin_track", SPEC_TRACKS_PER_ROW - 2, "tracks 0 and 6 lie under the rails")
    track1 = pitch // 2 + pitch

    # Rails
    # The met1 rail is the widest that still lets a via, and an mcon, land on track 1 with the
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
    t.add("rail_mcon_pitch", site, "one mcon a site, at the pin x positions")
    if site < r("ct.1") + r("ct.2"):
        raise TemplateError("one mcon a site breaks ct.2")

    # Pin stripes (D13)
    t.add("pin_width_min", r("li.1"), "li1 width", "li.1")
    t.add("pin_length_min", pitch + r("ct.1"),
          "two adjacent tracks' mcon landings: pitch + mcon width", "ct.1")

    # Vertical budget (D11)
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

    # Transistor widths
    wn_min, wp_min = r("difftap.2_sc"), r("difftap.2")
    t.add("wn_min", wn_min, "nfet_01v8 inside areaid.sc", "difftap.2_sc")
    t.add("wp_min", wp_min, "pfet_01v8 (no areaid.sc allowance)", "difftap.2")
    # Wn defaults to difftap.2 because the combined models have no nfet_01v8 bin under 0.42 um.
    if wn_nm is None:
        wn_nm = wp_min
    if wn_nm < wn_min:
        raise TemplateError(f"Wn = {wn_nm} nm is under {wn_min} nm (difftap.2_sc)")
    wn = t.add("wn", wn_nm, "nfet_01v8 width: difftap.2, the least width the combined models bin",
               "difftap.2")
    wp = t.add("wp", budget - wn, "the rest of the budget")
    if wp < wp_min:
        raise TemplateError(f"Wp = {wp} nm is under {wp_min} nm (difftap.2): "
                            f"the budget {budget} nm is too small")
    for name in ("wn", "wp"):
        if t.values[name].nm % grid:
            raise TemplateError(f"{name} = {t.values[name].nm} nm is off the {grid} nm grid (x.1b)")

    # Device rows and the poly contact row
    t.add("ndiff_bottom", clear, "edge clearance")
    ndiff_top = t.add("ndiff_top", clear + wn, "ndiff bottom + Wn")
    licon_bottom = t.add("poly_licon_bottom", ndiff_top + r("licon.14"), "ndiff top + licon.14",
                         "licon.14")
    licon_top = t.add("poly_licon_top", licon_bottom + r("licon.1"), "+ licon width", "licon.1")
    pdiff_bottom = t.add("pdiff_bottom", ndiff_top + gap, "ndiff top + n/p gap")
    t.add("pdiff_top", pdiff_bottom + wp, "pdiff bottom + Wp")
    if pdiff_bottom - licon_top < r("licon.14"):
        raise TemplateError(f"the poly licon lies {pdiff_bottom - licon_top} nm from the "
                            f"p-diffusion, under licon.14 = {r('licon.14')} nm")

    # Poly pad around the poly licon
    # The p-diffusion lies at least licon.14 above the licon, as far as the n-diffusion lies below
    # it, so the n side binds poly.4.
    pad_bottom = t.add("poly_pad_bottom", licon_bottom - r("licon.8a"),
                       "poly licon bottom - poly enclosure of licon in one direction", "licon.8a")
    pad_top = t.add("poly_pad_top", licon_top + r("licon.8a"),
                    "poly licon top + poly enclosure of licon in one direction", "licon.8a")
    if pad_bottom - ndiff_top < r("poly.4"):
        raise TemplateError(f"the poly pad lies {pad_bottom - ndiff_top} nm from the n-diffusion, "
                            f"under poly.4 = {r('poly.4')} nm")

    # Contact row share of a pad
    pad_width = t.add("poly_pad_width", r("licon.1") + 2 * r("licon.8"),
                      "licon width + poly enclosure of licon at both sides", "licon.1", "licon.8")
    if pad_width % (2 * grid):
        raise TemplateError(f"the poly pad, {pad_width} nm wide (licon.1 + 2 x licon.8), does not "
                            f"halve onto the {grid} nm grid")
    t.add("poly_pad_below", pad_bottom - ndiff_top, "poly pad bottom - n-diffusion top",
          "licon.14", "licon.8a")
    t.add("poly_pad_above", pdiff_bottom - pad_top,
          "p-diffusion bottom - poly pad top", "licon.9", "nsd.5a", "licon.8a")
    t.add("poly_pass_min", r("poly.4") + r("poly.1a") + r("poly.2"),
          "poly to diffusion + poly width + poly spacing: the room a poly line needs to pass a pad",
          "poly.4", "poly.1a", "poly.2")
    t.add("poly_pad_row_length", pad_width + r("poly.2"),
          "pad width + poly spacing: the contact row length a gate with its own pad takes",
          "licon.1", "licon.8", "poly.2")
    t.add("poly_pad_slide", pad_width - r("poly.1a"),
          "pad width - gate length: the travel over which a pad still covers a poly.1a gate",
          "licon.1", "licon.8", "poly.1a")

    # Row implants, cut square at the sides
    # nsdm and psdm reach half of nsd.2 past the rails, as the kit's cells' implants do. Across a
    # rail both rows carry the same implant there, so a tap's rail strip is whole on its own.
    overhang = t.add("implant_overhang", r("nsd.2") // 2,
                     "half of nsd.2: nsdm below VGND, psdm above VPWR", "nsd.2")
    nsdm_top = t.add("nsdm_top", ndiff_top + r("nsd.5a"), "ndiff top + implant enclosure", "nsd.5a")
    psdm_bottom = t.add("psdm_bottom", pdiff_bottom - r("nsd.5a"),
                        "pdiff bottom - implant enclosure", "nsd.5a")

    # Tap implants
    # The tap keeps a strip of the row's own implant along each rail (nsdm along VGND, psdm along
    # VPWR), so that taps and row cells meet across a rail on one implant whatever their order.
    # Inside, its psdm meets a row cell's psdm along nsd.2, never at a step shorter than that.
    edge = t.add("tap_implant_edge", psdm_bottom + r("nsd.2"),
                 "row psdm bottom + nsd.2: the tap's psdm meets a row cell's psdm along nsd.2",
                 "nsd.5a", "nsd.2")
    if edge - nsdm_top < r("nsd.1"):
        raise TemplateError(f"the tap's nsdm, from {edge} nm, comes within nsd.1 of the row's "
                            f"nsdm top ({nsdm_top} nm)")
    if height - overhang - edge < r("nsd.2"):
        raise TemplateError(f"the tap's nsdm ({edge}..{height - overhang} nm) is narrower than nsd.2")
    tap_min = t.add("tap_height_min", r("licon.1") + 2 * r("licon.7"),
                    "licon width + tap enclosure of licon at both ends", "licon.1", "licon.7")
    ptap_bottom = t.add("ptap_bottom", overhang + r("nsd.5a"), "rail overhang + implant enclosure",
                        "nsd.2", "nsd.5a")

    # nwell edge, midway between its limits, on the grid
    nwell_for_ndiff = ndiff_top + r("difftap.9")
    nwell_for_ptap = ptap_bottom + tap_min + r("difftap.11")
    nwell_low = t.add("nwell_bottom_min", max(nwell_for_ndiff, nwell_for_ptap),
                      f"the larger of: ndiff top + difftap.9 ({nwell_for_ndiff} nm); p-tap bottom "
                      f"+ least tap height + difftap.11 ({nwell_for_ptap} nm)",
                      "difftap.9", "difftap.11")
    nwell_high = t.add("nwell_bottom_max", pdiff_bottom - r("difftap.8"),
                       "pdiff bottom - difftap.8", "difftap.8")
    if nwell_low > nwell_high:
        raise TemplateError(f"no nwell edge clears the p-tap and n-diffusion ({nwell_low} nm) and "
                            f"keeps difftap.8 under the p-diffusion ({nwell_high} nm)")
    nwell = t.add("nwell_bottom", (nwell_low + nwell_high) // 2 // grid * grid,
                  f"midway between nwell_bottom_min ({nwell_low} nm) and nwell_bottom_max "
                  f"({nwell_high} nm), on the grid", "difftap.9", "difftap.11", "difftap.8")
    if height - nwell < r("nwell.1"):
        raise TemplateError("nwell in one row is narrower than nwell.1")
    overhang_diff = t.add("nwell_overhang_diff", r("difftap.8") - r("difftap.3") // 2,
                          "nwell enclosure of p-diffusion - half the diffusion spacing",
                          "difftap.8", "difftap.3")
    overhang_width = -(-(r("nwell.1") - site) // 2 // grid) * grid
    t.add("nwell_overhang", max(overhang_diff, overhang_width),
          "nwell past the left, right and top edges: the larger of nwell enclosure of p-diffusion - "
          f"half the diffusion spacing ({overhang_diff} nm) and half of (nwell width - one site) "
          f"({overhang_width} nm), so that a lone one-site cell keeps nwell.1",
          "difftap.8", "difftap.3", "nwell.1")
    t.add("diff_side_clearance", r("difftap.3") // 2, "half the diffusion spacing", "difftap.3")

    # Tap diffusions
    ptap_top = t.add("ptap_top", nwell - r("difftap.11"), "nwell edge - p-tap spacing to nwell",
                     "difftap.11")
    if ptap_top + r("nsd.5a") > edge:
        raise TemplateError(f"the tap's psdm, up to {edge} nm, does not enclose the p-tap top "
                            f"({ptap_top} nm) by nsd.5a")
    ntap_for_implant = edge + r("nsd.5a")
    ntap_for_well = nwell + r("difftap.8")
    ntap_bottom = t.add("ntap_bottom", max(ntap_for_implant, ntap_for_well),
                        f"the larger of: tap implant edge + nsd.5a ({ntap_for_implant} nm); "
                        f"nwell edge + difftap.8 ({ntap_for_well} nm)", "nsd.5a", "difftap.8")
    ntap_top = t.add("ntap_top", height - overhang - r("nsd.5a"),
                     "row height - rail overhang - implant enclosure", "nsd.2", "nsd.5a")
    if ntap_top - ntap_bottom < tap_min:
        raise TemplateError(f"the n-tap ({ntap_bottom}..{ntap_top} nm) is shorter than "
                            f"{tap_min} nm (licon.1 + 2 x licon.7): no licon fits")

    # npc strip at the poly contact height, cut at the sides
    npc_bottom = t.add("npc_bottom", licon_bottom - r("licon.15"),
                       "poly licon bottom - npc enclosure", "licon.15")
    npc_top = t.add("npc_top", licon_top + r("licon.15"), "poly licon top + npc enclosure",
                    "licon.15")
    if npc_top - npc_bottom < r("npc.1"):
        raise TemplateError("npc strip is narrower than npc.1")

    # Tap spacing (D5)
    # OpenROAD's tapcell -distance D puts in-row taps 2 D apart after rounding D down to whole
    # sites, so any point of a row lies within D of a tap's centre. D is the latch-up distance
    # less half a one-site tap, rounded down to whole um.
    latchup = r("LU.2")
    um_nm = tech.NM_PER_UM
    distance = t.add("tapcell_distance", (latchup - site // 2) // um_nm * um_nm,
                     "LU.2 latch-up distance - half a one-site tap, rounded down to whole um",
                     "LU.2")
    if distance < um_nm:
        raise TemplateError(f"LU.2 = {latchup} nm leaves no whole um for the tapcell distance")
    sites = distance // site
    t.add("tap_pitch_in_row", 2 * sites * site,
          f"2 x the tapcell distance in whole sites ({sites}) x site width: the pitch at which "
          "tapcell places in-row taps (D5)")
    return t


TEMPLATE = derive()
