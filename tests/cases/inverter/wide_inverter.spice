* Inverter of 1.0 um nfet_01v8 and 2.0 um pfet_01v8 with no drain or source areas
.subckt ulox_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
.ends ulox_inv_1
