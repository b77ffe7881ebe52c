// AOI family: NOR2 into AOI21 for XOR2, NAND2 into OAI21 for XNOR2
module \$_XOR_ (input A, B, output Y);
  ulox_xor2_aoi_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_XNOR_ (input A, B, output Y);
  ulox_xnor2_oai_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
  ulox_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
