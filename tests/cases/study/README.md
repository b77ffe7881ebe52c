# Study bench cases

These inputs were written for tests/test_study_bench.py and tests/test_study_cells.py as they stand.
None of them comes from a tool run.

| File | Contents |
| --- | --- |
| `two_cells.spice` | Port lists, with no devices, of `study_xor2` (output Y), `study_xnor2` (output X, on a continuation line), `study_no_vnb` (VNB missing) and `study_extra_port` (an extra input C) |
| `op_two_cells.txt` | An operating point as wrdata writes it, with the supply currents of the two placed cells of `two_cells.spice` (sources `v0_*` and `v1_*`) |
| `op_no_column.txt` | The same without the column `i(v1_vpb)` |
| `op_garbled.txt` | The same with `i(v1_vpwr)` reading `-2.0000000e-1O` (a letter O in the exponent) |
| `op_two_rows.txt` | The same with its data row given twice |
| `kit_cells.lib` | Liberty cells laid out as the kit's are: an XOR2 with the function `(A&!B) \| (!A&B)` on X, a cell with no function, a cell with a garbled function, and a cell whose output has only a `power_down_function` |

The leakage the tests expect from `op_two_cells.txt` at 1.8 V is 91.8 pW for cell 0 (50 pA from VPWR
and 1 pA from VPB) and 358.2 pW for cell 1 (200 pA from VPWR, less 1 pA into VPB). The ground
currents count for nothing, since their rails are at 0 V.

The waveforms of the bench tests are not kept as files. `synthetic_run` in the test builds each
one from piecewise-linear corners as it runs.
