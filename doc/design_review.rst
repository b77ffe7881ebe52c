Ulox design review table
========================

This table answers every finding of the Ulox design reviews: the first round (D1 to D14), the
second review of the plan (case 1), the third round (D15 and D16), the fourth round (D17 to D22), the fifth round (D23 to
D27) and the sixth round (D28 to D31), followed by one fault that the plan's own trial block found
and one gap in the documents that a later probe found (D32). Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. A row that is not built yet names the issue or the step of the
plan's order of work (Ulox architecture, section 14) that builds it, and the rows of signoff/pending
that stay open until then.

Severity is judged by what the fault would do if it were left in. High means that it would fail
sign-off or CI, or let a wrong design sign off. Medium means a wrong figure, a goal that passes what
it should not, or a slower run, where no check would fail. No finding was judged low.

First round
-----------

Three reviewers read the specification and a draft of the plan, each hunting one kind of failure.
They also checked fault F1 as defined and found it caught: the input-rising half draws only
short-circuit charge, so dE comes out near 0 fJ, far below the 29.16 fJ minimum.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - Yosys and ABC map all 15 parity XORs to the cheapest XOR2, the tree needs no inverter, and
       the RTL has no constant, so no tie cell is placed. signoff's routed check ("uses every row
       cell as it is now drawn") fails on every run.
     - high: fails signoff's routed check
     - The signed-off block is ulox_block_all, a structural netlist of the same function that
       instantiates every row cell at least once, kept through the flow with dont_touch. The
       synthesised family blocks serve the study only.
     - In part: block/ulox_block_all.v (issue 16) instantiates each of today's row cells, and
       block/flow/keep.tcl marks its instances dont_touch. In ``make block`` and ``signoff run
       signoff/ulox.toml`` at commit 6c9f42a the routed check passed every item (the uses of the
       five cells, LVS, DRC in Magic and KLayout). ulox_buf_2 and the tie cells join the netlist
       when they are drawn (plan step 8), and ``brief:block:all`` stays open until the kind-block
       sign-off of the all variant.
   * - D2
     - Staged from sky130hd, floorplan.tcl looks up TIEHI and TIELO cells, global_place runs
       buffer_ports, resize.tcl always runs repair_design, and config.mk names hd buffers. None
       of these cells exists before ulox_buf_2 and the ties.
     - high: the central block cannot be built
     - SKIP_REPAIR_TIE_FANOUT=1, DONT_BUFFER_PORTS=1, SKIP_INCREMENTAL_REPAIR=1,
       ABC_DRIVER_CELL=ulox_inv_1, and a short script of the block's own in place of the resize
       step until ulox_buf_2 exists. The block's report names the steps left out.
     - block/all.mk sets these, with REMOVE_ABC_BUFFERS=1 in place of the floorplan's timing
       repair (RSZ-0022, no buffers found), and the staged flow scripts run the no-op
       block/flow/resize.tcl and cts.tcl. block/README.md names each step left out. ``make
       block`` at commit 6c9f42a routed with 0 violations in 58 s on 8 cores.
   * - D3
     - The draft's 2-core budget summed to 61 min, and the study ran 4 to 8 times: in
       ``make study``, as signoff's bench at two corners, and again in each F1 fault entry.
     - high: CI must end within 60 minutes
     - The inverter case is its own bench of seconds, used by the spec rows and F1. The study
       runs once, inside signoff, with 10 min of margin on 2 cores.
     - In part: .ci/run and ``make test`` print the time of each step. The inverter bench
       (issue 8) runs 8 transients in one ngspice session, about 6 s a corner, and the two F1
       entries re-run only it (signoff's faults check took 9 s for both). The study (issue 19)
       runs once a corner inside ``signoff run signoff/ulox.toml``, 12 transients and 4
       operating points for five cells in one ngspice session of 8.7 to 8.8 CPU s (the run of
       tests/fixtures/study), and ``make ranking`` reads that run instead of simulating again.
   * - D4
     - netgen 1.5.321 with sky130A_setup.tcl on a TG XOR2: A and B swapped on the .subckt line
       only gives "Circuits match uniquely", because pins match by name.
     - high: F3 would not be caught, which fails signoff's faults check
     - F3 is two entries: the literal .subckt-line swap, and an exchange of A and B on every
       element line, which moves the select onto the data input and fails LVS. If signoff does
       not catch the literal one, it stays listed with what signoff reported.
     - Not built yet: issue 9, "ulox_xor2_tg_1, the transmission-gate XOR2" (plan step 4).
       ``brief:fault:swap_tg_ab_subckt_line`` and ``brief:fault:swap_tg_ab_element_lines``
       stay open.
   * - D5
     - OpenROAD's ``tapcell -distance D`` places in-row taps 2 D apart (in an ORFS gcd run,
       ``-distance 14`` gave 27.6 um). A "2 x 15 um" spacing passed as D leaves 25 um of row
       with no tap, against the kit's latch-up distance of 15 um (LU.2).
     - high: LU.2 fails in the block's DRC
     - D is half the in-row pitch: LU.2 less half a tap, rounded down to whole um, so
       D = 14 um. tapcell rounds D down to 30 sites of 0.46 um, so the placed in-row taps stand
       27.6 um apart. The template page derives both numbers.
     - tests/test_tap_distance.py. ``make platform`` writes the distance into tapcell.tcl from
       the template (tests/test_platform.py). In ``make block`` at commit 6c9f42a tapcell placed
       one tap in each R0 row, 13.8 um from the core's left edge (block/README.md). The check of
       the placed taps before routing (``signoff run --early``) comes with the kind-block
       sign-off (issue 17).
   * - D6
     - An operating point at tt 27 C: an inverter with A = 0 leaks 1.85 pA at the default gmin
       and 0.047 pA at gmin 1e-15, and the kit's xor2_1 (A = 1, B = 0) 8.39 pA against 0.39 pA.
     - high: Liberty leakage would disagree with signoff's comparison at gmin 1e-15, and the
       study would rank the simulator
     - Leakage at gmin 1e-15, with a test that 1e-15 and 1e-16 agree within 10% in one state.
       signoff's [spice] options carry the same gmin.
     - Built in issue 7. ``tests/test_char_sim.py::test_leakage_at_gmin_1e15_within_10_percent_of_1e16``
       runs the inverter with A = 0 at 1e-15 and 1e-16 (3.5% apart) and at 1e-12 (40 times
       higher). The decks set ``.option gmin=1e-15``; signoff's arcs check compares leakage at
       1e-15, and its run of ``make test`` passes for ulox_inv_1 at both corners. The study
       bench sets the same gmin, and ``make ranking`` requires every state's leakage of every
       Ulox cell within 5 % of the Liberty (issue 19; 0.02 % at most in the run of
       tests/fixtures/study).
   * - D7
     - The kit's xor2_1 at ss 100 C, 0.9 V and 10 fF needs about 9 ns to settle. A 5 ns
       half-cycle cuts the energy short, and a failed measure voids the ss session.
     - high: the study bench fails in signoff at ss
     - Half-cycles scale with the supply (at least 15 ns at 0.9 V), and before each edge the
       bench requires every output within 1% of a rail, failing the run otherwise.
     - In part: the inverter bench (issue 8) requires the output within 1% of a rail before
       each edge and at the end of the cycle and fails otherwise;
       ``tests/test_inverter_bench.py::test_output_off_its_rail_before_an_edge_fails`` covers
       it. The study bench (issue 19) checks every output of every cell the same way before both
       edges and at the end of each cycle (tests/test_study_bench.py, cases 0.9 % and 1.1 % off
       at each point). The scaled half-cycles belong to the supply sweep, which is not built
       yet, ``brief:study:edp_sweep``.
   * - D8
     - With OMP_NUM_THREADS=1 a 200-inverter transient still ran 2 threads, and
       ``set num_threads=1`` in .spiceinit gave 1. A 2-worker pool would run 4 threads on
       2 cores.
     - medium: a slower CI run, with no wrong figure
     - Every run folder gets a .spiceinit with ``set num_threads=1``.
     - Built in issue 7. ``ulox/char/run.py`` writes the .spiceinit into every run folder, and
       ``make lib`` runs one ngspice a worker in a pool of ``nproc`` workers.
   * - D9
     - 2,940 transients, with 6.9 s of model loading a process. A 49-point loop takes 67 s at a
       1 ps step (62 CPU-min in all), and a 10 ps step moves delays by up to 1.4 ps, 70% of the
       2 ps tolerance.
     - high: CI would overrun 60 minutes
     - One deck a cell and corner, looping over the grid at a 5 ps step (about 17 CPU-min), and
       a test that compares one point with a 1 ps run.
     - Built in issue 7. ``tests/test_char_sim.py::test_5ps_step_within_half_a_ps_of_1ps``
       compares one inverter grid point at 5 ps and 1 ps; the delays differ by 0.02 ps. The
       library's four decks take about 10 to 15 CPU s each, most of it loading the models.
   * - D10
     - A 5 x 5 Liberty built in CI against a committed 7 x 7 one fails "committed views equal to
       rebuilt ones", and committing the 5 x 5 ships the shrunk grid.
     - high: fails signoff's rebuilt check
     - Grids are fixed parts of the product. Time comes from step and deck size, or from moving
       the family blocks to ``make blocks``.
     - Built in issue 7. The grids are constants of ``ulox/char/model.py`` with no option to
       narrow them in ``make lib``; ``tests/test_char_deck.py`` holds their size and ends, and
       signoff's rebuilt check holds the committed Liberty equal to the one CI builds.
   * - D11
     - Poly extends 0.13 um past diffusion (poly.8) and the poly ends of flipped rows face each
       other (poly.2, 0.21 um), so diffusion sits 0.235 um from each edge. The draft's
       Wn = 0.50 um and Wp = 1.0 um overflow by 0.14 um.
     - high: the cells would fail DRC
     - The template derives the 0.235 um clearance and an n/p gap of 0.595 um (licon.9 adds
       0.045 um to the plan's 0.55 um), so Wn + Wp <= 1.315 um. The library takes
       Wn = 0.42 um and Wp = 0.895 um.
     - tests/test_template.py, the template page, and signoff's drc of ulox_inv_1 and ulox_tap
       in every ``make test``.
   * - D12
     - The locked maximum of 8.7584 um2 equals 8 sites x 0.46 x 2.38 um exactly, so an 8-site
       cell "smaller than the kit's" would pass.
     - medium: a goal passes a cell that it should not
     - max = 7.664 um2: 7 sites (7.6636 um2) pass and 8 fail.
     - The locked goal rows, judged by signoff's goals in every run. The four XOR2 and XNOR2
       rows stay open (``ulox:goals:*``) until those cells are drawn.
   * - D13
     - 0.46 um sites and 0.34 um met1 x tracks share a position once in 17 placements, so "a
       point of the 0.34 um grid in x" holds in one placement only.
     - medium: pin access depends on the placement, and no check fails before the block routes
     - Pins are li1 stripes centred on x = 0.23 + 0.46 i that span at least two horizontal
       tracks (y = 0.17 + 0.34 k), which line up in every row.
     - tests/test_layout.py (every pin stripe of the drawn cells) and the template page.
   * - D14
     - At ss 100 C the kit's inv_1 gives dE = 32.58 fJ at 1.8 V but 25.71 fJ at the corner's
       1.6 V, under the 29.16 fJ minimum.
     - high: the locked spec rows fail at ss
     - The inverter bench sets 1.8 V and 1.2 V itself at every corner, and the locked limits say
       so.
     - Built in issue 8: ``ulox/study/inverter.py`` sets 1.8 V and 1.2 V on VPWR and VPB at
       every corner. In ``signoff run signoff/ulox.toml --only spec,faults`` at commit 2196e92,
       ulox_inv_1 gives dE = 32.56 fJ at ss 100 C and 1.8 V, and both rows pass at both
       corners (doc/inverter.md).

Second review
-------------

The second review read the plan and the specification and simulated nothing. One case held.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - case 1
     - ulox_block_all is a structural netlist written apart from the RTL. One XOR2 of the parity
       tree swapped for an XNOR2 inverts parity for every input, yet each cell passes its own
       logic check, the routed layout matches that netlist in LVS, and DRC and slack do not
       depend on polarity.
     - high: a wrong block would sign off
     - The final routed netlist of each block is proved equal to its RTL, ignoring only
       constant spare outputs. A mismatch or an undecided proof fails. block/README.md states
       the rule, and signoff's rtl check makes the proof in the kind-block sign-off.
     - The central block: signoff's rtl check proved the all variant's final netlist, built
       from ulox_block_all.v, equal to ulox_parity.sv (issue 17). ulox_block_all against
       ulox_block waits for plan step 8, and ``brief:block:all`` stays open.

Third round
-----------

One reviewer read the plan as fixed after the first landing and the template page as built, and
hunted faults across the characteriser, the inverter bench, the XOR cells and the central block. It
also checked that a cut AOI21 inner node fails logic as well as LVS, and found the CI budget with
four block runs at about 49 min on 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D15
     - In the 0.595 um gap a contact pad leaves 0.14 um below it and 0.185 um above it, so no
       poly passes it. A gate column split at one x must jog both halves to pads, and the jogs
       lie 0.145 um apart where poly.2 needs 0.21 um. With shared columns only, the best TG XOR2
       is 3.71 um (9 sites). With two half-columns joined in the contact row, four arrangements
       fit at 3.19 um, 0.03 um inside 7 sites before wiring.
     - high: the TG cells could not be drawn DRC clean, or would miss the locked 7-site goal
     - Half-columns replace split poly in the generator, and the template page states that no
       poly passes a pad. ulox_xor2_tg_1 is drawn before the AOI cells. A miss of the 7-site
       goal stays listed with its measured area, and the limit is not changed.
     - In part, issue 9. The generator draws half-columns, poly joins and diffusion breaks, and
       doc/template.md states that no poly passes a pad. ``tests/test_tg_floorplan.py``
       reproduces 3.71 um and 3.19 um with the floor-plan search of doc/tg-floorplan.md. Neither
       7-site plan wires in li1 and met1, nor do the four 8-site plans worked through, so
       ulox_xor2_tg_1 is drawn in 9 sites with full
       columns and passes drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and
       rebuilt in ``signoff run signoff/ulox.toml`` at commit affb2ec.
       ``ulox:goals:ulox_xor2_tg_1.area_um2`` stays open with its area, 9.8532 um2. Issue 10:
       ulox_xor2_aoi_1 and ulox_xnor2_oai_1 are 7 sites each (7.6636 um2, both goals pass in the
       same run). Both put the inner-signal transistor at the supply side, and both place in
       2.75 um but need the seventh site to wire. The schematic runs of both orders are in
       doc/cells/ulox_xor2_aoi_1.md (``python -m ulox.study.pullup_order`` at commit bd37a5a)
       and doc/cells/ulox_xnor2_oai_1.md.
   * - D16
     - The first block holds the parity tree alone, because no AND cell exists yet, but
       ulox_block.sv also has a, b and eq. The equivalence proof then fails by the plan's own
       rule.
     - high: the central block's proof fails
     - The parity tree is its own module, ulox_parity, and the central block is proved against
       it. ulox_block adds the comparator once ulox_nand2_1 and ulox_nor2_1 exist.
     - block/rtl/ulox_parity.sv and block/rtl/ulox_block.sv (issue 16), and the library's
       block is ulox_parity. signoff's rtl and equiv checks proved the final netlists of the all
       and kit variants equal to ulox_parity.sv in ``signoff run signoff/block.toml`` (issue 17),
       and ``brief:block:central`` was closed.

Fourth round
------------

One reviewer read the specification and the plan once the five central cells were drawn, with the
block signed off by signoff's kind block for each family. It ran Yosys and ABC on the parity RTL
with each family's cells, routed ulox_parity on the stock sky130hd platform and ran a whole
kind-block sign-off of it, tried the lock with added pending rows, and loaded the Liberty files in
OpenSTA. A trial of the block flow on a platform staged from sky130hd added D22.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D17
     - After ``synth -flatten`` ulox_parity is 10 $_XNOR_ and 5 $_XOR_ cells. ``abc -liberty``
       with the aoi or tg family finds no AND2, NAND2 or buffer and fails, and so do the kit's
       xor2_1, xnor2_1 and inv_1 alone. ORFS always runs ABC.
     - high: no family block can be synthesised
     - Each family maps $_XOR_, $_XNOR_ and $_NOT_ onto its cells with a techmap file of the
       block's, and ORFS takes that netlist through SYNTH_NETLIST_FILES. ABC is tried again once
       ulox_nand2_1 and ulox_nor2_1 exist.
     - block/map/map.tcl maps the RTL after ``synth -flatten`` with block/map/aoi.v or tg.v, and
       block/aoi.mk and tg.mk hand the netlist to the flow (issue 18). tests/test_block_map.py
       requires that each map gives the family's cells alone, an inverter at every port, and a
       failure when a gate is left unmapped or a map, or the design, is missing or garbled. The
       faults swap_aoi_map and swap_tg_map of signoff/block/aoi.toml and tg.toml must fail
       signoff's rtl check, and both were caught in ``make test``. Both families were signed off
       with crossings as the only open item.
   * - D18
     - A kind-block run of ulox_parity with a virtual clock stops in the crossings check with
       "no clock of the SDC reaches a register". An error fails the run.
     - high: no block can sign off
     - The block's crossings item stands in signoff/pending with a reason that starts with
       'tool:', and a check of the project's own stands in: the final netlist holds no
       sequential cell. The row blocks a release until signoff serves a combinational block.
     - ``block:crossings`` in signoff/pending, with the error as signoff printed it for both
       variants (issue 17). ``make registers`` (ulox/registers.py) reads each variant's
       6_final.v with its Liberty and fails on a flip-flop or latch. tests/test_registers.py
       holds a netlist with one sky130_fd_sc_hd__dfxtp_1 and one with a dlxtp_1, which must
       fail.
   * - D19
     - The locked pending list held ``ulox:*`` and ``brief:*`` only, so a row such as
       ``block-aoi:electrical:port_buffers`` failed the lock, and with it every run.
     - high: every block run fails the lock
     - The locked list gains ``block:*``, which the project narrows as it does ``ulox:*``. The
       block puts ulox_inv_1 at every port, which signoff counts as a port buffer.
     - The lock part is in place: signoff/block.limits.toml was copied in with the locked list
       (commit 3cb228d), and ``signoff lock`` gave LOCK PASS. block/ulox_block_all.v puts
       ulox_inv_1 at each of its 17 ports (issue 16), and signoff's electrical check passed on
       them in the all variant's kind-block sign-off (issue 17). The family maps put one at each
       port through block/map/ports.v, and electrical passed on the aoi and tg variants too
       (issue 18).
   * - D20
     - An ODB whose block is ulox_block_all, checked against the top ulox_parity, fails
       placement, routing, timing, DRC, LVS and power ("the layout is of ulox_block_all, and
       the design's top is ulox_parity").
     - high: the library's block fails every layout check
     - The structural netlist's module takes the RTL top's name (ulox_parity, later
       ulox_block). ulox_block_all names only its file and run folder.
     - block/ulox_block_all.v's module is ulox_parity (issue 16). signoff's routed check read
       its final ODB and GDS at commit 6c9f42a and passed. The placement, routing, timing, DRC,
       LVS and power checks of kind block read the same layout and passed (issue 17).
   * - D21
     - OpenSTA with lib/ulox__tt_027C_1v80.lib alone stops with "Error 453:
       'sky130_fd_sc_hd__buf_4' not found". A Ulox driver fails the kit variant in the same way.
     - high: no variant can be timed
     - The locked driver is the kit's sky130_fd_sc_hd__buf_2, and each Ulox variant loads the
       kit's Liberty of the same corner as extra_lib.
     - signoff/block.limits.toml names sky130_fd_sc_hd__buf_2 (commit 3cb228d), and
       signoff/block/all.toml gives the kit's Liberty of each corner as extra_lib. The slack,
       corners and electrical checks passed at ss_100C_1v60, tt_025C_1v80 and ff_n40C_1v95 in
       the all variant's sign-off (issue 17).
   * - D22
     - Placed at all 17 met1 offsets in four orientations, ulox_xnor2_oai_1's Y and
       ulox_xor2_tg_1's B have no access point (DRT-0073) in any. Every on-grid mcon landing on
       them lies within m1.2 of the cells' own met1. signoff's cell checks never place a cell,
       so all five cells passed them.
     - high: every block that uses either cell stops at pin access
     - Both cells are redrawn with reachable pins. ``make pin-access`` places every row cell at
       each met1 offset in four orientations and runs OpenROAD's pin_access, and ``make test``
       runs it after ``lef``. The generator refuses a pin whose net keeps no mcon landing at
       m1.2 from other nets' met1.
     - ``make pin-access`` (ulox/pin_access.py), with tests/test_pin_access.py on the LEF of
       both cells as committed at a50fb1b, which must fail on Y and on B. The generator's rule
       is tested in tests/test_pin_landing.py, on a probe just inside and just past m1.2 and on
       both descriptions as they were at a50fb1b. ulox_xnor2_oai_1 was rewired in 7 sites
       (commit 7f68414) and ulox_xor2_tg_1 in 9 (commit f87fbb8), their widths before. In
       ``make test`` at commit b2aa10f the sweep reached every signal pin of the four row cells
       in 3 s, and signoff's cell checks, rebuilt and faults passed.

Fifth round
-----------

One reviewer read the specification and the plan for the support cells, ulox_nand2_1 and
ulox_nor2_1, the full block of each family with ABC, the TG XNOR2, the drive-2 cells, the supply
sweep, other corners and datasheets. It ran Yosys with the flow's ABC script on ulox_block with kit
cells standing in for the Ulox ones, ran the flow on stock sky130hd with the like-for-like kit set,
characterised the kit's xor2_1 and xor2_2 with the plan's deck, and read signoff's rebuilt and logic
behaviour.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D23
     - The Ulox platform loads the kit's Liberty for the locked driver cell, and the flow hands it
       to ABC. With dont_use on the TG cells alone, ulox_block mapped partly onto the kit's
       nand4_1, nor2_1 and xor2_1.
     - high: a Ulox family would be timed partly on kit cells
     - Each Ulox family's DONT_USE_CELLS also holds sky130_fd_sc_hd__*, and reports/block.md
       fails a Ulox variant whose netlist holds a kit cell.
     - block/ulox.mk sets the glob for every Ulox variant (issues 16 and 18). ``make report``
       (ulox/block_report.py) counts the cells of each variant's final netlist and fails when a
       variant other than kit and kit_own holds a sky130_fd_sc_hd__ cell. tests/test_block_report.py plants
       one in a copy of the all variant's netlist, which must fail. No variant holds one in the
       runs of issue 18. ABC maps no Ulox family yet, so the glob is tried again with
       ulox_nand2_1 and ulox_nor2_1 (issue 23).
   * - D24
     - A drive-2 deck takes 2.2 times the CPU time of a drive-1 deck, and with tt_025C_1v80 and
       ff_n40C_1v95 in signoff/ulox.toml a spec row that names no corner runs at all four.
     - medium: CI on 2 cores would overrun its budget
     - The budget is recounted from measured decks, and the study's rows name tt_027C_1v80 and
       ss_100C_1v60.
     - In part: ``make lib`` now characterises the five drawn cells at four corners, and the
       inverter bench runs at all four (issue 17). The closing note of issue 17 gives the CI
       times on 2 and 8 cores. The study's stretch rows in signoff/ulox.toml name tt_027C_1v80
       and ss_100C_1v60, and its transients use the characteriser's 5 ps step (issue 19).
   * - D25
     - The flow on stock sky130hd with the like-for-like set mapped ulox_block onto xnor2_2 as
       well, a drive that neither family has.
     - medium: the reference would use a cell no family can match
     - xnor2_2 leaves the kit set, and reports/block.md counts each function and drive per
       variant.
     - In part: ``make platform`` writes the kit variant's dont-use list from the kit's Liberty
       with every cell but inv_1, buf_2, nand2_1, nor2_1, xor2_1, xor2_2, xnor2_1, conb_1 and
       the flow's own (ulox/platform.py, tested in tests/test_platform.py). The kit variant of
       ulox_parity mapped to 14 xnor2_1 and 1 xor2_1 (issue 17). reports/block.md gives the
       count of each cell, and so of each function and drive, in every variant's final netlist
       (issue 18).
   * - D26
     - With sf and fs Liberty written to build/lib, signoff's rebuilt check found two committed
       files and four built.
     - high: ``make test`` fails after ``make corners``
     - ``make corners`` writes to build/corners/, and ``make datasheets`` reads the committed
       corners by name.
     - Not built yet: ``make corners`` (the issue after the study), under
       ``brief:study:other_corners``.
   * - D27
     - The study's 50 ps edge is 0 to 100 %, while the Liberty table is indexed by the 20 to
       80 % time. Read at 50 ps, the kit's xor2_1 tables gave delays 2.6 to 7.6 % longer.
     - medium: a right delay fails the cross-check
     - The cross-check reads the table at 0.6 times the 0 to 100 % edge, and its test plants
       the 50 ps reading on a falling arc.
     - Built in issue 19: ``make ranking`` (ulox/study/rank.py) reads each Ulox cell's Liberty
       at 0.6 times the study's edge and holds all 8 delays within 5 %.
       tests/test_study_rank.py::test_liberty_read_at_the_full_edge reads at 50 ps instead: at
       tt_027C_1v80 five arcs then miss 5 % (the farthest -6.71 %, ulox_xor2_tg_1 A fall with
       B = 0, a falling output), and the test requires the miss. At ss_100C_1v60 no arc misses
       (-4.71 % at most), so that corner alone would not catch the wrong reading.

Sixth round
-----------

A probe characterised the kit's xor2_1, xnor2_1 and buf_2, extracted by ``signoff extract``, with the
project's characteriser at tt_025C_1v80 and ss_100C_1v60, and timed the kit variant's routed block
with them. One reviewer read the plan's change (like for like) against the whole plan and signoff's
help.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D28
     - The block's ratios to the kit mix two characterisations. On the same extracted netlists the
       kit's ss_100C_1v60 tables are 4 to 17 % slower than the project's characteriser, and the
       kit variant's worst setup slack at ss_100C_1v60 is 0.748 ns with the kit's Liberty and
       0.977 ns with the project's.
     - medium: the all variant's lead over the kit reads 0.81x of the kit's arrival instead of
       0.92x
     - ``make kitlib`` characterises the like-for-like kit set with the library's characteriser;
       variant kit_own signs off the kit variant's layout with it; the Ulox variants take the
       driver cell from it; reports/block.md ranks every family against kit_own, with the kit
       variant's slack beside and the Liberty of each run.
     - Built in issue 29. In the CI run on 2 cores at 61c9e18, kit_own's worst setup slack at
       ss_100C_1v60 is 0.977 ns and the kit variant's 0.748 ns, and the all variant's arrival is
       0.92x of kit_own's there (block/README.md, Results). ``make ranking`` holds the 8 delays
       of the kit's xor2_1 and xnor2_1 in build/kitlib at ss_100C_1v60 within 5 % of the study's
       bench (0.57 % at most at 50 ps), and tests/test_study_rank.py halves one kit cell's
       cell_rise tables in a copy, which must miss. tests/test_block_report.py checks the ratios
       against the arrivals of the fixtures' setup.rpt, and fails a kit_own of another layout or
       of the kit's Liberty.
   * - D29
     - With the kitlib step, the 2-core budget of CI no longer closed, and moving the kit block
       out of CI would delete the layout that kit_own signs off.
     - high: CI on 2 cores would overrun, or kit_own would fail on a missing file
     - The budget is recounted from measured runs; deck size is the first lever, and the kit
       block stays in CI.
     - The CI run on 2 cores (``taskset -c 0,1``) at 61c9e18 took 28 min 38 s, against the
       plan's budget of about 46 min, with 31 min of margin against 60. In it ``make kitlib``
       took 340 s (584 CPU s for 21 decks), ``make lib`` 288 s, the kit_own sign-off 67 s. The
       kit block stays in CI. On 8 cores, at 8478b85, CI took 19 min 1 s and ``make kitlib``
       154 s.
   * - D30
     - kit_own has no flow, but the Makefile had one list of families for flows, the register
       check and the sign-offs; and build/kitlib had no step in ``make test``.
     - high: ``make blocks`` would call the flow with a configuration that does not exist, or
       ``make signoff`` would never sign kit_own off
     - FAMILIES drives the flows and ``make registers``; VARIANTS (the families and kit_own)
       drives the sign-offs and ``make report``; ``kitlib`` follows ``lib`` in ``make test``.
     - The Makefile (issue 29). tests/test_char_kit.py: a kit cell that the kit's CDL lacks, a
       corner that the library cannot characterise and a file of build/kitlib read under
       another corner's name each fail ``python -m ulox.char kit``, naming it; the block
       configurations read build/kitlib at the block's three corners. A kit cell that
       build/kitlib lacks makes signoff's kit_own run fail by itself; the kit variant's netlist
       holds only buf_2, xor2_1 and xnor2_1, which build/kitlib has.
   * - D31
     - Step 8d of the plan still named the kit's xnor2_2, which the kit configuration does not
       hold after D25.
     - medium: a drive-2 study listing it would find no extracted netlist
     - The drive-2 study names the kit's xor2_2 alone.
     - signoff/kit.toml holds xor2_2 and no xnor2_2, and
       tests/test_char_kit.py::test_kit_cells_are_the_like_for_like_set_with_arcs requires it.
       The drive-2 study itself is not built yet (step 8d of the plan's order of work).

Tap implants at the rails
-------------------------

A trial block of 640 ulox_inv_1, filled with ulox_tap (Ulox architecture, section 10), was clean in
Magic's rules, but the kit's KLayout deck found 72 nsdm and psdm markers where a tap and a row cell
sit diagonally across a rail.

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - tap corner
     - A tap and a row cell diagonally across VGND or VPWR meet on different implants, and the
       KLayout deck reports nsdm and psdm markers at the corner.
     - high: the routed block's DRC fails
     - The tap keeps the row's own implant along each rail (nsdm along VGND, psdm along VPWR),
       and every cell's nsdm and psdm reach 0.19 um (half of nsd.2) past the rails.
     - ``make tap-corner``: signoff's DRC of an array that puts ulox_tap and ulox_inv_1
       diagonally across both rails (tests/cases/tap_corner/).

Slow silicon when cold
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 15 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D32
     - The README did not say that no characterised corner covers slow silicon at -40 C, which
       is slower than ss_100C_1v60.
     - medium: a cold design may miss timing
     - The README's Characterisation section says so (issue 37).
     - No bench runs there.
