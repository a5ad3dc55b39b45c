* Inverting C-element with a weak keeper, as kapri_c2_1 draws it
.subckt ckeep A B Y VDD VSS
XP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XPS yk Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNS yk Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPK1 k1 yk VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XPK2 Y yk k1 VDD sg13_lv_pmos w=0.42u l=0.13u
XNK2 Y yk k2 VSS sg13_lv_nmos w=0.30u l=0.13u
XNK1 k2 yk VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
