* The C-element reads net z, which nothing drives
.subckt dangle A Y VDD VSS
XP1 y1 A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN1 y1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XP2 p2 y1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XP3 Y z p2 VDD sg13_lv_pmos w=0.42u l=0.13u
XN3 Y z n2 VSS sg13_lv_nmos w=0.30u l=0.13u
XN2 n2 y1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
