Functional testbench of the HQNUT latch
* latch_function.py fills in every field that starts with a dollar sign.

.lib cornerMOSlv.lib $section
.temp $temp
.param vdd=$vdd
.include $netlist

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* LATCH UNDER TEST
xdut d clk q vdd vss kapri_hqlat_1
cload q 0 5f

* INPUTS
vd d 0 pwl($d_wave)
vclk clk 0 pwl($clk_wave)

.control
tran $step $stop 0 $max_step
$measurements
echo latch function done
.endc

.end
