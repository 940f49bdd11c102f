`timescale 1ns/1ps
module tb_function;
    reg a, en;
    wire up, down, isolated;
    integer index;

    us_lsup_x1 shifter_up (.A(a), .Y(up));
    us_lsdn_x1 shifter_down (.A(a), .Y(down));
    us_isolo_x1 isolator (.A(a), .EN(en), .Y(isolated));
    us_fill_dh filler ();

    initial begin
        for (index = 0; index < 4; index = index + 1) begin
            {a, en} = index;
            #5;
            if (up !== a || down !== a || isolated !== (a & en))
                $display("FAIL A=%b EN=%b: up %b, down %b, isolated %b", a, en, up, down, isolated);
            else
                $display("PASS A=%b EN=%b", a, en);
        end
        $display("DONE");
        $finish;
    end
endmodule
