# Each case is clean.v with one line changed: the line at `line` must read `old` and becomes `new`.
# An empty new drops the line, and a new of two lines inserts the second after the first.

[[edit]]
name = "bus_width.v"
line = 80
old = ' assign \mon_h[0]  = mon_int;'
new = ''' assign \mon_h[0]  = mon_int;
 assign q = tx_h;'''

[[edit]]
name = "constant_on_high_pin.v"
line = 40
old = '    .EN(en_h),'
new = "    .EN(1'b1),"

[[edit]]
name = "high_joined_to_low_port.v"
line = 80
old = ' assign \mon_h[0]  = mon_int;'
new = ''' assign \mon_h[0]  = mon_int;
 assign q[1] = tx_h;'''

[[edit]]
name = "high_port_meets_nothing.v"
line = 49
old = ' us_lsdn_x1 \dn[1]  (.A(ctrl_h[1]),'
new = ' us_lsdn_x1 \dn[1]  (.A(ctrl_h[0]),'

[[edit]]
name = "kit_on_high_port.v"
line = 72
old = ' sg13g2_buf_1 out_buf1 (.A(iso1_y),'
new = ' sg13g2_buf_1 out_buf1 (.A(en_h),'

[[edit]]
name = "kit_on_shifter_output.v"
line = 72
old = ' sg13g2_buf_1 out_buf1 (.A(iso1_y),'
new = ' sg13g2_buf_1 out_buf1 (.A(mon_int),'

[[edit]]
name = "lsdn_output_on_high_port.v"
line = 50
old = '    .Y(\ctrl_l[1] ),'
new = '    .Y(tx_h),'

[[edit]]
name = "no_endmodule.v"
line = 81
old = 'endmodule'
new = ""

[[edit]]
name = "unclosed_instance.v"
line = 75
old = '    .VSS(VSS));'
new = '    .VSS(VSS)'

[[edit]]
name = "undeclared_net.v"
line = 34
old = ' us_lsup_x1 up0 (.A(clk_buf),'
new = ' us_lsup_x1 up0 (.A(clk_bfu),'

[[edit]]
name = "unknown_cell.v"
line = 72
old = ' sg13g2_buf_1 out_buf1 (.A(iso1_y),'
new = ' nokit_buf_1 out_buf1 (.A(iso1_y),'

[[edit]]
name = "unknown_kit_cell.v"
line = 72
old = ' sg13g2_buf_1 out_buf1 (.A(iso1_y),'
new = ' sg13g2_buf_9 out_buf1 (.A(iso1_y),'

[[edit]]
name = "unknown_pin.v"
line = 34
old = ' us_lsup_x1 up0 (.A(clk_buf),'
new = ' us_lsup_x1 up0 (.D(clk_buf),'

[[edit]]
name = "vddh_on_kit_cell.v"
line = 32
old = '    .VDD(VDD),'
new = '    .VDD(VDDH),'
