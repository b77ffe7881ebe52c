# ulox_xnor2_oai_1

ulox_xnor2_oai_1 computes Y = !(A ^ B) with ten transistors. A NAND2 makes M = !(A & B), and an
OAI21 gives Y = !((A | B) & M). Both inputs drive gates only. The cell is 7 sites wide (3.22 x 2.38
um, 7.6636 um2), the library's goal for a drive-1 XNOR2.

## Ports

| port | direction | pin |
|---|---|---|
| A | input | li1 stripe on x = 0.69 um, tracks 1 and 2, joined to A's met1 on track 5 |
| B | input | li1 stripe on x = 2.07 um, tracks 2 and 3, over the inner B pad, joined to B's met1 on track 4 |
| Y | output | li1 stripe on x = 2.53 um, tracks 2 and 3 |
| VGND, VPWR | supply | met1 rails |
| VNB, VPB | body | substrate and nwell, tied in ulox_tap |

Magic's LEF gives each pin all of its net's li1 and met1. M's met1 runs over pin A's stripe, so the
router reaches A on A's met1 on track 5. Over pin Y the met1 is free between Q on track 1 and A on
track 5.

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
of that order was not tried. The search runs as

```
.venv/bin/python -m ulox.cells.tg_floorplan --netlist cells/ulox_xnor2_oai_1/ulox_xnor2_oai_1.cdl
.venv/bin/python -m ulox.cells.tg_floorplan --netlist tests/cases/xnor2_oai/ulox_xnor2_oai_1_m_at_output.cdl
```

## Floor plan

Every gate is a full column, and each row is one strip. NM in the n row and PY in the p row join
two gates only and carry no contact. A takes the outer pair of columns and B the inner pair, so
that their met1 bridges nest (x in um).

| row | left to right |
|---|---|
| n | M 0.26, [A 0.475], NM, [B 0.905], VGND 1.12, [M 1.45], Q 1.665, [B 2.07], Y 2.53, [A 2.745], Q 2.96 |
| p | VPWR 0.26, [A 0.475], M 0.69, [B 0.905], VPWR 1.12, [M 1.45], Y 1.665, [B 2.07], PY, [A 2.745], VPWR 2.96 |
| poly pads | A 0.35, B 1.03, M 1.51, B 2.07, A 2.87 |

| net | layer | shapes (um) |
|---|---|---|
| VGND | li1 | n contact at 1.12, 0.33 wide, to the rail |
| VPWR | li1 | p contacts at 0.26, 1.12 and 2.96 to the rail |
| Y | li1 | riser at x = 2.53 from the n contact to track 4, track 4 from 1.665 to 2.53 over the p contact at 1.665 |
| Q | li1 | n contacts at 1.665 and 2.96, the left one extended on track 1 to 1.88 |
| Q | met1 | track 1 from 1.88 to 2.96, over Y's n contact |
| M | met1 | track 1 from the n contact at 0.26 to 1.51, up at 0.69 to the p contact (mcon at y = 1.45) and up at 1.51 to the M pad |
| A | li1 | pad at 0.35, track 2 from 0.35 to the pin at 0.69 |
| A | met1 | up from the pads at 0.35 and 2.87, track 5 between them |
| B | met1 | up from the pads at 1.03 and 2.07, track 4 between them |

The n contacts beside pads (M at 0.26, VGND at 1.12, Q at 1.665 and 2.96) carry li1 across their
licons, so that it ends at the licon's top and keeps li.3 from the pads' li1. The B columns lie
0.405 and 0.46 um from the contacts beside them, which adds diffusion resistance to MNB1 and MPB1.
The cell passes signoff's drc, abutment, lvs, pex, lef and original checks (`signoff run
signoff/ulox.toml --only drc,abutment,lvs,pex,lef,original`).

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
half-column modes find no other 6-site plan. The drawn cell also makes room for pins A and B, and
fills 7 sites.

## Delays

The delays below are OpenSTA's `report_dcalc` of the committed `lib/ulox__tt_027C_1v80.lib` and
`lib/ulox__ss_100C_1v60.lib` at commit c6d7e3e, with a 0.05 ns input transition and a 10 fF load.
The kit's sky130_fd_sc_hd__xnor2_1 is read the same way from its own Liberty (tt at 25 C, ss at
100 C and 1.60 V). All delays are in ps.

| arc | side state | sense | tt 27 C | ss 100 C | kit xnor2_1 tt | kit xnor2_1 ss |
|---|---|---|---|---|---|---|
| A rise to Y rise | B = 1 | positive | 167.1 | 248.7 | 162.4 | 270.1 |
| A fall to Y fall | B = 1 | positive | 178.3 | 292.7 | 161.5 | 286.4 |
| A rise to Y fall | B = 0 | negative | 144.2 | 252.6 | 105.3 | 210.8 |
| A fall to Y rise | B = 0 | negative | 191.3 | 251.8 | 254.9 | 410.6 |
| B rise to Y rise | A = 1 | positive | 171.8 | 260.0 | 160.5 | 260.9 |
| B fall to Y fall | A = 1 | positive | 184.6 | 300.6 | 159.5 | 276.3 |
| B rise to Y fall | A = 0 | negative | 130.4 | 225.5 | 95.4 | 189.9 |
| B fall to Y rise | A = 0 | negative | 178.0 | 233.6 | 237.1 | 384.3 |
| worst | | | 191.3 | 300.6 | 254.9 | 410.6 |

The worst arc is 0.75 times the kit's at tt and 0.73 times at ss.
