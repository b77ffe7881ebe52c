module parity4 (y,
    d,
    y_copy);
 output y;
 input [3:0] d;
 output y_copy;

 wire \pair[0] ;
 wire \pair[1] ;
 wire [1:0] dn;
 wire root;

 sky130_fd_sc_hd__xor2_1 \l1.x0$_XOR_  (.A(d[0]),
    .B(d[1]),
    .X(\pair[0] ));
 sky130_fd_sc_hd__xor2_1 \l1.x1$_XOR_  (.A(d[2]),
    .B(d[3]) ?,
    .X(\pair[1] ));
 sky130_fd_sc_hd__inv_1 _05_ (.A(\pair[0] ),
    .Y(dn[0]));
 sky130_fd_sc_hd__inv_1 _06_ (.A(\pair[1] ),
    .Y(dn[1]));
 sky130_fd_sc_hd__xor2_1 _07_ (.A(dn[0]),
    .B(dn[1]),
    .X(root));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_1_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_12 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_3 ();
 sky130_fd_sc_hd__fill_8 FILLER_1_0 ();
 assign y = root;
 assign y_copy = root;
endmodule
