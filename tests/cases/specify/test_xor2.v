// test_xor2: Y = A ^ B. Functional model of the two-input cell of the specify tests.
`timescale 1ns / 1ps
`celldefine
module test_xor2 (
    input  A,
    input  B,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Y
);
  assign Y = A ^ B;
endmodule
`endcelldefine
