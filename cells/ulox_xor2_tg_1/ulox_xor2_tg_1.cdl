* ulox_xor2_tg_1: Y = A ^ B with two transmission gates. Schematic source, written apart from the
* layout (never generated from it). Kit port order: inputs, VGND, VNB, VPB, VPWR, outputs.
* A and B are structurally unequal: A selects (it and its inverse AN drive the transmission-gate
* controls), while B is the data (it drives only the local inverters that make BN and BT). Each
* input drives gates only. The gate passes BT = B while A is 0 and BN = !B while A is 1.
.SUBCKT ulox_xor2_tg_1 A B VGND VNB VPB VPWR Y
* Inverter on A
XMNA AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
* Inverter on B
XMNB BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPB BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
* Second inverter, the buffered true B
XMNT BT BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT BT BN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
* Transmission gate passing BT while A is 0
XMN0 Y AN BT VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 Y A BT VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
* Transmission gate passing BN while A is 1
XMN1 Y A BN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y AN BN VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
.ENDS
