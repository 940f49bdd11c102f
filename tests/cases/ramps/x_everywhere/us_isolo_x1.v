// us_isolo_x1 with an output that is X everywhere.
module us_isolo_x1 (input A, input EN, output Y, input VDD, input VSS);
    assign Y = 1'bx;
endmodule
