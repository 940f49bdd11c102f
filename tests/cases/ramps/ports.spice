* Port lists of the central cells with logic, for plans that run no ngspice
.subckt us_isolo_x1 A EN Y VDD VSS
.ends us_isolo_x1
.subckt us_lsdn_x1 A Y VDD VSS
.ends us_lsdn_x1
.subckt us_lsup_x1 A Y VDD VDDH VSS
.ends us_lsup_x1
.subckt us_lsupen_x1 A EN Y VDD VDDH VSS
.ends us_lsupen_x1
