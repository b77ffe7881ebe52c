// Port inverters
//
// Each port bit gets a ulox_inv_1 as its port buffer, and a $_NOT_ beside it restores the polarity.
// synth then folds that $_NOT_ into the XOR2 and XNOR2 gates of the logic.
module \$__ULOX_IN (input A, output Y);
  wire n;
  ulox_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(n));
  assign Y = ~n;
endmodule

module \$__ULOX_OUT (input A, output Y);
  ulox_inv_1 _TECHMAP_REPLACE_ (.A(~A), .Y(Y));
endmodule
