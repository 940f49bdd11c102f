// A bus port beside an escaped scalar whose name looks like one of its bits
module pd_names (a,
    ctrl_h,
    q,
    y_h,
    VDDH);
 input a;
 input VDDH;
 input [1:0] ctrl_h;
 output [1:0] q;
 output [2:1] y_h;

 wire \ctrl_h[1] ;
 wire [1:0] low;
 wire [0:1] up_y;

 sg13g2_buf_1 \in.buf  (.A(a),
    .X(\ctrl_h[1] ));
 us_lsup_x1 \up[0]  (.A(\ctrl_h[1] ),
    .Y(up_y[0]),
    .VDDH(VDDH));
 us_lsup_x1 \up[1]  (.A(\ctrl_h[1] ),
    .Y(up_y[1]),
    .VDDH(VDDH));
 us_lsdn_x1 \dn[0]  (.A(ctrl_h[0]),
    .Y(low[0]));
 us_lsdn_x1 \dn[1]  (.A(ctrl_h[1]),
    .Y(low[1]));
 /* y_h[2] is up_y[1] and y_h[1] is up_y[0] */
 assign y_h = {up_y[1], up_y[0]};
 assign q[1:0] = low;
endmodule
