Retention testbench of kapri_hqlat_1
* retention.py fills in every field that starts with a dollar sign.

.lib cornerMOSlv.lib $section
.temp $temp
.param vdd=$vdd
.include $netlist

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* INPUTS
* CLK stays low, and every latch has D at the value opposite to the one it
* holds, so that the leakage of all seven gates works against it.
vclk clk 0 0
vdata0 data0 0 0
vdata1 data1 0 {vdd}

* LATCHES, EACH FROM ITS OWN START STATE
$latches

.control
tran $step $stop 0 $max_step
$measurements
echo retention done
.endc

.end
