* ulox_xor2_aoi_1: Y = A ^ B as a NOR2 feeding an AOI21. Schematic source, written apart from the
* layout (never generated from it). Kit port order: inputs, VGND, VNB, VPB, VPWR, outputs.
* N = !(A | B), and Y = !((A & B) | N). The AOI21 pull-up puts the N pfet at the supply side, so
* its inner node P lies between that pfet and the parallel A and B pfets. M and Q are the inner
* nodes of the NOR2 pull-up and the AOI21 pull-down. Each input drives gates only.
.SUBCKT ulox_xor2_aoi_1 A B VGND VNB VPB VPWR Y
* NOR2
XMNA0 N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB0 N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA0 M A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
XMPB0 N B M VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
* AOI21 pull-down
XMNN Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA1 Y A Q VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB1 Q B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* AOI21 pull-up, N pfet at the supply side
XMPN P N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
XMPA1 Y A P VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
XMPB1 Y B P VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
.ENDS
