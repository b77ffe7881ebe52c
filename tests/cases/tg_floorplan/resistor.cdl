* an inverter with a resistor, which the search does not read
.SUBCKT odd A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
XR1 Y VGND VNB VNB sky130_fd_pr__res_generic_po w=0.33 l=1
.ENDS
