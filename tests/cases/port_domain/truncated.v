module pd_clean (VDD,
    VDDH,
    VSS,
    clk,
    en_h,
    iso_en,
    tx_h,
    \mon_h[0] ,
    ctrl_h,
    q);
 inout VDD;
 inout VDDH;
 inout VSS;
 input clk;
 input en_h;
 input iso_en;
 output tx_h;
 output \mon_h[0] ;
 input [1:0] ctrl_h;
 output [1:0] q;

 wire clk_buf;
 wire data_l;
 wire mon_int;
 wire \ctrl_l[0] ;
 wire \ctrl_l[1] ;
 wire iso0_y;
 wire iso1_y;

 sg13g2_buf_1 in_buf (.A(clk),
    .X(clk_buf),
    .VDD(VDD),
    .VSS(VSS));
 us_lsup_x1 up0 (.A(clk_buf),
    .Y(mon_int),
    .VDD(VDD),
    .VDDH(VDDH),
    .VSS(VSS));
 us_lsupen_x1 upen0 (.A(data_l),
    .EN(en_h),
