* ulox_xnor2_oai_1 with the other OAI21 pull-down order: the parallel A and B nfets at the ground
* side and the M nfet at the output, joined at Q. Every other device is as in the cell's own CDL.
* It is the second netlist of the pull-down order comparison on the cell's page.
.SUBCKT ulox_xnor2_oai_1 A B VGND VNB VPB VPWR Y
* NAND2
XMNA M A NM VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB NM B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA M A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
XMPB M B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
* OAI21 pull-down: A and B in parallel at the ground side, M to Y
XMNB1 Q B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA1 Q A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNM Y M Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* OAI21 pull-up: M alone, or B and A in series
XMPM Y M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
XMPB1 Y B PY VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
XMPA1 PY A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
.ENDS
