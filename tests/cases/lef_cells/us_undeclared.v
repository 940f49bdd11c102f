// Model that leaves EN undeclared.
module us_undeclared (A, EN, Y);
  input A;
  output Y;
endmodule
