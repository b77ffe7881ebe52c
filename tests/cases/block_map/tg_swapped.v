// Deliberate test bug: the TG family's map with the inverter on the XOR2 instead of the XNOR2.
// Every gate of the mapped netlist gives the complement of its function, and signoff's rtl check
// must find the block unequal to its RTL (fault swap_tg_map of signoff/block/tg.toml).
module \$_XOR_ (input A, B, output Y);
  wire x;
  ulox_xor2_tg_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(x));
  ulox_inv_1 inv (.A(x), .Y(Y));
endmodule

module \$_XNOR_ (input A, B, output Y);
  ulox_xor2_tg_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
  ulox_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
