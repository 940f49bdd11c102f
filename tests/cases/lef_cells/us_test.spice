* abstract writer test cell, ports in pin order
.subckt us_test A EN Y VDD VDDH
+ VSS
XN1 Y A EN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends us_test
