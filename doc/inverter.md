# Inverter energy bench

The inverter bench checks the energy accounting that the study applies to every XOR2 and XNOR2
topology. It reproduces the inverter case of "Power: Dynamic, Short-Circuit and Leakage" (sections
"Dynamic Energy: C·V² per Cycle" and "Short-Circuit Current During an Edge") on the extracted
ulox_inv_1. signoff runs it as the [[bench]] `inverter` at every corner of `signoff/ulox.toml` (the
two locked corners, tt_027C_1v80 and ss_100C_1v60, and the added tt_025C_1v80 and ff_n40C_1v95),
and the locked spec rows `inv_dE_1v8` and `inv_dE_1v2` are read from it.

## How the bench works

`ulox/study/inverter.py` writes one ngspice deck that includes signoff's header (the corner's
models and temperature) and the netlist of `signoff extract`. The corner sets the models and the
temperature, but the bench sets its own supplies of 1.8 V and 1.2 V, whatever the corner's vdd.

Each run is one full input cycle. The input rises at 0.5 ns, the output is given 5 ns to settle
after the end of the edge, the input falls, and the output is given the same time again. Before each
input edge and at the end of the cycle, the output must be within 1 % of the supply of its rail;
otherwise the bench fails. The energy of a cycle is the supply voltage times the charge drawn from
the cell's VPWR source over the whole cycle. The input has a source of its own, which is not counted.
The print step is 1 ps.

| run | load | input edges (0 to 100 %) |
|---|---|---|
| E(10 fF) | 10 fF | 50 ps |
| E(20 fF) | 20 fF | 50 ps |
| E(no load) | none | 50 ps |
| E(10 fF, 1 ns) | 10 fF | 1 ns |

Each run is made at both supplies. The bench prints these figures for each supply, with the unit in
the name:

| figure | meaning | bound |
|---|---|---|
| `inv_dE_1v8_fJ`, `inv_dE_1v2_fJ` | E(20 fF) - E(10 fF) | within 10 % of C·V² of 10 fF (spec rows) |
| `inv_E_10fF_*_fJ`, `inv_E_20fF_*_fJ` | energy per cycle into the load | none |
| `inv_E_noload_*_fJ` | the share of the cell's own capacitance | none |
| `inv_E_10fF_1ns_*_fJ` | energy per cycle with 1 ns edges | none |
| `inv_short_circuit_*_fJ` | E(10 fF, 1 ns) - E(10 fF) | none |
| `pub_*_fJ` | the document's published values | none |

## Results

The figures below come from a whole `signoff run signoff/ulox.toml` at commit c6ff52a
(build/signoff/ulox/spec/inverter/CORNER/command.log). The tt 27 C and ss 100 C figures are the same
as those of `signoff run signoff/ulox.toml --only spec,faults` at commit 2196e92. All energies are in
fJ.

| figure at 1.8 V | published | tt 27 C | ss 100 C | tt 25 C | ff -40 C |
|---|---|---|---|---|---|
| dE (spec row) | | 32.58 | 32.56 | 32.58 | 32.61 |
| C·V² of 10 fF | 32.4 | | | | |
| E(10 fF) | 38.3 | 37.93 | 38.28 | 37.93 | 37.57 |
| E(20 fF) | | 70.52 | 70.84 | 70.51 | 70.18 |
| E(no load) | 3.9 | 4.29 | 4.64 | 4.29 | 3.98 |
| E(10 fF, 1 ns) | 43.3 | 38.76 | 39.16 | 38.68 | 38.39 |
| short-circuit share | 4.9 | 0.83 | 0.88 | 0.75 | 0.82 |

| figure at 1.2 V | published | tt 27 C | ss 100 C | tt 25 C | ff -40 C |
|---|---|---|---|---|---|
| dE (spec row) | | 14.42 | 14.42 | 14.42 | 14.42 |
| C·V² of 10 fF | 14.4 | | | | |
| E(10 fF) | 17.2 | 16.88 | 17.04 | 16.88 | 16.71 |
| E(20 fF) | | 31.30 | 31.46 | 31.30 | 31.13 |
| E(no load) | 1.9 | 2.16 | 2.31 | 2.16 | 2.02 |
| E(10 fF, 1 ns) | 16.4 | 16.51 | 16.64 | 16.51 | 16.40 |
| short-circuit share | -0.8 | -0.37 | -0.40 | -0.36 | -0.31 |

Both spec rows pass at all four corners, with dE within 0.7 % of C·V². The no-load energy of
ulox_inv_1 is higher than the published one because the extracted netlist holds its drain junctions
and wiring, which the document's netlists leave out.

The short-circuit share of ulox_inv_1 is about a sixth of the published one. The document does not
give its inverter's sizes, so the bench was run on three inverter netlists written for the test, with no drain areas
(0.42/0.895, 0.65/1.0 and 1.0/2.0 um of nfet_01v8/pfet_01v8). The 1.0/2.0 um inverter gives all six
published energies within 0.5 %, its short-circuit share of 4.92 fJ included, so the difference comes
from the size of ulox_inv_1's transistors against the 10 fF load, not from the accounting.
`tests/test_inverter_bench.py` holds that case within 3 % of each published value. At 1.2 V the two
transistors hardly conduct together, and slow edges cost slightly less than fast ones, as the
document also reports.

## Fault F1

`tests/faults/rising_half.patch` makes the bench integrate the charge over the input-rising half of
the cycle only. In that half the output falls and the supply takes back the pfet's own charge, so dE
comes out near 0 fJ. signoff plants it twice, once for each spec row:

| fault | fails | dE with the fault, tt 27 C |
|---|---|---|
| rising_half_1v8 | spec:inv_dE_1v8 | 0.084 fJ |
| rising_half_1v2 | spec:inv_dE_1v2 | 0.009 fJ |

## Cross-checks

`tests/test_inverter_bench.py` runs the bench on the test's own inverter netlist
(tests/cases/char/inverter.spice) beside a characteriser deck of the same netlist at the bench's
edges and loads. The characteriser's rise plus fall internal energy, plus C·V² of the load, is the
second simulation of each figure.

| figure at tt 27 C, 1.8 V | bench | characteriser | test bound |
|---|---|---|---|
| E(10 fF) | 35.36 fJ | 35.37 fJ | 5 % |
| E(no load) | 1.73 fJ | 1.74 fJ | 10 % |
| short-circuit share | 1.16 fJ | 1.15 fJ | same sign, 25 % |

These values were printed by `pytest -s tests/test_inverter_bench.py` at commit 910720d, which also
printed the six energies of the 1.0/2.0 um inverter quoted above.
