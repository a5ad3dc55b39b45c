* The gates from dn onto x and w are switched by CLK on both devices, so they
* are no transmission gates. Their devices then join the D inverter and the
* stages of x and w into one stage with two outputs (design review R3).
.subckt shared D CLK Y VDD VSS
XDP dn D VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XDN dn D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XKP clkb CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XKN clkb CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XGP1 x_p Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XGP2 x CLK x_p VDD sg13_lv_pmos w=0.42u l=0.13u
XGN2 x clkb x_n VSS sg13_lv_nmos w=0.30u l=0.13u
XGN1 x_n Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XTN x CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u
XTP dn CLK x VDD sg13_lv_pmos w=0.42u l=0.13u
XWP1 w_p Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XWP2 w CLK w_p VDD sg13_lv_pmos w=0.42u l=0.13u
XWN2 w clkb w_n VSS sg13_lv_nmos w=0.30u l=0.13u
XWN1 w_n Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XUN w CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u
XUP dn CLK w VDD sg13_lv_pmos w=0.42u l=0.13u
XYP1 y_p x VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XYP2 Y w y_p VDD sg13_lv_pmos w=0.42u l=0.13u
XYN2 Y w y_n VSS sg13_lv_nmos w=0.30u l=0.13u
XYN1 y_n x VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
