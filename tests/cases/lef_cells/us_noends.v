// Buffer model for the LEF build tests.
module us_noends (
  input wire A,
  output Y
);
  assign Y = A;
endmodule
