module pd_strap (a,
    y_h);
 input a;
 output y_h;

 wire a_buf;
 wire vddh_strap;

 sg13g2_buf_1 in_buf (.A(a),
    .X(a_buf));
 us_lsup_x1 up0 (.A(a_buf),
    .Y(y_h),
    .VDDH(vddh_strap));
 sg13g2_tiehi tie (.L_HI(vddh_strap));
endmodule
