Plain write check of kapri_hqlat_1, fs, 1.08 V, -40 C, a 1 written over a held 0
* The test fills in every field that starts with a dollar sign.

.lib cornerMOSlv.lib mos_fs
.temp -40
.include $netlist

vdd vdd 0 1.08
vss vss 0 0
vd d 0 1.08
vclk clk 0 pulse(0 1.08 100p 50p 50p $width 1)

xdut d clk q vdd vss kapri_hqlat_1
cload q 0 5f

* HELD 0
.ic v(xdut.n1)=1.08 v(xdut.n2)=1.08 v(xdut.n3)=0 v(xdut.n4)=1.08 v(xdut.n5)=1.08 v(xdut.n6)=0
+ v(xdut.n7)=1.08 v(xdut.n8)=1.08 v(xdut.n9)=0 v(xdut.n10)=0 v(xdut.n11)=0 v(xdut.n12)=0
+ v(xdut.n13)=1.08 v(xdut.n14)=1.08 v(xdut.n15)=0 v(xdut.qn)=1.08

.control
tran $step $stop 0 $max_step
meas tran n1_fall find v(xdut.n1) at=$fall
meas tran n2_fall find v(xdut.n2) at=$fall
meas tran n3_fall find v(xdut.n3) at=$fall
meas tran n4_fall find v(xdut.n4) at=$fall
meas tran n5_fall find v(xdut.n5) at=$fall
meas tran n6_fall find v(xdut.n6) at=$fall
meas tran n7_fall find v(xdut.n7) at=$fall
meas tran n8_fall find v(xdut.n8) at=$fall
meas tran n9_fall find v(xdut.n9) at=$fall
meas tran n10_fall find v(xdut.n10) at=$fall
meas tran n11_fall find v(xdut.n11) at=$fall
meas tran n12_fall find v(xdut.n12) at=$fall
meas tran n13_fall find v(xdut.n13) at=$fall
meas tran n14_fall find v(xdut.n14) at=$fall
meas tran n15_fall find v(xdut.n15) at=$fall
meas tran q_fall find v(q) at=$fall
meas tran n1_held find v(xdut.n1) at=$held
meas tran n2_held find v(xdut.n2) at=$held
meas tran n3_held find v(xdut.n3) at=$held
meas tran n4_held find v(xdut.n4) at=$held
meas tran n5_held find v(xdut.n5) at=$held
meas tran n6_held find v(xdut.n6) at=$held
meas tran n7_held find v(xdut.n7) at=$held
meas tran n8_held find v(xdut.n8) at=$held
meas tran n9_held find v(xdut.n9) at=$held
meas tran n10_held find v(xdut.n10) at=$held
meas tran n11_held find v(xdut.n11) at=$held
meas tran n12_held find v(xdut.n12) at=$held
meas tran n13_held find v(xdut.n13) at=$held
meas tran n14_held find v(xdut.n14) at=$held
meas tran n15_held find v(xdut.n15) at=$held
meas tran q_held find v(q) at=$held
echo write_check done
.endc

.end
