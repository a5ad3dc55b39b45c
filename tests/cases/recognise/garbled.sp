* A device card cut short
.subckt inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN Y A sg13_lv_nmos w=0.30u l=0.13u
.ends
