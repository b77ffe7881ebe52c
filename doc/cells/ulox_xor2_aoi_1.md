# ulox_xor2_aoi_1

ulox_xor2_aoi_1 computes Y = A ^ B with a NOR2 feeding an AOI21. The NOR2 makes N = !(A | B), and
the AOI21 gives Y = !((A & B) | N). Both inputs drive gates only, and A and B are alike but for
their place in the series stacks. The N pfet of the AOI21 pull-up sits at the supply side. The cell
is 7 sites wide (3.22 x 2.38 um, 7.6636 um2), within the library's 7-site goal for a drive-1 XOR2.

## Ports

| port | direction | pin |
|---|---|---|
| A | input | li1 stripe on x = 2.07 um, tracks 2 and 3, over the right A pad, joined to A's met1 on track 3 |
| B | input | li1 stripe on x = 0.69 um, tracks 4 and 5, joined to B's met1 on track 4 |
| Y | output | li1 stripe on x = 2.53 um, tracks 1 to 3, part of Y's li1 from the n contact to the p contact |
| VGND, VPWR | supply | met1 rails |
| VNB, VPB | body | substrate and nwell, tied in ulox_tap |

Magic's LEF gives each pin all of its net's li1 and met1. The router reaches Y on tracks 1 to 3 at
x = 2.53 um and anywhere along Y's li1 on track 1 (1.56 to 2.615 um). Track 3 over pin A is A's own
met1, and track 4 over pin B is B's.

## Schematic

All transistors have L = 0.15 um. The source is `cells/ulox_xor2_aoi_1/ulox_xor2_aoi_1.cdl`. M, Q
and P are the inner nodes of the NOR2 pull-up, the AOI21 pull-down and the AOI21 pull-up.

| device | type | W (um) | gate | drain | source |
|---|---|---|---|---|---|
| MNA0 | nfet_01v8 | 0.42 | A | N | VGND |
| MNB0 | nfet_01v8 | 0.42 | B | N | VGND |
| MPA0 | pfet_01v8 | 0.895 | A | M | VPWR |
| MPB0 | pfet_01v8 | 0.895 | B | N | M |
| MNN | nfet_01v8 | 0.42 | N | Y | VGND |
| MNA1 | nfet_01v8 | 0.42 | A | Y | Q |
| MNB1 | nfet_01v8 | 0.42 | B | Q | VGND |
| MPN | pfet_01v8 | 0.895 | N | P | VPWR |
| MPA1 | pfet_01v8 | 0.895 | A | Y | P |
| MPB1 | pfet_01v8 | 0.895 | B | Y | P |

## Floor plan

Every gate is a full column, and each row is one strip with no break. M and Q have no contact
(x in um, gates in brackets).

| row | left to right |
|---|---|
| n | VGND 0.26, [B 0.475], N 0.69, [A 1.02], VGND 1.26, [N 1.50], Y 1.725, [A 2.13], Q, [B 2.745], VGND 2.96 |
| p | N 0.26, [B 0.475], M, [A 1.02], VPWR 1.26, [N 1.50], P 1.725, [A 2.13], Y 2.53, [B 2.745], P 2.96 |
| poly pads | B 0.60, A 1.08, N 1.56, A 2.07, B 2.87 |

| net | layer | path |
|---|---|---|
| Y | li1 | from the n contact at 1.725 along track 1 to x = 2.53, then up to the p contact, passing 0.29 um from the A pad's li1 and 0.17 um from the B pad's |
| N | met1 | from the p contact at (0.26, track 5) down to track 1, along it over the n contact at 0.69 to x = 1.56, and up to the N pad |
| A | met1 | track 3 from the pad at 1.08 to pin A at 2.07 |
| B | li1 and met1 | li1 from the pad at 0.60 up to pin B on track 4, then met1 on track 4 to x = 2.87 and down to that pad |
| P | met1 | track 5 from the p contact at 1.725 to the one at 2.96 |
| VGND, VPWR | li1 | straps from the contacts to the rails |

P's met1 is a single element of `ulox/cells/xor2_aoi.py`, and removing it leaves P in two pieces.
Fault F2 (`tests/faults/cut_aoi_inner.patch`) removes it, and signoff's faults check requires
both LVS and the logic check to fail on the rebuilt GDS.

Placed as tightly as the rules allow, the five columns need 2.75 um, 0.01 um inside 6 sites,
because each gate has a pad of its own and each pad takes 0.48 um of the contact row. Wiring takes
it to 7 sites. Every pin is an li1 stripe centred on a site and spanning two tracks. A stripe on
tracks 1 to 3 must keep 0.34 um from every pad of another net, and one on tracks 2 and 3 over its
own pad 0.34 um from the p contacts beside it. A stripe on tracks 4 and 5 must keep 0.34 um from
every p contact of another net. At 2.75 um the pads and contacts lie 0.43 to 0.48 um apart, so only
two columns hold a pin (above M and over the Y p contact), and the cell has three pins. The extra
0.47 um of the seventh site moves the P contact 0.345 um from pin A, opens the contact row for the
Y strap (no pad of another net within 0.34 um of it), and offsets the left B pad so that it reaches
pin B in li1. The column order and positions were worked out from the template's heights and
rules, with the generator's checks and signoff as the test. No search like the one for
ulox_xor2_tg_1 was run.

## Pull-up order

The series order of the AOI21 pull-up is a choice. With MPN at the output, the late signal N
switches the device next to Y. With MPN at the supply side, the p row needs no diffusion break,
since P then lies between MPN and the parallel MPA1 and MPB1 and the row is one Euler path.

The delays below come from `python -m ulox.study.pullup_order` at commit bd37a5a. It runs the
characteriser's decks on the CDL and on a copy with VPWR and Y exchanged on the three devices of P,
at both locked corners, with a 0.03 ns input slew (20 to 80 %, a 50 ps ramp) and a 10 fF load. The
netlists are the schematic's, with no wiring. All delays are in ps.

| arc | MPN at supply, tt | MPN at output, tt | MPN at supply, ss | MPN at output, ss |
|---|---|---|---|---|
| A rise, B = 0: Y rise | 199.9 | 186.5 | 274.3 | 255.4 |
| A fall, B = 0: Y fall | 149.9 | 138.1 | 227.8 | 207.5 |
| A fall, B = 1: Y rise | 156.5 | 166.9 | 205.1 | 219.6 |
| A rise, B = 1: Y fall | 114.6 | 124.6 | 200.5 | 219.9 |
| B rise, A = 0: Y rise | 188.9 | 175.5 | 257.1 | 238.3 |
| B fall, A = 0: Y fall | 139.4 | 128.1 | 213.9 | 194.3 |
| B fall, A = 1: Y rise | 164.4 | 174.8 | 215.1 | 229.5 |
| B rise, A = 1: Y fall | 117.6 | 127.5 | 206.9 | 226.1 |
| worst | 199.9 | 186.5 | 274.3 | 255.4 |

tt is 27 C at 1.8 V, and ss is 100 C at 1.6 V. MPN at the output speeds the arcs through N (the
other input at 0) by 11 to 20 ps and slows the direct arcs by 10 to 19 ps. Its worst arc is about
7% faster (6.7% at tt, 6.9% at ss).

MPN is drawn at the supply side because that order gives the smaller cell. With MPN at the output,
the p row needs a break and the tightest placement is 3.19 um (B, A, A, B, break, N, with the two
middle A gates sharing one pad), 0.03 um inside 7 sites. The drawn order needed 0.47 um beyond its
2.75 um placement to wire, so the other order is not expected to wire in 7 sites. It was not drawn.
A worst arc about 7% slower is not much worse, so the smaller cell wins.

To repeat the study, run this from the project root (about 10 s). The runs and the turned-round
netlist are written to `build/study/pullup_order/ulox_xor2_aoi_1/`.

```
.venv/bin/python -m ulox.study.pullup_order
```

## Delays

The delays below are OpenSTA's `report_dcalc` of the committed `lib/ulox__tt_027C_1v80.lib` and
`lib/ulox__ss_100C_1v60.lib` at commit c6d7e3e, with a 0.05 ns input transition and a 10 fF load.
The kit's sky130_fd_sc_hd__xor2_1 is read the same way from its own Liberty (tt at 25 C, ss at
100 C and 1.60 V). All delays are in ps.

| arc | side state | sense | tt 27 C | ss 100 C | kit xor2_1 tt | kit xor2_1 ss |
|---|---|---|---|---|---|---|
| A rise to Y rise | B = 0 | positive | 248.4 | 347.0 | 226.9 | 377.6 |
| A fall to Y fall | B = 0 | positive | 203.8 | 309.5 | 186.6 | 339.8 |
| A rise to Y fall | B = 1 | negative | 130.9 | 226.6 | 95.8 | 197.3 |
| A fall to Y rise | B = 1 | negative | 174.4 | 228.3 | 241.4 | 390.3 |
| B rise to Y rise | A = 0 | positive | 228.9 | 317.0 | 233.7 | 392.5 |
| B fall to Y fall | A = 0 | positive | 188.6 | 287.9 | 168.3 | 312.5 |
| B rise to Y fall | A = 1 | negative | 135.7 | 237.5 | 91.8 | 188.7 |
| B fall to Y rise | A = 1 | negative | 187.1 | 245.0 | 223.6 | 359.1 |
| worst | | | 248.4 | 347.0 | 241.4 | 392.5 |

The worst arc is 1.03 times the kit's at tt and 0.88 times at ss. It is the rise through the NOR2
and then the pfet gated by N, which sits at the supply side of the pull-up.
