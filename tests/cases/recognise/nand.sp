* NAND gate, which is none of the checker's types
.subckt nand A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XNB Y B n1 VSS sg13_lv_nmos w=0.30u l=0.13u
XNA n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
