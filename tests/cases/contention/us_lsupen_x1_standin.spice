* Stand-in for us_lsupen_x1 until its own netlist is merged: the us_lsup_x1 core, an EN inverter
* and a NOR2 of x and enb on VDDH. The sizes of the last two stages are for this test only.
.subckt us_lsupen_x1 A EN Y VDD VDDH VSS
XMN3 an A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XMP3 an A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XMN1 x A VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=2
XMN2 xb an VSS VSS sg13_hv_nmos w=3.6u l=0.45u ng=2
XMP1 x xb VDDH VDDH sg13_hv_pmos w=0.3u l=0.8u ng=1
XMP2 xb x VDDH VDDH sg13_hv_pmos w=0.3u l=0.8u ng=1
XMN5 enb EN VSS VSS sg13_hv_nmos w=0.37u l=0.45u ng=1
XMP5 enb EN VDDH VDDH sg13_hv_pmos w=0.74u l=0.4u ng=1
XMN4 Y x VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=2
XMN6 Y enb VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=2
XMP4 nor x VDDH VDDH sg13_hv_pmos w=2.88u l=0.4u ng=2
XMP6 Y enb nor VDDH sg13_hv_pmos w=2.88u l=0.4u ng=2
.ends us_lsupen_x1
