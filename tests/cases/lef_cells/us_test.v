// AND gate model for the LEF build tests.
module us_test (A, EN, Y);
  input A, EN; // both at VDD level
  output Y;
`ifdef USE_POWER_PINS
  inout VDD, VDDH, VSS;
`endif
  /* the clamp is not modelled
     here */
  assign Y = A & EN;
endmodule
