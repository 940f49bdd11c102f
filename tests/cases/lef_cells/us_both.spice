.subckt us_both A Y VDD VSS
.ends us_both
