* ulox_xnor2_oai_1: Y = !(A ^ B), a NAND2 into an OAI21. Schematic source, written apart from the
* layout (never generated from it). Kit port order: inputs, VGND, VNB, VPB, VPWR, outputs.
* M = !(A & B), and Y = !((A | B) & M). In the OAI21 pull-down the M nfet sits at the ground side
* and the parallel A and B nfets at the output, joined at the inner node Q. Each input drives gates
* only.
.SUBCKT ulox_xnor2_oai_1 A B VGND VNB VPB VPWR Y
* NAND2
XMNA M A NM VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB NM B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA M A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
XMPB M B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
* OAI21 pull-down: M at the ground side, A and B in parallel to Y
XMNM Q M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB1 Y B Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA1 Y A Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* OAI21 pull-up: M alone, or B and A in series
XMPM Y M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
XMPB1 Y B PY VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
XMPA1 PY A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
.ENDS
