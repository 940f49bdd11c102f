.subckt us_baddecl A EN Y VDD VSS
.ends us_baddecl
