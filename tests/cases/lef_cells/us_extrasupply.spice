.subckt us_extrasupply A Y VDD VSS
.ends us_extrasupply
