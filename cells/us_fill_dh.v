// Double-height filler with well ties and no logic.
`timescale 1ns/1ps
`celldefine
module us_fill_dh (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine
