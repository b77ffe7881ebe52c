* Port lists of the study bench tests, no devices
.subckt study_xor2 A B VGND VNB VPB VPWR Y
.ends
.subckt study_xnor2 A B VGND VNB VPB
+ VPWR X
.ends
.subckt study_no_vnb A B VGND VPB VPWR Y
.ends
.subckt study_extra_port A B C VGND VNB VPB VPWR Y
.ends
.end
