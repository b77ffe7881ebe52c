// AOI family map without its XOR2, which leaves the $_XOR_ gates unmapped
module \$_XNOR_ (input A, B, output Y);
  ulox_xnor2_oai_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
  ulox_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
