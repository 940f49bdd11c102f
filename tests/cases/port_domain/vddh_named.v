module pd_named (a,
    y_h,
    VDDH);
 input a;
 output y_h;
 inout VDDH;

 wire a_buf;

 sg13g2_buf_1 in_buf (.A(a),
    .X(a_buf));
 us_lsup_x1 up0 (.A(a_buf),
    .Y(y_h));
 sg13g2_inv_1 stray (.A(VDDH),
    .Y());
endmodule
