.subckt us_noends A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
