// tb_ulox_inv_1: one rising and one falling edge on A; prints every change of Y.
`timescale 1ns / 1ps
module tb_ulox_inv_1;
  reg a = 0;
  wire y;
  ulox_inv_1 dut (.A(a), .Y(y));
  always @(y) $display("Y=%b at %.3f", y, $realtime);
  initial begin
    #10 a = 1;
    #10 a = 0;
    #10 $finish;
  end
endmodule
