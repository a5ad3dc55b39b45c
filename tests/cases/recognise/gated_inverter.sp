* Dynamic latch: clock-gated inverter of Y onto x with a transmission gate
* from the buffered D, a local clock inverter, and Y as the inverter of x.
* Transparent while CLK = 1.
.subckt glatch D CLK Y VDD VSS
XDP dn D VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XDN dn D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XKP clkb CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XKN clkb CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XGP1 x_p Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XGP2 x CLK x_p VDD sg13_lv_pmos w=0.42u l=0.13u
XGN2 x clkb x_n VSS sg13_lv_nmos w=0.30u l=0.13u
XGN1 x_n Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XTN x CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u
XTP dn clkb x VDD sg13_lv_pmos w=0.42u l=0.13u
XOP Y x VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XON Y x VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
