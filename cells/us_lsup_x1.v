// Level shifter from the VDD domain up to the VDDH domain.
`timescale 1ns/1ps
`celldefine
module us_lsup_x1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VDDH,
    inout VSS,
`endif
    input A,
    output Y
);
    buf (Y, A);
endmodule
`endcelldefine
