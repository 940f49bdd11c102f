.subckt us_undeclared A EN Y VDD VSS
.ends us_undeclared
