// Routed test block that uses each central cell between sg13g2_stdcell flops and gates.
module rowtest_central (
    input  clk,
    input  rst_n,
    input  iso_en,
    input  hv_in,      // 3.3 V
    input  hv_en,      // 3.3 V
    output hv_toggle,  // 3.3 V
    output hv_sample   // 3.3 V
);

    wire rst_n_buffered;
    wire iso_en_buffered;
    wire lv_in;
    wire lv_in_isolated;
    wire sample_q;
    wire toggle_q;
    wire toggle_d;

    // 1.2 V PORT BUFFERS
    // CTS buffers clk at the port.
    sg13g2_buf_1 rst_n_buffer (.A(rst_n), .X(rst_n_buffered));
    sg13g2_buf_1 iso_en_buffer (.A(iso_en), .X(iso_en_buffered));

    // 3.3 V INPUT DOWN TO A FLOP
    us_lsdn_x1 hv_in_shifter (.A(hv_in), .Y(lv_in));
    us_isolo_x1 hv_in_isolator (.A(lv_in), .EN(iso_en_buffered), .Y(lv_in_isolated));

    sg13g2_dfrbp_1 sample_reg (
        .CLK(clk), .RESET_B(rst_n_buffered), .D(lv_in_isolated),
        .Q(sample_q), .Q_N()
    );

    // TOGGLE WHILE THE SAMPLE IS HIGH
    sg13g2_nand2_1 toggle_gate (.A(sample_q), .B(toggle_q), .Y(toggle_d));

    sg13g2_dfrbp_1 toggle_reg (
        .CLK(clk), .RESET_B(rst_n_buffered), .D(toggle_d),
        .Q(toggle_q), .Q_N()
    );

    // FLOPS UP TO 3.3 V
    us_lsup_x1 toggle_shifter (.A(toggle_q), .Y(hv_toggle));
    us_lsupen_x1 sample_shifter (.A(sample_q), .EN(hv_en), .Y(hv_sample));

    // FILLER
    us_fill_dh filler ();

endmodule
