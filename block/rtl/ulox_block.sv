// Parity tree and equality comparator
module ulox_block (
    input  logic [7:0]  a,
    input  logic [7:0]  b,
    input  logic [15:0] d,
    output logic        eq,
    output logic        parity
);

  ulox_parity tree (
      .d     (d),
      .parity(parity)
  );

  assign eq = (a == b);

endmodule
