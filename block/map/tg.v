// TG family: transmission-gate XOR2, and an inverter after it for XNOR2
module \$_XOR_ (input A, B, output Y);
  ulox_xor2_tg_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_XNOR_ (input A, B, output Y);
  wire x;
  ulox_xor2_tg_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(x));
  ulox_inv_1 inv (.A(x), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
  ulox_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
