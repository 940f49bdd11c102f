.subckt us_noverilog A Y VDD VSS
.ends us_noverilog
