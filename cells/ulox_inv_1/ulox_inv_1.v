// ulox_inv_1: Y = !A. Functional model.
`timescale 1ns / 1ps
`celldefine
module ulox_inv_1 (
    input  A,
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
`endif
    output Y
);
  assign Y = ~A;
endmodule
`endcelldefine
