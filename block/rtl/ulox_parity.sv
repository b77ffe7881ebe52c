// Parity tree
module ulox_parity (
    input  logic [15:0] d,
    output logic        parity
);

  assign parity = ^d;

endmodule
