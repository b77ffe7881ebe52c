# ulox_xnor2_oai_1

ulox_xnor2_oai_1 computes Y = !(A ^ B) with ten transistors. A NAND2 makes M = !(A & B), and an
OAI21 gives Y = !((A | B) & M). Both inputs drive gates only. The cell is 7 sites wide (3.22 x 2.38
um, 7.6636 um2), the library's goal for a drive-1 XNOR2.

## Ports

| port | direction | pin |
|---|---|---|
| A | input | li1 stripe on x = 2.07 um, tracks 4 and 5, under A's met1 on track 5 (mcon at track 5) |
| B | input | li1 stripe on x = 2.07 um, tracks 2 and 3, over the inner B pad, under B's met1 on track 3 |
| Y | output | li1 stripe on x = 2.53 um, tracks 2 to 4, and Y's met1 on track 4 (mcon at track 4) |
| VGND, VPWR | supply | met1 rails |
| VNB, VPB | body | substrate and nwell, tied in ulox_tap |

Magic's LEF gives each pin all of its net's li1 and met1, so every signal pin holds met1 that a
router reaches directly. Each pin stripe also keeps a landing on one or more of its own tracks: an
mcon at (stripe x, track y) whose met1 pad (m1.5 along one axis and m1.4 along the other, either
way round) lies m1.2 or more from every met1 of another net, measured in x or in y alone and also
across corners. The generator's landing rule asks for one such landing for each pin's net.

| pin | tracks with a landing | nearest met1 of another net |
|---|---|---|
| A | 5, on A's met1 | Y's mcon at x = 1.64 um on track 4, 0.14 um in x |
| B | 3, on B's met1 | Y's mcon at x = 1.64 um on track 4, 0.14 um in x |
| Y | 2 and 3, and 4 on Y's met1 | A's pad mcon at x = 2.93 um, 0.14 um in x |

OpenROAD's `pin_access` finds an access point for A, B and Y in each of the 68 instances of
`make pin-access` (one at each of the 17 met1 offsets in R0, MX, MY and R180), on the LEF of commit
7f68414. The LEF before it gave "No access point" for Y in every orientation, because every landing on Y's stripe lay within m1.2 of A's met1 at x
= 2.87 um, of the A and B bars on tracks 5 and 4, or of Q's met1 on track 1. Pin A, at x = 0.69
um under M's met1, kept no landing of its own and was reached only on A's met1.

## Schematic

All transistors have L = 0.15 um. The source is `cells/ulox_xnor2_oai_1/ulox_xnor2_oai_1.cdl`.

| device | type | W (um) | gate | drain | source |
|---|---|---|---|---|---|
| MNA | nfet_01v8 | 0.42 | A | M | NM |
| MNB | nfet_01v8 | 0.42 | B | NM | VGND |
| MPA | pfet_01v8 | 0.895 | A | M | VPWR |
| MPB | pfet_01v8 | 0.895 | B | M | VPWR |
| MNM | nfet_01v8 | 0.42 | M | Q | VGND |
| MNB1 | nfet_01v8 | 0.42 | B | Y | Q |
| MNA1 | nfet_01v8 | 0.42 | A | Y | Q |
| MPM | pfet_01v8 | 0.895 | M | Y | VPWR |
| MPB1 | pfet_01v8 | 0.895 | B | Y | PY |
| MPA1 | pfet_01v8 | 0.895 | A | PY | VPWR |

## Pull-down order

The OAI21 pull-down puts the M nfet in series with the parallel A and B nfets, and either can sit
at the ground side. Both orders were simulated on the schematic with the project's characteriser
at a 0.03 ns input slew (20 to 80 %, a 50 ps full ramp) and a 10 fF load. The second netlist is
`tests/cases/xnor2_oai/ulox_xnor2_oai_1_m_at_output.cdl`, which differs only in the pull-down. The
AOI cell's study script turns the stack round in the same way, and you run it from the project root
(about 10 s, in build/study/pullup_order/ulox_xnor2_oai_1/):

```
.venv/bin/python -m ulox.study.pullup_order --cell ulox_xnor2_oai_1 --inner Q --rail VGND \
    --output Y --function '!(A ^ B)'
```

The delays below were printed by that command at commit 92f62a4, in ps (tt is 27 C and 1.8 V, ss
is 100 C and 1.6 V). A characteriser script run on the two netlists before that gave the same
values.

| arc | side state | M at ground, tt | M at output, tt | M at ground, ss | M at output, ss |
|---|---|---|---|---|---|
| A rise to Y rise | B = 1 | 125.0 | 117.9 | 180.5 | 171.5 |
| A fall to Y fall | B = 1 | 142.3 | 140.3 | 238.0 | 233.6 |
| A rise to Y fall | B = 0 | 124.7 | 129.3 | 219.8 | 228.6 |
| A fall to Y rise | B = 0 | 166.9 | 174.3 | 219.0 | 228.4 |
| B rise to Y rise | A = 1 | 128.4 | 121.1 | 187.9 | 178.8 |
| B fall to Y fall | A = 1 | 146.0 | 144.4 | 241.7 | 237.9 |
| B rise to Y fall | A = 0 | 114.1 | 118.5 | 199.6 | 208.0 |
| B fall to Y rise | A = 0 | 157.2 | 164.8 | 206.2 | 215.7 |
| worst | | 166.9 | 174.3 | 241.7 | 237.9 |

With M at the output, the arcs in which Y follows its input (through the late M) are 1.6 to 9.1
ps faster, because the M nfet cuts Q off from Y. The arcs in which A or B turns Y over directly are
4.4 to 9.5 ps slower, because Y then charges Q through the M nfet. The worst arc is 7.4 ps (4.2 %)
better with M at the ground side at tt and 3.8 ps (1.6 %) worse at ss.

The cell has M at the ground side, because that order gives the smaller floor plan, and its worst
arc is at most 1.6 % slower. With M at the ground side each row is one diffusion strip, and the
floor-plan search puts the cell at 2.75 um before wiring. With M at the output the n row needs a
diffusion break, and the search gives 3.19 um, 0.03 um inside 7 sites before any wiring. A wiring
of that order was not tried. The widths come from these runs of the search at commit 3f982ad.

```
.venv/bin/python -m ulox.study.tg_floorplan --netlist cells/ulox_xnor2_oai_1/ulox_xnor2_oai_1.cdl
.venv/bin/python -m ulox.study.tg_floorplan --netlist tests/cases/xnor2_oai/ulox_xnor2_oai_1_m_at_output.cdl
```

## Floor plan

Every gate is a full column, and each row is one strip. NM in the n row and PY in the p row join
two gates only and carry no contact. A takes the outer pair of columns and B the inner pair, so
that their met1 bridges nest (x in um).

| row | left to right |
|---|---|
| n | M 0.26, [A 0.475], NM, [B 0.905], VGND 1.12, [M 1.45], Q 1.665, [B 2.07], Y 2.53, [A 2.745], Q 2.96 |
| p | VPWR 0.26, [A 0.475], M 0.69, [B 0.905], VPWR 1.12, [M 1.45], Y 1.665, [B 2.07], PY, [A 2.745], VPWR 2.96 |
| poly pads | A 0.35, B 1.03, M 1.51, B 2.07, A 2.93 |

| net | layer | shapes (um) |
|---|---|---|
| VGND | li1 | n contact at 1.12, 0.33 wide, to the rail |
| VPWR | li1 | p contacts at 0.26, 1.12 and 2.96 to the rail |
| M | li1 | n contact at 0.26, track 1 from 0.26 to 0.69, and the stripe at 0.69 from track 1 up to the p contact |
| M | met1 | track 1 from 0.69 to 1.51, and up at 1.51 to the pad's mcon at y = 0.85 |
| Q | li1 | n contacts at 1.665 and 2.96, the left one extended on track 1 to 1.94 |
| Q | met1 | track 1 from 1.94 to 2.96, over Y's n contact |
| Y | li1 | p contact at 1.665, and the riser at 2.53 from the n contact to track 4 |
| Y | met1 | track 4 from an mcon at 1.64 on the p contact's li1 to an mcon on the riser at 2.53 |
| A | li1 | pads at 0.35 and 2.93, pin stripe at 2.07 on tracks 4 and 5 |
| A | met1 | up from the pads at 0.35 and 2.93, track 5 between them, mcon on the pin stripe |
| B | li1 | pads at 1.03 and 2.07, pin stripe at 2.07 on tracks 2 and 3 over the right pad |
| B | met1 | track 3 from 1.03 to 2.07 over the pads' mcons (y = 1.01) and over M's pad |

The n contacts beside pads (M at 0.26, VGND at 1.12, Q at 1.665 and 2.96) carry li1 across their
licons, so that it ends at the licon's top and keeps li.3 from the pads' li1. M's stripe at 0.69
passes between the A pad at 0.35 and the B pad at 1.03 at li.3 from both. M's pad mcon sits at y =
0.85, low on the pad, so that its met1 keeps m1.2 below B's bar on track 3.

A's right pad lies 0.185 um right of its gate and is joined to it by poly on the contact row. Its
mcon's met1 then begins m1.2 right of a landing on Y's stripe (x = 2.53 + 0.085 + 0.06 + 0.14 +
0.03 + 0.085 = 2.93 um). Y's mcon on its p contact lies 0.025 um left of the contact, so that its
met1 keeps m1.2 in x from a landing at x = 2.07 um (2.07 - 0.145 - 0.14 - 0.145 = 1.64 um). Q's
mcon at 1.94 keeps m1.2 in x from M's pad mcon.

The B columns lie 0.405 and 0.46 um from the contacts beside them, which adds diffusion resistance
to MNB1 and MPB1. At commit 7f68414 the cell passes signoff's drc, abutment, lvs, pex, lef,
original, liberty, logic and arcs checks in the whole `signoff run signoff/ulox.toml` of `make
test`, whose verdict is SIGNOFF OPEN with only rows of `signoff/pending` open.

## Why not 6 sites

A diffusion break costs a contact column (3.19 um before wiring), so a 6-site plan has one strip
in each row. Its n row then runs M, NM, VGND, Q, Y, Q (or the mirror image), with Y's n contact
between Q's two. Neither net's li1 can pass the other's contact, so Q crosses Y in met1 and Y
leaves its contact in li1. Q's met1 lies at least 0.38 um up, above the VGND rail, so an mcon of Y
that clears it by m1.2 has li1 up to 0.86 um, into the height of the pads' li1 (0.765 to 1.095
um). Y's li1 therefore needs li.3 sideways from both pads beside it, which puts them 0.68 um apart
instead of 0.48 um. With full columns the second pad lies at least 0.895 um from the left side
(poly.2 from the first gate), and with two more pads at 0.48 um pitch, the 0.68 um gap and 0.24
um to the right side the pads need 2.775 um, more than the 2.76 um of 6 sites. The search's
half-column modes find no other 6-site plan. The drawn cell also makes room for the three pin
stripes and their landings, and fills 7 sites.

## Delays

The delays below are OpenSTA's `report_dcalc` of the committed `lib/ulox__tt_027C_1v80.lib` and
`lib/ulox__ss_100C_1v60.lib` at commit 7f68414, with a 0.05 ns input transition and a 10 fF load.
The kit's sky130_fd_sc_hd__xnor2_1 is read the same way from its own Liberty (tt at 25 C, ss at
100 C and 1.60 V). All delays are in ps.

| arc | side state | sense | tt 27 C | ss 100 C | kit xnor2_1 tt | kit xnor2_1 ss |
|---|---|---|---|---|---|---|
| A rise to Y rise | B = 1 | positive | 164.0 | 242.9 | 162.4 | 270.1 |
| A fall to Y fall | B = 1 | positive | 176.4 | 289.9 | 161.5 | 286.4 |
| A rise to Y fall | B = 0 | negative | 149.0 | 261.4 | 105.3 | 210.8 |
| A fall to Y rise | B = 0 | negative | 197.6 | 260.7 | 254.9 | 410.6 |
| B rise to Y rise | A = 1 | positive | 170.2 | 256.6 | 160.5 | 260.9 |
| B fall to Y fall | A = 1 | positive | 183.9 | 300.0 | 159.5 | 276.3 |
| B rise to Y fall | A = 0 | negative | 132.3 | 229.0 | 95.4 | 189.9 |
| B fall to Y rise | A = 0 | negative | 180.7 | 237.3 | 237.1 | 384.3 |
| worst | | | 197.6 | 300.0 | 254.9 | 410.6 |

The worst arc is 0.78 times the kit's at tt and 0.73 times at ss. Against the Liberty of commit
c6d7e3e, drawn with the wiring before commit 7f68414, the four negative arcs are 1.9 to 8.9 ps
slower and the four positive arcs 0.6 to 5.8 ps faster. The worst arc is 6.3 ps slower at tt
(191.3 ps before) and 0.6 ps faster at ss (300.6 ps before). A's stripe and bar now lie beside Y's
met1, and Magic's extraction (`signoff extract`) of the two layouts gives 0.28 fF between A and Y,
against 0.09 fF before, and 0.12 fF between B and Y, against 0.10 fF. A coupling capacitance loads
Y about twice over when its input and Y switch in opposite directions, and less when they switch
together, which fits the sign of every change and the larger change on the A arcs.
