# Floor plan of ulox_xor2_tg_1

ulox_xor2_tg_1 has ten transistors in the 2.38 um row: five nfets (W = 0.42 um) in the n row and
five pfets (W = 0.895 um) in the p row, all with L = 0.15 um. The floor-plan search orders each row
as diffusion strips, places the gates and the poly pads of the contact row as far left as the kit's
rules allow, and reports the narrowest plans. It reads the transistors from the cell's CDL and every
distance from the kit's rules through `ulox.tech`, so it follows the schematic and the rule set.

You run it from the project root:

```
python -m ulox.study.tg_floorplan                  # all three modes
python -m ulox.study.tg_floorplan --mode join --slack 490 --show 10
python -m ulox.study.tg_floorplan --pad-offset 1000
```

`--slack` also lists plans up to that many nm wider than the narrowest, `--show` sets how many
gate geometries of each mode are printed in full, and `--pad-offset` changes the largest offset of
a pad from its gate. A missing netlist, a line it cannot read or a row without transistors stops
the run with an error and exit status 1.

## Model

Each row is an Euler path of its transistors, split into strips by diffusion breaks. Neighbours in
a strip share a source or drain, and every source and drain carries a contact, because in this cell
every node connects elsewhere. A break may also split neighbours that could share a node.

In the contact row every gate needs poly, so the gates form islands there. An island is one gate
or several gates of one net joined by poly, and it carries one pad. A full column is a gate that
crosses both rows. A half-column is an n-only or a p-only gate. No poly passes a pad in the n/p gap
(Ulox design review, third round, D15), so an island never reaches across another island's gate.

| distance | nm | rules |
|---|---|---|
| contact centre to gate centre | 215 | licon.1 / 2 + licon.11 + poly.1a / 2 |
| gate pitch with a contact between | 430 | twice the above |
| contact to contact across a break | 520 | 2 x (licon.1 / 2 + licon.5a) + difftap.3 |
| cell side to the first gate | 475 | difftap.3 / 2 + licon.1 / 2 + licon.5a + 215 |
| pad width, pad pitch | 270, 480 | licon.1 + 2 x licon.8, + poly.2 |
| island to island | 210 | poly.2, between the poly of different islands |
| pad offset from its gate | at most 120 | pad width - poly.1a, see below |
| pad centre to a cell side | at least 240 | poly.2 / 2 + pad width / 2 |

A joined island may carry its pad anywhere from 120 nm left of its first gate to 120 nm right of its
last. The 120 nm limit is the offset at which pads on their own pitch sit over gates at the least
gate pitch. It is not a kit rule, and the widths below are the same for any limit from 60 to 1000
nm. With no offset (`--pad-offset 0`) they grow to 3.81, 3.35 and 3.29 um.

A contact between two gates of one strip is printed next to the left gate. It may slide right
until it is 215 nm from the next gate.

The search has three modes. In "full" every gate is a full column. In "half" n-only and p-only
gates are allowed and each carries its own pad. In "join" gates of one net that meet in the contact
row may also share one pad through a poly join.

## Results

The figures below come from `python -m ulox.study.tg_floorplan` at commit 3f982ad. The run takes
about 12 s. A plan is counted once with its mirror image, and the count with mirror images is given
beside it. A gate geometry is a plan without the names of its transistors.

| mode | least width (um) | sites | plans (with mirror images) | gate geometries |
|---|---|---|---|---|
| full columns only | 3.71 | 9 | 334 (668) | 104 |
| half-columns, each with its own pad | 3.23 | 8 | 34 (68) | 24 |
| half-columns joined in the contact row | 3.19 | 7 | 2 (4) | 2 |

Both numbers of D15 reproduce. With full columns only the cell is 3.71 um, 9 sites. With two
half-columns joined in the contact row it is 3.19 um, 0.03 um inside 7 sites. D15's count of four
arrangements matches the two plans below with their mirror images. Each has four full columns,
one joined pair of AN half-columns and one break in each row. Without the join the half-columns
need 3.23 um, so the join is what brings the cell into 7 sites.

Plan 7a (x in um, each transistor in brackets with its gate net and x):

| row | left to right |
|---|---|
| n | AN 0.26 [MNA A 0.475] VGND 0.69 [MNT BN 0.905] BT 1.12 [MN0 AN 1.335] Y 1.55, break, VGND 2.07 [MNB B 2.285] BN 2.50 [MN1 A 2.715] Y 2.93 |
| p | Y 0.26 [MP0 A 0.475] BT 0.69 [MPT BN 0.905] VPWR 1.12, break, Y 1.64 [MP1 AN 1.855] BN 2.07 [MPB B 2.285] VPWR 2.50 [MPA A 2.715] AN 2.93 |
| pads | A 0.355, BN 0.895, AN 1.375 (join of MN0 at 1.335 and MP1 at 1.855), B 2.275, A 2.755 |

Plan 7b:

| row | left to right |
|---|---|
| n | VGND 0.26 [MNB B 0.475] BN 0.69 [MN1 A 0.905] Y 1.12 [MN0 AN 1.335] BT 1.55, break, AN 2.07 [MNA A 2.285] VGND 2.50 [MNT BN 2.715] BT 2.93 |
| p | BN 0.26 [MPB B 0.475] VPWR 0.69 [MPA A 0.905] AN 1.12, break, BN 1.64 [MP1 AN 1.855] Y 2.07 [MP0 A 2.285] BT 2.50 [MPT BN 2.715] VPWR 2.93 |
| pads | B 0.355, A 0.895, AN 1.375 (join of MN0 at 1.335 and MP1 at 1.855), A 2.275, BN 2.755 |

## Wiring

The numbers in this section were worked out from the template's heights, not by the search. The
generator's
contact li1 reaches from y = 0.28 to 0.61 um over an n licon and from 1.36 to 2.03 um over the p
licons, and a pad's li1 reaches from 0.765 to 1.095 um. Three things follow at li.1 = li.3 = 0.17 um.

- No horizontal li1 wire passes a contact or a pad of another net. Contacts lie 0.43 um apart in
  each row and pads 0.48 um apart in the contact row, so li1 only joins neighbours of one net.
- An li1 strap from an n contact to a p contact crosses the contact row only 0.34 um or more from
  every pad of another net.
- A pin stripe on tracks 2 and 3 (0.765 to 1.275 um) under a p contact lies 0.085 um below its li1,
  and a pad's li1 comes within 0.161 um, corner to corner, of the li1 on the n contacts beside its
  gate. So a pin in the contact row needs the p licons 85 nm higher, and a pad needs the n licons
  beside it 15 nm lower or enclosed by li1 at their sides (0.33 um wide).

Long wires are therefore met1, with mcons on n contacts at track 1, on p contacts at track 4 or 5
and on pads at y = 0.85 or 1.01 um. Met1 is one layer, so wherever two met1 nets cross, one of them
must dip into li1, and li1 has no room for that in either 7-site plan.

| net | plan 7a terminals (x in um) | plan 7b terminals (x in um) |
|---|---|---|
| A | pads 0.355 and 2.755 | pads 0.895 and 2.275 |
| AN | n 0.26, pad 1.375, p 2.93 | p 1.12, pad 1.375, n 2.07 |
| BN | pad 0.895, p 2.07, n 2.50 | p 0.26, n 0.69, p 1.64, pad 2.755 |
| BT | p 0.69, n 1.12 | n 1.55, p 2.50, n 2.93 |
| Y | p 0.26, n 1.55, p 1.64, n 2.93 | n 1.12, p 2.07 |
| B | pad 2.275 | pad 0.355 |

Five nets cross one x in both plans. Plan 7b has the shorter spans (7.2 um against 9.8 um summed),
so it is the one routed below. Pins stand at x = 0.23 + 0.46 i um.

### Plan 7b in 7 sites

| net | layer | shapes (um) | result |
|---|---|---|---|
| VGND | li1 | straps from the n contacts at 0.26 and 2.50 to the rail | closes |
| VPWR | li1 | straps from the p contacts at 0.69 and 2.93 to the rail | closes |
| B | li1 | pad at 0.355 and pin stripe at x = 0.23 on tracks 2 and 3 | closes only with both licon moves, since a VGND n contact and a BN p contact sit at 0.26 |
| AN | li1 | the p contact at 1.12 extended down at x = 1.075 to 1.245 to y = 0.845, then a contact-row wire from 1.075 to 1.815 at y = 0.845 to 1.015 over the AN pad at 1.40 | closes with the A pad at 0.785 |
| AN | met1 | from an mcon on that wire at (1.73, 0.93) to the n contact at 2.07, mcon at (2.07, 0.51) | fails, the BT mcon at (1.55, 0.51) and pin A at 2.07 leave no path that keeps pin A reachable |
| A | li1 | pad at 2.20 merged with pin stripe at x = 2.07 on tracks 2 and 3 | closes only with the p licons 85 nm higher, the Y p contact sits above at 2.07 |
| A | met1 | from an mcon on the pad at (0.785, 0.85) to pin A | fails, it must cross Y and AN |
| Y | met1 | from the n contact, mcon at (1.12, 0.51), to the p contact, mcon at (2.07, 1.53). Pin Y is the p contact's li1 at x = 2.07, tracks 4 and 5 | fails, it crosses A |
| BN | met1 | mcons at (0.26, 1.87), (0.69, 0.51), (1.64, 1.87) and on the pad at (2.755, 0.93), track 5 from 0.26 to 1.64 | fails twice, see below |
| BT | met1 | mcons at (1.55, 0.51), (2.50, 1.87) and (2.93, 0.51), track 1 from 1.55 to 2.93 | fails, track 1 runs over the AN mcon at (2.07, 0.51) |

The plan does not close in 7 sites. The failures come from three places.

- At x = 2.07 um the AN n contact (track 1), pin A (tracks 2 and 3) and the Y p contact (tracks
  4 and 5) stack in one column. BN (pad at 2.755, contacts left of 2.07) and BT (n contacts on both
  sides) must cross that column in met1, over pin A or over the AN mcon.
- At the left end BN must climb from its n contact at 0.69 to track 5. Between pin B's landing
  (met1 to x = 0.345) and the A pad's mcon (met1 from x = 0.67) there is 0.325 um, and a met1 wire
  with its spacing on both sides needs 0.42 um.
- A (0.785 to 2.07 in the contact row) and Y (track 1 at 1.12 to track 4 at 2.07) cross, and so do
  AN and BT. No li1 strap can take either crossing. With the gates where they are, the pads leave
  room for a strap only between x = 1.125 and 2.065 um, around the AN join, and no net has an n and
  a p contact at one x there.

The 0.03 um of slack in 7 sites cannot open any of these. Plan 7a is worse, with A, AN and Y each
spanning 2.4 um or more.

### A width that closes

The narrowest routing found in this study is 9 sites, on a full-column plan that the search lists at
3.71 um and that is stretched to 4.09 um so that four nets cross the contact row as li1 straps.

| row | left to right (x in um) |
|---|---|
| n | AN 0.26 [MNA A 0.48] VGND 0.695 [MNB B 1.03] BN 1.49 [MN1 A 2.225] Y 2.445 [MN0 AN 2.66] BT 3.395 [MNT BN 3.615] VGND 3.83 |
| p | AN 0.26 [MPA A 0.48] VPWR 0.695 [MPB B 1.03] BN 1.49, break, BT 2.01 [MP0 A 2.225] Y 2.445 [MP1 AN 2.66] BN 2.875, break, BT 3.395 [MPT BN 3.615] VPWR 3.83 |
| pads | A 0.60, B 1.15, A 2.105, AN 2.87, BN 3.735 |

| net | layer | shapes (um) |
|---|---|---|
| VGND | li1 | n contacts at 0.695 and 3.83, li1 0.33 wide at y = 0.36 to 0.53, strap to the rail |
| VPWR | li1 | p contacts at 0.695 and 3.83, strap to the rail |
| AN | li1 | strap at x = 0.26 from y = 0.28 to 2.03; pad 2.87 with li1 at x = 2.785 to 2.955 down to y = 0.425 |
| AN | met1 | track 1 (y = 0.44 to 0.58) from 0.26 to 2.87, mcons at (0.26, 0.51) and (2.87, 0.51) |
| A | li1 | pads at 0.60 and 2.105; pin stripe at x = 2.07 (1.985 to 2.155), y = 0.425 to 0.935, merged with the 2.105 pad |
| A | met1 | track 2 (y = 0.78 to 0.92) from 0.60 to 2.105, mcons at (0.60, 0.85) and (2.105, 0.85) |
| B | li1 | pad 1.15 and pin stripe at x = 1.15, y = 0.765 to 1.275 |
| BN | li1 | strap at x = 1.49 from y = 0.28 to 2.03 |
| BN | met1 | track 4 (y = 1.46 to 1.60) from 1.49 to 3.805, mcons at (1.49, 1.53) and (2.875, 1.53), then down at x = 3.665 to 3.805 to an mcon on the pad at (3.735, 1.01) |
| BT | li1 | strap at x = 3.395 from y = 0.28 to 2.03 |
| BT | met1 | track 5 (y = 1.80 to 1.94) from 2.01 to 3.395, mcons at (2.01, 1.87) and (3.395, 1.87) |
| Y | li1 | strap at x = 2.445 merged with the pin stripe at x = 2.53 (2.445 to 2.615), y = 0.425 to 1.955 |

The router reaches pin B on track 3 and pin Y on tracks 2 and 3. Tracks 1 and 2 of pin A are under
met1, so pin A's LEF port must include A's own met1 on track 2. A short script outside the
project checked the li1, mcon and met1 rectangles of this table, with the pins' track-3 and
track-2 landings added. It found every net connected and no width, spacing (corner to corner) or
mcon enclosure fault. That is no sign-off: poly, diffusion, licons and implants were not drawn.

The cell as drawn (`ulox/cells/xor2_tg.py`, doc/cells/ulox_xor2_tg_1.md) follows this table with
three changes. The generator centres every pin stripe on its site and widens it both ways over its
own licons, so pin Y covers 2.36 to 2.70 um. The AN pad moves to 2.955 um to keep 0.17 um from that
stripe, and pin Y spans tracks 1 and 2 only, clear of the BN contact at 2.875 um. A's mcon on the
0.60 um pad moves to 0.68 um to keep m1.2 from AN's mcon at 0.26 um. It passes signoff's drc, lvs,
lef and abutment checks (`signoff run signoff/ulox.toml` at commit affb2ec).

Until commit f87fbb8 the cell left pin B without a landing. The met1 pad of BN's mcon at (1.49,
1.53) um came within 0.11 um of an mcon on B's track 3, and A's met1 covers track 2, so OpenROAD's
`pin_access` found no access point on B in any orientation. Pin Y's track-2 landing also lay 0.135
um from the met1 pad of A's mcon at 2.105 um. Since then BN's mcon at 1.49 um sits on track 5, with
met1 down to BN's track-4 wire, and A's right-hand mcon sits at 2.07 um, on pin A. Every pin then
keeps a landing 0.155 um from the nearest met1 of another net: B on track 3 and A and Y on track 2.

The routing needed three things that the search and the generator did not allow before this cell.

- The AN pad sits right of its gate (0.21 um in the table, 0.295 um as drawn), past the 0.12 um
  limit of the search. Within the limit the same plan needs 4.18 um, 10 sites. The generator has
  no such limit; the inverter's pad sits 0.665 um off its gate.
- The VGND n contacts beside the A pad at 0.60 and the BN pad at 3.735 carry li1 0.33 um wide,
  enclosing the licon at its sides, so that the pads' li1 keeps 0.17 um from them. A strap now
  takes `enclose="x"` for this.
- Two diffusion breaks in the p row, and n contacts up to 0.735 um from a gate (n BN at 1.49 from
  MN1, n BT at 3.395 from MN0), which adds diffusion resistance to MN1 and MN0.

No routing was found in 8 sites. The next section gives the 8-site plans that were worked
through and what stopped each.

### Plans tried in 8 sites

At commit 3f982ad, `python -m ulox.study.tg_floorplan --mode join --slack 490` lists 642 plans
of 8 sites (mirror images counted once). Every one has six pads except 24 with five, and those 24
need 3.60 um or more and two diffusion breaks. Four plans were worked through against the wiring
facts above. Plans 8a and 8b are two of the four plans without a break, those with the B inverter
beside the A inverter, at the search's least width. Plans 8c and 8d are five-pad plans in which the
A gates of the inverter and of a transmission gate share one poly island, so that A needs no met1.

| plan | search width (um) | rows, left to right (x in um) | pads (x in um) |
|---|---|---|---|
| 8a | 3.23 | n: AN [A] VGND [B] BN [MN1 A, n only] Y [AN] BT [BN] VGND; p: AN [A] VPWR [B] BN [AN] Y [MP0 A, p only] BT [BN] VPWR | A, B, A, AN, A, BN |
| 8b | 3.23 | the rows of 8a with MP1 AN (p only), a full A column and MN0 AN (n only) | A, B, AN, A, AN, BN |
| 8c | 3.62 | n: BN 0.69 [B 0.905] VGND 1.12 [A 1.335] AN 1.55, break, BN 2.07 [A 2.285] Y 2.50 [MN0 AN 2.715] BT 2.93 [BN 3.145] VGND 3.36; p: Y 0.26 [MP1 AN 0.475] BN 0.69 [B 0.905] VPWR 1.12 [A 1.335] AN 1.55, break, Y 2.07 [A 2.285] BT 2.50 [BN 3.145] VPWR 3.36 | AN 0.355, B 0.895, A island 1.24 to 2.36, AN 2.705, BN 3.185 |
| 8d | 3.65 | n: VGND 0.69 [A 0.905] AN 1.12, break, BN 1.64 [A 1.855] Y 2.07 [AN 2.285] BT 2.50 [MNT BN 2.715] VGND 2.93 [B 3.175] BN 3.39; p: BT 0.26 [MPT BN 0.475] VPWR 0.69 [A 0.905] AN 1.12, break, BT 1.64 [A 1.855] Y 2.07 [AN 2.285] BN 2.50 [B 3.175] VPWR 3.39 | BN 0.355, A island 0.76 to 1.93, AN 2.275, BN 2.755, B 3.235 |

| plan | what blocks it |
|---|---|
| 8a | It routes, but in 4.02 um. A runs in met1 on track 2 over its three pads, AN on track 1 from its strap at 0.26 um to its pad, with li1 from the pad down to track 1, and BN on track 4 from its strap to a pad over the right-hand supply contact. Y crosses as an li1 strap from its n contact to track 5 and along track 5 to its p contact, and BT as a strap. The contact row then holds ten items: AN strap 0.26, A pad 0.64, B pad and pin 1.15, BN strap 1.49, A pad 1.83, Y strap 2.17, AN pad 2.51, A pad 2.99, BT strap 3.33 and the last contact at 3.76 um, which 8 sites would hold at 3.42 um. A description of this routing, written for the study and not kept in the project, draws with the generator at 9 sites without error (pins A and Y left out). Pushed into 8 sites the generator stops at li.3, with the li1 of the A pad 0.055 um from the BN strap, because the AN gate's poly holds that pad at 1.715 um. |
| 8b | The same ten items in the order AN strap, A pad, B pad, BN strap, AN pad, A pad, Y strap, AN pad, BT strap, BN pad put the last contact at 3.76 um as well. It was not drawn. |
| 8c | B has no pin. Its pad lies between the BN contacts at 0.69 um and the supply contacts at 1.12 um, and a pin stripe at either of the pin positions near it (0.69 and 1.15 um) comes within li.3 of their licons. On the right the AN pad is held between the A island's poly and the BN gate, at 2.705 to 2.785 um with all 60 nm of slack, 0.145 to 0.285 um from a BT strap at its n contact (2.93 to 2.99 um). |
| 8d | Y's contacts line up at 2.07 um, but the AN pad is held between the A island (to 1.93 um) and the MNT gate at 2.715 um, at 2.275 to 2.325 um, 0.205 to 0.255 um from a Y strap. BN (terminals from 0.355 to 3.39 um) and BT (0.26 to 2.50 um) both span that x, and no met1 crossing for Y was found there either. |

The six-pad plans are short of room in the contact row. When AN, BN, BT and Y each cross it in li1,
the ten items stand at least 0.34 um apart, and with six pads among four straps two pads are
neighbours at 0.48 um. That is 3.20 um from the first item to the last, and with at least 0.24 um
from each side it is the whole of 3.68 um before the gates or the pins take any of it. The five-pad
plans leave 30 to 80 nm of slack, and in the two worked through that slack is far from enough.

## Limits of the search

- The search knows nothing of li1 and met1. Its widths are lower bounds before wiring, and the
  section above shows that wiring, not the gates, sets the width of this cell.
- Every strip ends on a contact, so poly.7 (0.25 um of diffusion past a gate without a contact)
  never arises and is not modelled.
- A contact row island may join any gates of one net that meet in the contact row, not only an
  n-only and a p-only gate. A join of half-columns that could stand as one full column at no cost
  is dropped, so every full column is listed once.
- Each plan is placed as far left as the rules allow. Plans of equal width differ only in the
  slack they leave, and the search does not spread it.
