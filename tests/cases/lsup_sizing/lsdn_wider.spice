* us_lsdn_x1: Y = A, from a VDDH-level input to a VDD-level output
.subckt us_lsdn_x1 A Y VDD VSS
* thick input inverter on VDD
XMN1 ab A VSS VSS sg13_hv_nmos w=0.72u l=0.45u ng=2
XMP1 ab A VDD VDD sg13_hv_pmos w=1.4u l=0.45u ng=2
* output inverter
XMN2 Y ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XMP2 Y ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends us_lsdn_x1
