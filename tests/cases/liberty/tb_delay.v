`timescale 1ns/1ps
module tb_delay;
    reg a;
    wire y;

    us_lsup_x1 shifter (.A(a), .Y(y));

    always @(posedge y) $display("RISE %.3f", $realtime - 10.0);
    always @(negedge y) if ($realtime > 15.0) $display("FALL %.3f", $realtime - 20.0);

    initial begin
        a = 0;
        #10 a = 1;
        #10 a = 0;
        #10 $display("DONE");
        $finish;
    end
endmodule
