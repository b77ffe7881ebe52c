module top2 (a,
    b,
    y);
 input a;
 input b;
 output [1:0] y;

 wire net1;

 \XOR_PAIR_unused_X[0]  _10_ (.A(a),
    .B(b),
    .\Y[0] (net1));
 sky130_fd_sc_hd__inv_1 _11_ (.A(net1),
    .Y(y[0]));
 sky130_fd_sc_hd__conb_1 _12_ (.HI(y[1]));
endmodule
module \XOR_PAIR_unused_X[0]  (A,
    B,
    \Y[0] );
 input A;
 input B;
 output \Y[0] ;

 wire x;

 sky130_fd_sc_hd__xor2_1 _1_ (.A(A),
    .B(B),
    .X(x));
 sky130_fd_sc_hd__dfxtp_1 _2_ (.CLK(A),
    .D(x),
    .Q(\Y[0] ));
endmodule
