* us_lsup_x1, extracted by Magic
.subckt us_lsup_x1 A Y VDD VDDH VSS
X0 xb an VSS VSS sg13_hv_nmos ad=0.342p pd=2.18u as=0.612p ps=4.28u w=1.8u l=0.45u pre_layout=0
X1 x xb VDDH VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.8u pre_layout=0
X2 x A VSS VSS sg13_hv_nmos ad=0.342p pd=2.18u as=0.612p ps=4.28u w=1.8u l=0.45u pre_layout=0
X3 an A VDD VDD sg13_lv_pmos ad=0.2856p pd=2.36u as=0.2856p ps=2.36u w=0.84u l=0.13u pre_layout=0
X4 VSS an xb VSS sg13_hv_nmos ad=0.612p pd=4.28u as=0.342p ps=2.18u w=1.8u l=0.45u pre_layout=0
X5 Y x VDDH VDDH sg13_hv_pmos ad=0.4896p pd=3.56u as=0.3525p ps=2.27u w=1.44u l=0.4u pre_layout=0
X6 xb x VDDH VDDH sg13_hv_pmos ad=0.102p pd=1.28u as=0.3525p ps=2.27u w=0.3u l=0.8u pre_layout=0
X7 VSS x Y VSS sg13_hv_nmos ad=0.1258p pd=1.42u as=70.3f ps=0.75u w=0.37u l=0.45u pre_layout=0
X8 an A VSS VSS sg13_lv_nmos ad=0.187p pd=1.78u as=0.187p ps=1.78u w=0.55u l=0.13u pre_layout=0
X9 Y x VSS VSS sg13_hv_nmos ad=70.3f pd=0.75u as=0.1258p ps=1.42u w=0.37u l=0.45u pre_layout=0
X10 VSS A x VSS sg13_hv_nmos ad=0.612p pd=4.28u as=0.342p ps=2.18u w=1.8u l=0.45u pre_layout=0
Cw0 A VDD 4.0225e-16
Cw1 A VDDH 2.047e-17
Cw2 A VSS 8.2713e-16
Cw3 A an 2.62e-17
Cw4 A x 1.2291e-16
Cw5 A xb 4.49e-18
Cw6 VDD VDDH 1.1294e-16
Cw7 VDD VSS 4.5594e-16
Cw8 VDD Y 2.22e-18
Cw9 VDD an 2.4798e-16
Cw10 VDD x 8.0038e-16
Cw11 VDD xb 5.0743e-16
Cw12 VDDH VSS 3.6962e-16
Cw13 VDDH Y 1.1431e-16
Cw14 VDDH an 3.7e-18
Cw15 VDDH x 5.8866e-16
Cw16 VDDH xb 3.7026e-16
Cw17 VSS Y 1.66e-16
Cw18 VSS an 7.8116e-16
Cw19 VSS x 6.7776e-16
Cw20 VSS xb 3.4529e-16
Cw21 Y x 1.3245e-16
Cw22 an xb 1.2211e-16
Cw23 x xb 1.2128e-16
.ends us_lsup_x1
