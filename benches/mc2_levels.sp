Stored levels of the modified C-element, 4T and 6T forms
* The runner rewrites the .lib, .temp and vdd lines for each corner.

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2

* FORMS
* 4T after the HQNUT paper, Section 2.1. The In1 device sits at the rail in
* each network and the In2 device at Y, so a 1 passes an NMOS and a 0 a PMOS.
.subckt mc2_4t in1 in2 y vdd vss
xpu_rail up in1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xpu_out y in2 up vss sg13_lv_nmos w=0.74u l=0.13u
xpd_rail down in1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpd_out y in2 down vdd sg13_lv_pmos w=1.12u l=0.13u
.ends

* 4T with the order swapped, the In2 device at the rail
.subckt mc2_4t_swap in1 in2 y vdd vss
xpu_rail up in2 vdd vss sg13_lv_nmos w=0.74u l=0.13u
xpu_out y in1 up vdd sg13_lv_pmos w=1.12u l=0.13u
xpd_rail down in2 vss vdd sg13_lv_pmos w=1.12u l=0.13u
xpd_out y in1 down vss sg13_lv_nmos w=0.74u l=0.13u
.ends

* 6T with the widths of kapri_mc2_1, keeper left out: In2 inverted, then an
* inverting C-element of In1 and In2b
.subckt mc2_6t in1 in2 y vdd vss
xinv_p in2b in2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xinv_n in2b in2 vss vss sg13_lv_nmos w=0.30u l=0.13u
xpu_rail up in1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xpu_out y in2b up vdd sg13_lv_pmos w=1.12u l=0.13u
xpd_rail down in1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xpd_out y in2b down vss sg13_lv_nmos w=0.74u l=0.13u
.ends

* minimum inverter input, output left open
.subckt load_inv a vdd vss
xp open a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xn open a vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* STIMULUS
* Write the opposite value from the operating point, drive the value from
* 5 ns, then return In2 to In1 at 10 ns. That hold state turns on the In2
* device at Y, so Y shares charge with the stack node left at the other rail.
vin1_one in1_one 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vin2_one in2_one 0 pwl(0 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0)
vin1_zero in1_zero 0 pwl(0 0 5n 0 5.05n {vdd})
vin2_zero in2_zero 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd})

* CELLS UNDER TEST
x4_one in1_one in2_one y4_one vdd vss mc2_4t
x4_zero in1_zero in2_zero y4_zero vdd vss mc2_4t
x4s_one in1_one in2_one y4s_one vdd vss mc2_4t_swap
x4s_zero in1_zero in2_zero y4s_zero vdd vss mc2_4t_swap
x6_one in1_one in2_one y6_one vdd vss mc2_6t
x6_zero in1_zero in2_zero y6_zero vdd vss mc2_6t
xload4_one y4_one vdd vss load_inv
xload4_zero y4_zero vdd vss load_inv
xload4s_one y4s_one vdd vss load_inv
xload4s_zero y4s_zero vdd vss load_inv
xload6_one y6_one vdd vss load_inv
xload6_zero y6_zero vdd vss load_inv

* THRESHOLDS
* Gate swept against the source, drain at the far rail, body at its rail.
* The source of the second device of each type is 0.5 V off its body.
vsweep sweep 0 0
vtn0_drain tn0_drain 0 {vdd}
xtn0 tn0_drain sweep 0 0 sg13_lv_nmos w=0.74u l=0.13u
vtn5_source tn5_source 0 0.5
vtn5_drain tn5_drain 0 {vdd}
etn5_gate tn5_gate tn5_source sweep 0 1
xtn5 tn5_drain tn5_gate tn5_source 0 sg13_lv_nmos w=0.74u l=0.13u
vtp0_drain tp0_drain 0 0
etp0_gate tp0_gate vdd sweep 0 -1
xtp0 tp0_drain tp0_gate vdd vdd sg13_lv_pmos w=1.12u l=0.13u
vtp5_source tp5_source 0 {vdd-0.5}
vtp5_drain tp5_drain 0 0
etp5_gate tp5_gate tp5_source sweep 0 -1
xtp5 tp5_drain tp5_gate tp5_source vdd sg13_lv_pmos w=1.12u l=0.13u

.control
* constant-current threshold at 100 nA x W/L
dc vsweep 0 1.2 1m
meas dc vtn0 when i(vtn0_drain)=-5.692e-7
meas dc vtn5 when i(vtn5_drain)=-5.692e-7
meas dc vtp0 when i(vtp0_drain)=8.615e-7
meas dc vtp5 when i(vtp5_drain)=8.615e-7

tran 10p 110n
meas tran y4_dc1 find v(y4_zero) at=0
meas tran y4_dc0 find v(y4_one) at=0
meas tran y4_drive1 find v(y4_one) at=10n
meas tran y4_hold1 find v(y4_one) at=110n
meas tran y4_drive0 find v(y4_zero) at=10n
meas tran y4_hold0 find v(y4_zero) at=110n
meas tran y4s_drive1 find v(y4s_one) at=10n
meas tran y4s_hold1 find v(y4s_one) at=110n
meas tran y4s_drive0 find v(y4s_zero) at=10n
meas tran y4s_hold0 find v(y4s_zero) at=110n
meas tran y6_drive1 find v(y6_one) at=10n
meas tran y6_hold1 find v(y6_one) at=110n
meas tran y6_drive0 find v(y6_zero) at=10n
meas tran y6_hold0 find v(y6_zero) at=110n

echo mc2_levels done
.endc

.end
