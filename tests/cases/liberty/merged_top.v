module merged_top (a, en, y);
  input a, en;
  output y;
  wire buffered, high, low;

  sg13g2_buf_1 b0 (.A(a), .X(buffered));
  us_lsup_x1 u1 (.A(buffered), .Y(high));
  us_lsdn_x1 u2 (.A(high), .Y(low));
  us_isolo_x1 u3 (.A(low), .EN(en), .Y(y));
endmodule
