// Checks the clamp of the us_lsupen_x1 model under every supply state that matters.
`timescale 1ns/1ps
module tb_lsupen_clamp;
    reg a, en, vdd, vddh, vss;
    wire y;

    us_lsupen_x1 shifter (.A(a), .EN(en), .Y(y), .VDD(vdd), .VDDH(vddh), .VSS(vss));

    task check(input value, input expected, input [8*28-1:0] what);
        if (value !== expected)
            $display("FAIL %0s: %b, expected %b", what, value, expected);
        else
            $display("PASS %0s", what);
    endtask

    initial begin
        // POWERED
        vdd = 1; vddh = 1; vss = 0;
        a = 1; en = 1; #5 check(y, 1'b1, "A=1 EN=1 powered");
        en = 0; #5 check(y, 1'b0, "A=1 EN=0 powered");

        // VDD OFF
        vdd = 0;
        a = 1; en = 0; #5 check(y, 1'b0, "A=1 EN=0 VDD off");
        a = 0; #5 check(y, 1'b0, "A=0 EN=0 VDD off");
        a = 1'bx; #5 check(y, 1'b0, "A=x EN=0 VDD off");
        a = 1; en = 1; #5 check(y, 1'bx, "A=1 EN=1 VDD off");
        en = 1'bx; #5 check(y, 1'bx, "A=1 EN=x VDD off");

        // VDDH OFF OR VSS HIGH
        vdd = 1; vddh = 0; en = 0; #5 check(y, 1'bx, "A=1 EN=0 VDDH off");
        vdd = 0; #5 check(y, 1'bx, "A=1 EN=0 both off");
        vddh = 1; vss = 1; #5 check(y, 1'bx, "A=1 EN=0 VDD off VSS high");
        $display("DONE");
        $finish;
    end
endmodule
