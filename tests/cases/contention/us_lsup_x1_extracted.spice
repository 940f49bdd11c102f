* us_lsup_x1 written by hand in the form that signoff extract gives, with a few coupling capacitors
.subckt us_lsup_x1 A Y VDD VDDH VSS
X0 xb an VSS VSS sg13_hv_nmos w=1.8u l=0.45u
X1 x xb VDDH VDDH sg13_hv_pmos w=0.3u l=0.8u
X2 x A VSS VSS sg13_hv_nmos w=1.8u l=0.45u
X3 an A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
X4 VSS an xb VSS sg13_hv_nmos w=1.8u l=0.45u
X5 Y x VDDH VDDH sg13_hv_pmos w=1.44u l=0.4u
X6 xb x VDDH VDDH sg13_hv_pmos w=0.3u l=0.8u
X7 VSS x Y VSS sg13_hv_nmos w=0.37u l=0.45u
X8 an A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
X9 Y x VSS VSS sg13_hv_nmos w=0.37u l=0.45u
X10 VSS A x VSS sg13_hv_nmos w=1.8u l=0.45u
Cw0 A VSS 0.8f
Cw1 A x 0.12f
Cw2 VDD x 0.8f
Cw3 VDDH x 0.6f
Cw4 VDDH xb 0.4f
Cw5 VSS an 0.8f
Cw6 VSS x 0.7f
Cw7 VSS xb 0.35f
Cw8 Y x 0.13f
Cw9 x xb 0.12f
.ends us_lsup_x1
