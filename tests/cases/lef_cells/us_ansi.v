// Buffer model with an ANSI header for the LEF build tests.
module us_ansi (
  input wire A, A_N,
  output Y
);
  assign Y = A;
endmodule
