// ulox_xnor2_oai_1: Y = !(A ^ B), NAND2 into OAI21. Functional model.
`timescale 1ns / 1ps
`celldefine
module ulox_xnor2_oai_1 (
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
  assign Y = ~(A ^ B);
endmodule
`endcelldefine
