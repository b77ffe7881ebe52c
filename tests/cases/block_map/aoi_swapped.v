// Deliberate test bug: the AOI family's map with its XOR2 and XNOR2 cells exchanged.
// Every gate of the mapped netlist gives the complement of its function, and signoff's rtl check
// must find the block unequal to its RTL (fault swap_aoi_map of signoff/block/aoi.toml).
module \$_XOR_ (input A, B, output Y);
  ulox_xnor2_oai_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_XNOR_ (input A, B, output Y);
  ulox_xor2_aoi_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
  ulox_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
