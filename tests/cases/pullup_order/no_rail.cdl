* AOI21 pull-up whose inner node P reaches Y but never VPWR, for the swap's refusal
.SUBCKT probe_aoi21 A B N VGND VNB VPB VPWR Y
XMPN P N Y VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
XMPA Y A P VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
XMNN Y N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
