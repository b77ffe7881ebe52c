// Parity tree on every row cell
//
// An inverter buffers each port. The sixteen inverted inputs keep the parity, and the tree holds
// five XNOR2 cells, so its root is the inverted parity that the output inverter restores.
module ulox_parity (
    input  [15:0] d,
    output        parity
);

  wire [15:0] dn;
  wire [7:0] l1;
  wire [3:0] l2;
  wire [1:0] l3;
  wire root;

  // Input inverters
  ulox_inv_1 in0  (.A(d[0]),  .Y(dn[0]));
  ulox_inv_1 in1  (.A(d[1]),  .Y(dn[1]));
  ulox_inv_1 in2  (.A(d[2]),  .Y(dn[2]));
  ulox_inv_1 in3  (.A(d[3]),  .Y(dn[3]));
  ulox_inv_1 in4  (.A(d[4]),  .Y(dn[4]));
  ulox_inv_1 in5  (.A(d[5]),  .Y(dn[5]));
  ulox_inv_1 in6  (.A(d[6]),  .Y(dn[6]));
  ulox_inv_1 in7  (.A(d[7]),  .Y(dn[7]));
  ulox_inv_1 in8  (.A(d[8]),  .Y(dn[8]));
  ulox_inv_1 in9  (.A(d[9]),  .Y(dn[9]));
  ulox_inv_1 in10 (.A(d[10]), .Y(dn[10]));
  ulox_inv_1 in11 (.A(d[11]), .Y(dn[11]));
  ulox_inv_1 in12 (.A(d[12]), .Y(dn[12]));
  ulox_inv_1 in13 (.A(d[13]), .Y(dn[13]));
  ulox_inv_1 in14 (.A(d[14]), .Y(dn[14]));
  ulox_inv_1 in15 (.A(d[15]), .Y(dn[15]));

  // Level 1, two XNOR2
  ulox_xor2_aoi_1  l1_0 (.A(dn[0]),  .B(dn[1]),  .Y(l1[0]));
  ulox_xor2_aoi_1  l1_1 (.A(dn[2]),  .B(dn[3]),  .Y(l1[1]));
  ulox_xor2_aoi_1  l1_2 (.A(dn[4]),  .B(dn[5]),  .Y(l1[2]));
  ulox_xnor2_oai_1 l1_3 (.A(dn[6]),  .B(dn[7]),  .Y(l1[3]));
  ulox_xnor2_oai_1 l1_4 (.A(dn[8]),  .B(dn[9]),  .Y(l1[4]));
  ulox_xor2_tg_1   l1_5 (.A(dn[10]), .B(dn[11]), .Y(l1[5]));
  ulox_xor2_tg_1   l1_6 (.A(dn[12]), .B(dn[13]), .Y(l1[6]));
  ulox_xor2_tg_1   l1_7 (.A(dn[14]), .B(dn[15]), .Y(l1[7]));

  // Level 2, one XNOR2
  ulox_xor2_aoi_1  l2_0 (.A(l1[0]), .B(l1[1]), .Y(l2[0]));
  ulox_xnor2_oai_1 l2_1 (.A(l1[2]), .B(l1[3]), .Y(l2[1]));
  ulox_xor2_tg_1   l2_2 (.A(l1[4]), .B(l1[5]), .Y(l2[2]));
  ulox_xor2_aoi_1  l2_3 (.A(l1[6]), .B(l1[7]), .Y(l2[3]));

  // Level 3, one XNOR2
  ulox_xor2_tg_1   l3_0 (.A(l2[0]), .B(l2[1]), .Y(l3[0]));
  ulox_xnor2_oai_1 l3_1 (.A(l2[2]), .B(l2[3]), .Y(l3[1]));

  // Root, the fifth XNOR2
  ulox_xnor2_oai_1 l4_0 (.A(l3[0]), .B(l3[1]), .Y(root));

  // Output inverter
  ulox_inv_1 out0 (.A(root), .Y(parity));

endmodule
