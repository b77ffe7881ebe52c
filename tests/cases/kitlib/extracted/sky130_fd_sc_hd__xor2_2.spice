* The ports of sky130_fd_sc_hd__xor2_2 in the order of its extracted netlist, with no device: the
* characteriser's deck reads only the .subckt line for a cell's ports.
.subckt sky130_fd_sc_hd__xor2_2 A B VGND VNB VPB VPWR X
.ends
