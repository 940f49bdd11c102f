// Model with a port that the netlist lacks.
module us_extra (A, EN, Y);
  input A;
  input EN;
  output Y;
endmodule
