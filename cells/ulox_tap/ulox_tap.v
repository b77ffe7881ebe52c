// ulox_tap: well tap. No logic; only the supply ports when power pins are used.
`timescale 1ns / 1ps
`celldefine
module ulox_tap (
`ifdef USE_POWER_PINS
    inout VGND,
    inout VPWR
`endif
);
endmodule
`endcelldefine
