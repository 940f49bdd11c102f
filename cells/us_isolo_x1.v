// Isolation cell that clamps Y low while EN is low.
`timescale 1ns/1ps
`celldefine
module us_isolo_x1 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS,
`endif
    input A,
    input EN,
    output Y
);
    and (Y, A, EN);
endmodule
`endcelldefine
