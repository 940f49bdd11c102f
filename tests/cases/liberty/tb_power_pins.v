`timescale 1ns/1ps
module tb_power_pins;
    reg a, en, vdd, vddh, vss;
    wire up, isolated;

    us_lsup_x1 shifter (.A(a), .Y(up), .VDD(vdd), .VDDH(vddh), .VSS(vss));
    us_isolo_x1 isolator (.A(a), .EN(en), .Y(isolated), .VDD(vdd), .VSS(vss));

    task check(input value, input expected, input [8*24-1:0] what);
        if (value !== expected)
            $display("FAIL %0s: %b, expected %b", what, value, expected);
        else
            $display("PASS %0s", what);
    endtask

    initial begin
        // POWERED
        vdd = 1; vddh = 1; vss = 0; en = 1;
        a = 0; #5 check(up, 1'b0, "up A=0 powered");
        a = 1; #5 check(up, 1'b1, "up A=1 powered");
        check(isolated, 1'b1, "iso A=1 EN=1 powered");
        en = 0; #5 check(isolated, 1'b0, "iso A=1 EN=0 powered");

        // VDDH OFF
        vddh = 0;
        a = 0; #5 check(up, 1'bx, "up A=0 VDDH off");
        a = 1; #5 check(up, 1'bx, "up A=1 VDDH off");
        vddh = 1'bz; #5 check(up, 1'bx, "up A=1 VDDH open");
        vddh = 1; #5 check(up, 1'b1, "up A=1 VDDH back");

        // VDD OFF, VSS HIGH
        vdd = 0; #5 check(up, 1'bx, "up A=1 VDD off");
        check(isolated, 1'bx, "iso VDD off");
        vdd = 1; vss = 1; #5 check(up, 1'bx, "up A=1 VSS high");
        vss = 0; #5 check(up, 1'b1, "up A=1 VSS back");
        $display("DONE");
        $finish;
    end
endmodule
