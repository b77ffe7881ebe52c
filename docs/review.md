# Review table: the first design review's findings D1 to D14

One row for each finding of the Ulox design review, first round. Each names the test or run that
covers it now, or "not built yet" with the step of the plan's order of work (Ulox architecture,
section 14) that builds it. Step 1 is this landing: the template, ulox_inv_1 and ulox_tap.
The second review's cases are in doc/design_review.rst.

| id | finding, in short | covered by | status |
|---|---|---|---|
| D1 | the routed block can't contain every row cell | the structural block ulox_block_all; signoff's routed check | not built yet (step 5 for the parity tree, step 7 for ulox_block_all); ulox:routed:run and brief:block:all in signoff/pending |
| D2 | the central block can't pass ORFS without a buffer or tie cell | the block's flow settings and its own resize script | not built yet (step 5) |
| D3 | CI overruns 60 minutes | .ci/run and `make test` print each step's time | in part: step times are printed; the study and fault budget come with steps 2 to 6 |
| D4 | F3 as drafted is not caught by LVS | the two [[fault]] entries swap_tg_ab | not built yet (step 4); brief:fault:swap_tg_ab_* in signoff/pending |
| D5 | the tap spacing passed to tapcell doubles | tests/test_tap_distance.py (D = 14 um, in-row pitch 28 um, against a hand calculation); docs/template.md | built: the template derives D; the block's check of placed taps comes with step 5 |
| D6 | leakage figures measure ngspice's gmin | the gmin pair test and signoff's [spice] gmin | not built yet (step 2); brief:study:leakage_gmin |
| D7 | the 0.9 V end of the sweep can void the ss session | the study bench's scaled half-cycles and its settle check | not built yet (step 6); brief:study:edp_sweep |
| D8 | ngspice ignores OMP_NUM_THREADS | a .spiceinit with `set num_threads=1` in each run folder | not built yet (step 2): the project runs no ngspice of its own yet |
| D9 | characterisation a point at a time is too slow | one deck a cell and corner at a 5 ps step; the 1 ps comparison test | not built yet (step 2) |
| D10 | shrinking the grid in CI breaks rebuilt | fixed 7 x 7 grids and signoff's rebuilt | not built yet (step 2); rebuilt already judges the committed LEF |
| D11 | Wn + Wp can total only 1.36 um | tests/test_template.py; docs/template.md | built: the template derives 0.235 um from each edge and an n/p gap of 0.595 um (licon.9 adds 0.045 um to the plan's 0.55 um), so Wn + Wp <= 1.315 um: Wn = 0.42 um, Wp = 0.895 um |
| D12 | the locked area goal allowed a cell equal to the kit's | the locked [[goal]] rows (max 7.664 um2) in signoff/ulox.limits.toml, judged by signoff's goals | goals run in every `signoff run`; the four XOR2/XNOR2 rows are open until those cells are drawn (ulox:goals:* in signoff/pending) |
| D13 | pins on an x grid that placement doesn't keep | tests/test_layout.py (every pin stripe centred on x = 0.23 + 0.46 i, over two or more tracks y = 0.17 + 0.34 k); docs/template.md | built for ulox_inv_1 |
| D14 | the inverter rows fail at ss if the bench uses the corner's supply | the inverter bench sets 1.8 V and 1.2 V itself | not built yet (step 2); ulox:spec:inv_dE_* in signoff/pending |
