* The ports of sky130_fd_sc_hd__buf_2 in the order of its extracted netlist, with no device: the
* characteriser's deck reads only the .subckt line for a cell's ports.
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
