// clean.v after read_verilog, link_design and write_verilog -include_pwr_gnd in OpenROAD 26Q2
module pd_clean (VDD,
    VDDH,
    VSS,
    clk,
    en_h,
    iso_en,
    \mon_h[0] ,
    tx_h,
    ctrl_h,
    q);
 inout VDD;
 inout VDDH;
 inout VSS;
 input clk;
 input en_h;
 input iso_en;
 output \mon_h[0] ;
 output tx_h;
 input [1:0] ctrl_h;
 output [1:0] q;

 wire clk_buf;
 wire \ctrl_l[0] ;
 wire \ctrl_l[1] ;
 wire data_l;
 wire iso0_y;
 wire iso1_y;
 wire mon_int;

 sg13g2_fill_2 FILLER_0_0 ();
 us_lsdn_x1 \dn[0]  (.A(ctrl_h[0]),
    .Y(\ctrl_l[0] ),
    .VDD(VDD),
    .VSS(VSS));
 us_lsdn_x1 \dn[1]  (.A(ctrl_h[1]),
    .Y(\ctrl_l[1] ),
    .VDD(VDD),
    .VSS(VSS));
 us_fill_dh fill0 (.VDD(VDD),
    .VSS(VSS));
 sg13g2_buf_1 in_buf (.A(clk),
    .X(clk_buf));
 us_isolo_x1 iso0 (.A(\ctrl_l[0] ),
    .EN(iso_en),
    .Y(iso0_y),
    .VDD(VDD),
    .VSS(VSS));
 us_isolo_x1 iso1 (.A(\ctrl_l[1] ),
    .EN(iso_en),
    .Y(iso1_y),
    .VDD(VDD),
    .VSS(VSS));
 sg13g2_xor2_1 mix (.B(iso1_y),
    .A(iso0_y),
    .X(data_l));
 sg13g2_buf_1 out_buf0 (.A(iso0_y),
    .X(q[0]));
 sg13g2_buf_1 out_buf1 (.A(iso1_y),
    .X(q[1]));
 us_lsup_x1 up0 (.A(clk_buf),
    .Y(mon_int),
    .VDD(VDD),
    .VDDH(VDDH),
    .VSS(VSS));
 us_lsupen_x1 upen0 (.A(data_l),
    .EN(en_h),
    .Y(tx_h),
    .VDD(VDD),
    .VDDH(VDDH),
    .VSS(VSS));
 assign \mon_h[0]  = mon_int;
endmodule
