* us_isolo_x1: Y = A & EN, clamps Y low while EN is low
.subckt us_isolo_x1 A EN Y VDD VSS
* NAND2
XMN1 mid A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMN2 z EN mid VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP1 z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XMP2 z EN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* output inverter
XMN3 Y z VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP3 Y z VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends us_isolo_x1
