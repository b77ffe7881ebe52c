module ends (a,
    y);
 input a;
 output y;

 sky130_fd_sc_hd__inv_1 _1_ (.A(a),
    .Y(y));
 ulox_endcap PHY_EDGE_ROW_0_Left_0 ();
 ulox_endcap PHY_EDGE_ROW_0_Right_1 ();
endmodule
