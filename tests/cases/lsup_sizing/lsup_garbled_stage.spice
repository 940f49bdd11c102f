* us_lsup_x1: Y = A, from a VDD-level input to a VDDH-level output
.subckt us_lsup_x1 A Y VDD VDDH VSS
* input inverter
XMN3 an A VSS VSS sg13_lv_nmos w=0.825u l=0.13u ng=1
XMP3 an A VDD VDD sg13_lv_pmos w=1.26u l=0.13u ng=1
* pull-downs
XMN1 x A VSS VSS sg13_hv_nmos w=5.4u l=0.45u ng=3
XMN2 xb an VSS VSS sg13_hv_nmos w=5.4u l=0.45u ng=3
* cross-coupled loads
XMP1 x xb VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u ng=1
XMP2 xb x VDDH VDDH sg13_hv_pmos w=0.3u l=0.45u ng=1
* first inverter, from xb
XMN4 yb xb VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1
XMP4 yb xb VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1
* output inverter
XMN5 Y yb VSS VSS
XMP5 Y yb VDDH VDDH sg13_hv_pmos w=1.44u l=0.4u ng=1
.ends us_lsup_x1
