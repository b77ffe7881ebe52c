Ulox design review: cases from the second review of the plan
=============================================================

The second review read the plan and the specification; it simulated nothing. This page keeps the
cases that held for the plan, each in a few words, with what the project did about it. The first
review's findings D1 to D14 and the tests that cover them are in docs/review.md.

Case 1: nothing proves the hand-written block computes parity and equality
---------------------------------------------------------------------------

Held for the plan. ulox_block_all is a structural netlist written apart from ulox_block.sv. One
XOR2 of the parity tree swapped for an XNOR2 inverts parity for every input, yet each cell still
passes its own logic check, the routed layout still matches that netlist in LVS, and DRC and slack
do not depend on polarity. The plan (sections 10 to 12) lists no simulation or proof of the block
against its RTL.

Status: not built yet. The block does not exist. Its rule, a Yosys proof of each routed block's
netlist against ulox_block.sv that fails on a mismatch or an undecided proof, is written in
block/README.md, and the rows brief:block:central and brief:block:all of signoff/pending name it.
