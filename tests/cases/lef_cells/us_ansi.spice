.subckt us_ansi A A_N Y VDD VSS
.ends us_ansi
