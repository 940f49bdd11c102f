* the port list has a stray comma
.subckt us_garbled A EN, Y VDD VSS
.ends us_garbled
