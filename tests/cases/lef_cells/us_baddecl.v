// Model with a declaration that is missing its comma.
module us_baddecl (A, EN, Y);
  input A EN;
  output Y;
endmodule
