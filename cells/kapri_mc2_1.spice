* Modified C-element with a weak keeper: Y falls for A = 1, B = 0 and rises for A = 0, B = 1
.subckt kapri_mc2_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
* input inverter on B
XPI bn B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNI bn B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* main stacks
XP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP2 Y bn p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN2 Y bn n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* keeper sense inverter
XPS yk Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNS yk Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* weak feedback, two high
XPK1 k1 yk VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XPK2 Y yk k1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XNK2 Y yk k2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XNK1 k2 yk VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends
