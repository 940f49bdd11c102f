// Level shifter from the VDDH domain down to the VDD domain.
`timescale 1ns/1ps
`celldefine
module us_lsdn_x1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    output Y
);
    buf (Y, A);
endmodule
`endcelldefine
