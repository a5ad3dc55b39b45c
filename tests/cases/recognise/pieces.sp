* Extracted with resistance: Y is split into Y, Y__1 and Y__2, the series
* net n1 into n1 and n1__1, and two fingers of the pull-down stand side by side
.subckt pieces A B Y Z VDD VSS
XP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP2 Y__1 B p1 VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 Y__2 B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XN1a n1__1 A VSS VSS sg13_lv_nmos w=0.37u l=0.13u
XN1b n1__1 A VSS VSS sg13_lv_nmos w=0.37u l=0.13u
R1 Y Y__1 12.5
R2 Y__2 Y 8.1
R3 n1__1 n1 3.3
C1 Y VSS 0.52f
C2 n1 VSS 0.11f
XOP Z Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XON Z Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
