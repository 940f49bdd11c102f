* ports in an order unlike the cells file
.subckt us_order VSS Y A VDD
.ends us_order
