* HQNUT latch, transparent while CLK = 1, Q follows D
* Node names n1 to n15 are those of the HQNUT paper. qn is the paper's Q node,
* dn the buffered data, clkb1 to clkb7 the local clock of TG1 to TG7.
.subckt kapri_hqlat_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
* D INPUT STAGE, TWO FINGERS
XDP1 dn D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XDP2 dn D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XDN1 dn D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XDN2 dn D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* SF1, N1: MODIFIED C-ELEMENT (IN1 = N3, IN2 = N2), CLOCK-GATED, TG1
XI1P i1 n2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XI1N i1 n2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XM1P1 n1_pa n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM1P2 n1_pb i1 n1_pa VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM1P3 n1 CLK n1_pb VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM1N3 n1 clkb1 n1_nb VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM1N2 n1_nb i1 n1_na VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM1N1 n1_na n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XK1P clkb1 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XK1N clkb1 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT1N n1 CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT1P n1 clkb1 dn VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* SF1, N2: MODIFIED C-ELEMENT (IN1 = N3, IN2 = N1), CLOCK-GATED, TG2
XI2P i2 n1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XI2N i2 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XM2P1 n2_pa n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM2P2 n2_pb i2 n2_pa VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM2P3 n2 CLK n2_pb VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM2N3 n2 clkb2 n2_nb VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM2N2 n2_nb i2 n2_na VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM2N1 n2_na n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XK2P clkb2 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XK2N clkb2 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT2N n2 CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT2P n2 clkb2 dn VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* SF1, N3: C-ELEMENT OF N1 AND N2
XC3P1 n3_p n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC3P2 n3 n2 n3_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC3N2 n3 n2 n3_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XC3N1 n3_n n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* SF2, N4: MODIFIED C-ELEMENT (IN1 = N6, IN2 = N5), CLOCK-GATED, TG3
XI4P i4 n5 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XI4N i4 n5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XM4P1 n4_pa n6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM4P2 n4_pb i4 n4_pa VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM4P3 n4 CLK n4_pb VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM4N3 n4 clkb3 n4_nb VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM4N2 n4_nb i4 n4_na VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM4N1 n4_na n6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XK3P clkb3 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XK3N clkb3 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT3N n4 CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT3P n4 clkb3 dn VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* SF2, N5: MODIFIED C-ELEMENT (IN1 = N6, IN2 = N4), CLOCK-GATED, TG4
XI5P i5 n4 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XI5N i5 n4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XM5P1 n5_pa n6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM5P2 n5_pb i5 n5_pa VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM5P3 n5 CLK n5_pb VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM5N3 n5 clkb4 n5_nb VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM5N2 n5_nb i5 n5_na VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM5N1 n5_na n6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XK4P clkb4 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XK4N clkb4 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT4N n5 CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT4P n5 clkb4 dn VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* SF2, N6: C-ELEMENT OF N4 AND N5
XC6P1 n6_p n4 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC6P2 n6 n5 n6_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC6N2 n6 n5 n6_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XC6N1 n6_n n4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* SF3, N7: MODIFIED C-ELEMENT (IN1 = N9, IN2 = N8), CLOCK-GATED, TG5
XI7P i7 n8 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XI7N i7 n8 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XM7P1 n7_pa n9 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM7P2 n7_pb i7 n7_pa VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM7P3 n7 CLK n7_pb VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM7N3 n7 clkb5 n7_nb VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM7N2 n7_nb i7 n7_na VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM7N1 n7_na n9 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XK5P clkb5 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XK5N clkb5 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT5N n7 CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT5P n7 clkb5 dn VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* SF3, N8: MODIFIED C-ELEMENT (IN1 = N9, IN2 = N7), CLOCK-GATED, TG6
XI8P i8 n7 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XI8N i8 n7 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XM8P1 n8_pa n9 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM8P2 n8_pb i8 n8_pa VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM8P3 n8 CLK n8_pb VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XM8N3 n8 clkb6 n8_nb VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM8N2 n8_nb i8 n8_na VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM8N1 n8_na n9 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XK6P clkb6 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XK6N clkb6 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT6N n8 CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT6P n8 clkb6 dn VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* SF3, N9: C-ELEMENT OF N7 AND N8
XC9P1 n9_p n7 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC9P2 n9 n8 n9_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC9N2 n9 n8 n9_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XC9N1 n9_n n7 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* C1, N10: C-ELEMENT OF N1 AND N8 WITH A WEAK KEEPER
XC10P1 n10_p n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC10P2 n10 n8 n10_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC10N2 n10 n8 n10_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XC10N1 n10_n n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XS10P k10 n10 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XS10N k10 n10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XW10P1 n10_kp k10 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XW10P2 n10 k10 n10_kp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XW10N2 n10 k10 n10_kn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XW10N1 n10_kn k10 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* C2, N11: C-ELEMENT OF N2 AND N4 WITH A WEAK KEEPER
XC11P1 n11_p n2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC11P2 n11 n4 n11_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC11N2 n11 n4 n11_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XC11N1 n11_n n2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XS11P k11 n11 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XS11N k11 n11 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XW11P1 n11_kp k11 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XW11P2 n11 k11 n11_kp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XW11N2 n11 k11 n11_kn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XW11N1 n11_kn k11 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* C3, N12: C-ELEMENT OF N5 AND N7 WITH A WEAK KEEPER
XC12P1 n12_p n5 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC12P2 n12 n7 n12_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC12N2 n12 n7 n12_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XC12N1 n12_n n5 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XS12P k12 n12 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XS12N k12 n12 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XW12P1 n12_kp k12 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XW12P2 n12 k12 n12_kp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XW12N2 n12 k12 n12_kn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XW12N1 n12_kn k12 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* C4, N13: C-ELEMENT OF N10 AND N11 WITH A WEAK KEEPER
XC13P1 n13_p n10 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC13P2 n13 n11 n13_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC13N2 n13 n11 n13_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XC13N1 n13_n n10 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XS13P k13 n13 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XS13N k13 n13 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XW13P1 n13_kp k13 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XW13P2 n13 k13 n13_kp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XW13N2 n13 k13 n13_kn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XW13N1 n13_kn k13 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* C5, N14: C-ELEMENT OF N11 AND N12 WITH A WEAK KEEPER
XC14P1 n14_p n11 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC14P2 n14 n12 n14_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC14N2 n14 n12 n14_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XC14N1 n14_n n11 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XS14P k14 n14 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XS14N k14 n14 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XW14P1 n14_kp k14 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XW14P2 n14 k14 n14_kp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XW14N2 n14 k14 n14_kn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XW14N1 n14_kn k14 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* C6, N15: C-ELEMENT OF N13 AND N14 WITH A WEAK KEEPER
XC15P1 n15_p n13 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC15P2 n15 n14 n15_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XC15N2 n15 n14 n15_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XC15N1 n15_n n13 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XS15P k15 n15 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XS15N k15 n15 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XW15P1 n15_kp k15 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XW15P2 n15 k15 n15_kp VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XW15N2 n15 k15 n15_kn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XW15N1 n15_kn k15 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* QN: CLOCK-GATED INVERTER OF N15, TG7
XQP1 qn_p n15 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XQP2 qn CLK qn_p VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XQN2 qn clkb7 qn_n VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XQN1 qn_n n15 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XK7P clkb7 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
XK7N clkb7 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT7N qn CLK dn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XT7P qn clkb7 dn VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1

* OUTPUT INVERTER
XOP Q qn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XON Q qn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
