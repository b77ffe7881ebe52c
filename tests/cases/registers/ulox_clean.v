module ulox_parity4 (parity,
    d);
 output parity;
 input [3:0] d;

 wire [3:0] dn;
 wire [1:0] l1;
 wire root;

 ulox_inv_1 in0 (.A(d[0]),
    .Y(dn[0]));
 ulox_inv_1 in1 (.A(d[1]),
    .Y(dn[1]));
 ulox_inv_1 in2 (.A(d[2]),
    .Y(dn[2]));
 ulox_inv_1 in3 (.A(d[3]),
    .Y(dn[3]));
 ulox_xor2_aoi_1 l1_0 (.A(dn[0]),
    .B(dn[1]),
    .Y(l1[0]));
 ulox_xor2_tg_1 l1_1 (.A(dn[2]),
    .B(dn[3]),
    .Y(l1[1]));
 ulox_xnor2_oai_1 l2_0 (.A(l1[0]),
    .B(l1[1]),
    .Y(root));
 ulox_inv_1 out0 (.A(root),
    .Y(parity));
 ulox_tap FILLER_0_0 ();
 ulox_tap FILLER_0_1 ();
 ulox_tap TAP_TAPCELL_ROW_0_2 ();
endmodule
