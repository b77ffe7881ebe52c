# The block (not built yet)

Nothing here is built yet. The block is planned in the Ulox architecture, section 10, and its rows
stand in signoff/pending under brief:block. This page holds the rules that the block must keep
when it is built, where they go beyond the plan.

- The RTL is block/rtl/ulox_parity.sv, the 16-bit parity tree (ports d[15:0], parity), and
  block/rtl/ulox_block.sv, that tree and an 8-bit equality comparator, combinational, with ports
  a[7:0], b[7:0], d[15:0], eq, parity.
- The signed-off block ulox_block_all is a structural netlist written apart from the RTL, so its
  function is not implied by its cells' own checks. Each routed block (the central parity tree,
  ulox_block_all and the aoi, tg and kit family blocks) is proved equal to ulox_block.sv (the
  central tree, which has no AND cell yet, to ulox_parity.sv; Ulox design review, third round, D16)
  with Yosys, using the cells' Verilog functions and ignoring
  only the constant spare outputs that tie cells drive. A mismatch fails, and so does a proof that
  does not finish within its step limit. (Second review of the plan, case 1; doc/design_review.rst.)
- In-row taps come from OpenROAD's `tapcell -distance D` with D from the template (doc/template.md),
  and the placed taps are checked before routing (`signoff run ... --early`).
