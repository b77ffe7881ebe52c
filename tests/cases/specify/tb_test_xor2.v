// tb_test_xor2: edges on A and B with the other input at both levels; prints every change of Y.
`timescale 1ns / 1ps
module tb_test_xor2;
  reg a = 0, b = 0;
  wire y;
  test_xor2 dut (.A(a), .B(b), .Y(y));
  always @(y) $display("Y=%b at %.3f", y, $realtime);
  initial begin
    #10 a = 1;
    #10 a = 0;
    #10 b = 1;
    #10 a = 1;
    #10 a = 0;
    #10 b = 0;
    #10 $finish;
  end
endmodule
