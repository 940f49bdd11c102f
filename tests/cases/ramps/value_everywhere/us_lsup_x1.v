// us_lsup_x1 that ignores its supplies.
module us_lsup_x1 (input A, output Y, input VDD, input VDDH, input VSS);
    assign Y = A;
endmodule
