.subckt us_unlisted A Y VDD VSS
.ends us_unlisted
