# The XOR2 and XNOR2 study

The study measures every XOR2 and XNOR2 cell of the library beside the kit's sky130_fd_sc_hd__xor2_1
and sky130_fd_sc_hd__xnor2_1 on one testbench, after extraction, and ranks them by their slowest
arc. It applies the energy accounting of "Power: Dynamic, Short-Circuit and Leakage" (sections
"Dynamic Energy: C·V² per Cycle" and "Short-Circuit Current During an Edge"), which the inverter
bench (doc/inverter.md) checks on ulox_inv_1, to each topology.

signoff runs the testbench, `ulox/study/xor.py`, as the [[bench]] `study` of `signoff/ulox.toml`
once at each of tt_027C_1v80 and ss_100C_1v60. The bench names its cells, so signoff extracts each
one into the netlist it hands over. The kit's cells are extracted from the kit's GDS by the same
Magic extraction as the library's cells, with the same capacitance-only parasitics, so both sides carry
their own wiring. One ngspice session a corner holds every cell, each in its own copy with its own
supplies, input sources and load, so that one transient measures all of them at once.

## Running it

`make test` runs the study inside `signoff run signoff/ulox.toml` and then `make ranking`, which
writes `reports/ranking.md` from that run. To run the bench alone at one corner and see every figure
it prints:

    signoff sim signoff/ulox.toml study --corner tt_027C_1v80
    .venv/bin/python -m ulox.study.rank --signoff build/signoff/ulox.sim.study --out /tmp/ranking.md

The second line needs a run at both corners, and `build/kitlib` from `make kitlib`. The kit's cells
of the study are also extracted into `build/extracted/` by `make extract` through `signoff/kit.toml`,
which `make kitlib` characterises.

## Method

Each input of each cell is driven through one full cycle for each level of the other input (the side
state), so a cell has 8 arcs: input A or B, rising or falling, with the other input at 0 or 1.

| figure | how it is measured |
|---|---|
| supply | the corner's: 1.80 V at tt_027C_1v80, 1.60 V at ss_100C_1v60 |
| input edge | straight ramp, 0 to 100 % in 50 ps (fast) or 1 ns (slow) |
| delay | input 50 % to output 50 %, into 10 fF, with fast and with slow edges |
| energy per cycle | supply voltage times the charge drawn from VPWR from the rising edge to the end of the cycle (input rises, settles 4 ns, falls, settles 4 ns); the input sources are not counted |
| energy cases | fast edges into 10 fF, fast edges with no load, slow edges into 10 fF |
| short-circuit share | energy with slow edges less energy with fast edges, both into 10 fF |
| input capacitance | charge that the input source moves over each half of a fast 10 fF cycle, over the supply; the greatest of the side states and both edges |
| leakage | operating point in each of the four input states, power delivered by VPWR and VPB |
| simulator | ngspice, print step 5 ps (it also bounds the internal step), `.option gmin=1e-15` throughout |

Before each input edge and at the end of every cycle, every output must lie within 1 % of the supply
of the rail that its function gives, or the run fails. The worst arc of a cell is the greatest of
its 8 fast delays, and its mean energy is the mean of its four fast 10 fF cycles. These two and the
mean leakage are stretch rows of `signoff/ulox.toml`, recorded in the run's `spec/values.csv`
without a limit, because the specification gives none. The other figures are read from the bench's
own output in its run folder (`spec/study/CORNER/command.log`).

## Results

The table below is from the 2-core CI run (`.ci/run`) at commit c190372, whose page is
`reports/ranking.md`. That page gives every column (the worst energy of the four cases, no-load
energy, short-circuit share and the cross-checks as well). Ratios are to the kit cell of the same
function: sky130_fd_sc_hd__xor2_1 for the XOR2 cells and sky130_fd_sc_hd__xnor2_1 for
ulox_xnor2_oai_1.

| rank | cell | area (um2) | worst arc tt (ps) | worst arc ss (ps) | energy tt (fJ) | leakage tt (pW) | leakage ss (pW) | worst arc vs kit, tt / ss | energy vs kit, tt | area vs kit |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | ulox_xnor2_oai_1 | 7.66 | 191.8 | 291.4 | 51.60 | 657 | 3384 | 0.78x / 0.82x | 0.97x | 0.88x |
| 2 | ulox_xor2_tg_1 | 9.85 | 199.8 | 304.1 | 60.68 | 1207 | 6015 | 0.79x / 0.82x | 1.11x | 1.12x |
| 3 | ulox_xor2_aoi_1 | 7.66 | 241.1 | 338.3 | 52.79 | 476 | 2631 | 0.96x / 0.92x | 0.96x | 0.88x |
| 4 | sky130_fd_sc_hd__xnor2_1 | 8.76 | 247.3 | 357.2 | 53.09 | 3.7 | 11.4 | | | |
| 5 | sky130_fd_sc_hd__xor2_1 | 8.76 | 251.5 | 369.7 | 54.88 | 2.5 | 15.0 | | | |

The worst arc is the slowest of the 8 arcs with 50 ps edges into 10 fF, and the energy is the mean
of the four cycles into 10 fF. The order is the same at both corners. The two AOI/OAI cells are 7
sites (0.88 times the kit's area), and ulox_xnor2_oai_1 is the fastest cell of the study. The
transmission-gate XOR2 is about as fast but takes 9 sites and 11 % more energy a cycle than the
kit's xor2_1. ulox_xor2_aoi_1 gains least over the kit. Its slowest arc (A rising with B = 0) waits
for the NOR2 output N to fall and then pulls Y up through two pfets in series. Every Ulox cell leaks
hundreds of times more than the kit's, as the caveats below explain.

## Cross-checks

`make ranking` compares the study with a second simulation or a hand calculation, and fails when one
misses its bound.

| check | against | bound |
|---|---|---|
| delay, every arc of every Ulox cell, and of every kit cell at ss_100C_1v60 | the cell's Liberty at input slew 0.6 times the study's edge (30 ps) and 10 fF | 5 % |
| delay with 1 ns edges, the same arcs | the same tables at 0.6 ns | 5 % |
| energy into 10 fF, every cell and case | no-load energy plus C·V² of 10 fF | 10 % |
| leakage, every state of the same cells | the Liberty's leakage_power of the same state | 5 % |
| input capacitance of the same cells | the Liberty's pin capacitance | 10 % |

The Liberty's slew index is the 20 to 80 % time, which is 0.6 times a 0 to 100 % ramp, so the tables
are read at 30 ps for the study's 50 ps edge and at 0.6 ns for its 1 ns edge. The Liberty comes from
the project's own characteriser on the same extracted netlists, by another deck: `lib/` for a Ulox
cell, and for a kit cell `build/kitlib/sky130_fd_sc_hd_ulox__ss_100C_1v60.lib` (`make kitlib`). That
file holds the block's corners, of which ss_100C_1v60 is also the study's, so at tt_027C_1v80 the
kit cells' delays, leakage and capacitance are not cross-checked.

## Caveats

The short-circuit figure is the energy of a slow cycle less that of a fast one, and it can be
negative. A negative figure means that the slow cycle drew less charge from VPWR than the fast one,
so whatever the slow edge adds while both networks conduct is smaller than what the fast edge costs
in other ways. The study does not split the two. "Power: Dynamic, Short-Circuit and Leakage"
(section "Short-Circuit Current During an Edge") found the same sign on its inverter at 1.2 V, where
1 ns edges cost 16.4 fJ against 17.2 fJ with fast edges.

The Ulox cells leak 175 to 490 times as much as the kit's. Every pfet of a Ulox cell is a
standard-Vt pfet_01v8, while the hd cells use pfet_01v8_hvt throughout ("Multi-Vt design: leakage
and Vt swapping", section "Multi-Vt Cells and Vt Swapping"), so each input state in which a Ulox
pfet is off leaks a few hundred pW at tt. The figures agree with the project's Liberty, which is
characterised on the same netlists at the same gmin. The kit's own Liberty gives far more leakage
for its cells at ss_100C_1v60 (4.69 nW for sky130_fd_sc_hd__xor2_1, against 15.0 pW on this bench in
the run of the table above). The study does not use the kit's Liberty, and it does not explain that
difference.

The input sources are not counted in the energy. Every input of these cells drives gates only, so no
load current comes from an input source. In ulox_xor2_tg_1, A drives the gates of the transmission
gates and B drives the local inverters that make the levels they pass. The gate charge that an input
source supplies is given by the bench's input capacitance figures instead.

The Ulox pfets are 0.895 um wide, because the template allows at most 1.36 um of nfet and pfet in a
column, against the kit's 1.0 um pfet_01v8_hvt. The Ulox cells have narrower pfets of a lower
threshold.

Both sides are extracted with capacitance only, which is signoff's default. signoff's documentation
(`signoff help drawn`) gives a capacitance-only extraction as 9 to 14 % faster than one with
resistance on a sky130 gate, so the absolute delays can be optimistic by about that much. The ratios
compare like with like.

The study covers drive 1 at tt_027C_1v80 and ss_100C_1v60. The supply sweep, other corners and the
drive-2 cells are not measured yet (`signoff/pending`).
