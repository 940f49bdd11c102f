* a cut-down sg13g2_io netlist whose last subcircuit has no .ends

.subckt sg13g2_LevelUp vdd iovdd vss i o
Xn_i_inv i_n i vss vss sg13_lv_nmos l=0.13um w=2.75um
