* ulox_inv_1: Y = !A. Schematic source, written apart from the layout (never generated from it).
* Kit port order: inputs, VGND, VNB, VPB, VPWR, outputs. VNB is the substrate and VPB the nwell;
* the cell is tapless, so the level above joins them to VGND and VPWR through ulox_tap.
.SUBCKT ulox_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
.ENDS
