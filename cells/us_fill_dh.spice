* us_fill_dh: double-height filler with substrate and NWell ties
.subckt us_fill_dh VDD VSS
.ends us_fill_dh
