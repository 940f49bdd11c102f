.subckt us_extra A Y VDD VSS
.ends us_extra
