* Input-split inverter, three-state output
.subckt kapri_isinv_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
*.TRISTATE Y
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN0 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
