* us_lsdn_x1 ports
.subckt us_lsdn_x1 A Y VDD VSS
.ends us_lsdn_x1
