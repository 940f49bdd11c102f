* Hand-written us_lsupen_x1 for the contention tests: the balanced us_lsup_x1 core, the first inverter
* from xb, an EN inverter and a NOR2 of yb and enb on VDDH. The sizes after the core are for this test only.
.subckt us_lsupen_x1 A EN Y VDD VDDH VSS
XMN3 an A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XMP3 an A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMN1 x A VSS VSS sg13_hv_nmos w=5.4u l=0.45u ng=3
XMN2 xb an VSS VSS sg13_hv_nmos w=5.4u l=0.45u ng=3
XMP1 x xb VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u ng=1
XMP2 xb x VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u ng=1
XMN4 yb xb VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2
XMP4 yb xb VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
XMN5 enb EN VSS VSS sg13_hv_nmos w=0.37u l=0.45u ng=1
XMP5 enb EN VDDH VDDH sg13_hv_pmos w=0.74u l=0.4u ng=1
XMN7 Y yb VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=2
XMN6 Y enb VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=2
XMP6 nor enb VDDH VDDH sg13_hv_pmos w=2.88u l=0.4u ng=2
XMP7 Y yb nor VDDH sg13_hv_pmos w=2.88u l=0.4u ng=2
.ends us_lsupen_x1
