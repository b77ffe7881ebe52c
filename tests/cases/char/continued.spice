* a .subckt line with a continuation line
.subckt two_line A B VGND VNB
+ VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends two_line
