* Modified C-element of six transistors: Y falls for A = 1, B = 0 and rises
* for A = 0, B = 1. Continuation lines and an inline comment on purpose.
.subckt mce A B Y VDD VSS
XPI bn B VDD VDD
+ sg13_lv_pmos w=0.42u l=0.13u
XNI bn B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ; input inverter
XP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 Y bn p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 Y bn n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN1 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
