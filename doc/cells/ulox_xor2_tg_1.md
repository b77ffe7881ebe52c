# ulox_xor2_tg_1

ulox_xor2_tg_1 computes Y = A ^ B with two transmission gates. A selects and B is the data: local
inverters make AN from A, BN from B and the buffered true BT from BN, and the transmission gates
pass BT while A is 0 and BN while A is 1. Both inputs drive gates only. The cell is 9 sites wide
(4.14 x 2.38 um, 9.8532 um2), two sites more than the library's 7-site goal for a drive-1 XOR2.

## Ports

| port | direction | pin |
|---|---|---|
| A | input | li1 stripe on x = 2.07 um, tracks 1 and 2, joined to A's met1 on track 2, landing on track 2 |
| B | input | li1 stripe on x = 1.15 um, tracks 2 and 3, landing on track 3 |
| Y | output | li1 stripe on x = 2.53 um, tracks 1 and 2, landing on track 2 |
| VGND, VPWR | supply | met1 rails |
| VNB, VPB | body | substrate and nwell, tied in ulox_tap |

Magic's LEF gives each pin all of its net's li1 and met1, so pin A's port holds A's met1 wire on
track 2, where the router can reach it. Track 1 over pin A and pin Y carries AN's met1, and track 2
over pin B carries A's.

A landing is an mcon at the pin's x on a track, with its met1 pad (m1.4 and m1.5, either way
round), at m1.2 or more from every met1 of another net. Every pin keeps one with the pad long in x:
B on track 3, 0.155 um above A's met1, and A and Y on track 2, 0.155 um above AN's. For these
landings BN's mcon on its strap at 1.49 um sits on track 5, with a met1 drop to BN's track-4 wire,
and A's mcon on its right pad sits at x = 2.07 um. The generator's landing rule holds for all
three pins. In `make pin-access`, OpenROAD's `pin_access` finds at least one access point on every
pin of each of the 68 instances (one at each of the 17 met1 offsets of the site in R0, MX, MY and
R180) with the LEF of commit f87fbb8.

## Schematic

All transistors have L = 0.15 um. The source is `cells/ulox_xor2_tg_1/ulox_xor2_tg_1.cdl`.

| device | type | W (um) | gate | drain | source |
|---|---|---|---|---|---|
| MNA | nfet_01v8 | 0.42 | A | AN | VGND |
| MPA | pfet_01v8 | 0.895 | A | AN | VPWR |
| MNB | nfet_01v8 | 0.42 | B | BN | VGND |
| MPB | pfet_01v8 | 0.895 | B | BN | VPWR |
| MNT | nfet_01v8 | 0.42 | BN | BT | VGND |
| MPT | pfet_01v8 | 0.895 | BN | BT | VPWR |
| MN0 | nfet_01v8 | 0.42 | AN | Y | BT |
| MP0 | pfet_01v8 | 0.895 | A | Y | BT |
| MN1 | nfet_01v8 | 0.42 | A | Y | BN |
| MP1 | pfet_01v8 | 0.895 | AN | Y | BN |

## Floor plan

Every gate is a full column. The n row is one strip and the p row breaks twice, around the
transmission gates, so that each row is a chain of shared sources and drains (x in um).

| row | left to right |
|---|---|
| n | AN 0.26, [A 0.48], VGND 0.695, [B 1.03], BN 1.49, [A 2.225], Y 2.445, [AN 2.66], BT 3.395, [BN 3.615], VGND 3.83 |
| p | AN 0.26, [A 0.48], VPWR 0.695, [B 1.03], BN 1.49, break, BT 2.01, [A 2.225], Y 2.445, [AN 2.66], BN 2.875, break, BT 3.395, [BN 3.615], VPWR 3.83 |
| poly pads | A 0.60, B 1.15, A 2.105, AN 2.955, BN 3.735 |

AN, BN, BT and Y cross between the rows as li1 straps. AN runs in met1 on track 1, A on track 2,
BN on track 4 and BT on track 5. BN's met1 reaches its strap at 1.49 um through an mcon on track
5, which keeps pin B's track-3 landing free, and its p contact at 2.875 um through one on track 4.
`doc/tg-floorplan.md` gives the search that found the column order, and why the 7-site plans
(3.19 um before wiring) do not wire.

## Delays

The delays below are OpenSTA's `report_dcalc` of the committed `lib/ulox__tt_027C_1v80.lib` and
`lib/ulox__ss_100C_1v60.lib` at commit f87fbb8, with a 0.05 ns input transition and a 10 fF load.
The kit's sky130_fd_sc_hd__xor2_1 is read the same way from its own Liberty (tt at 25 C, ss at
100 C and 1.60 V). All delays are in ps.

| arc | side state | sense | tt 27 C | ss 100 C | kit xor2_1 tt | kit xor2_1 ss |
|---|---|---|---|---|---|---|
| A rise to Y rise | B = 0 | positive | 146.4 | 213.3 | 226.9 | 377.6 |
| A fall to Y fall | B = 0 | positive | 129.7 | 198.8 | 186.6 | 339.8 |
| A rise to Y fall | B = 1 | negative | 109.1 | 182.7 | 95.8 | 197.3 |
| A fall to Y rise | B = 1 | negative | 143.0 | 195.8 | 241.4 | 390.3 |
| B rise to Y rise | A = 0 | positive | 207.0 | 307.9 | 233.7 | 392.5 |
| B fall to Y fall | A = 0 | positive | 197.0 | 312.0 | 168.3 | 312.5 |
| B rise to Y fall | A = 1 | negative | 152.6 | 255.4 | 91.8 | 188.7 |
| B fall to Y rise | A = 1 | negative | 185.5 | 256.7 | 223.6 | 359.1 |
| worst | | | 207.0 | 312.0 | 241.4 | 392.5 |

The worst arc of ulox_xor2_tg_1 is 0.86 of the kit's at tt and 0.79 at ss. The A arcs, which pass
through one inverter at most, are the faster: their worst is 146.4 ps at tt, 0.61 of the kit's
worst. The B arcs pass through two inverters before a transmission gate.
