Keeper testbench for the standalone C-elements
* keeper.py fills in every field that starts with a dollar sign.

.lib cornerMOSlv.lib $section
.temp $temp
.param vdd=$vdd
.include $netlist

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CELL UNDER TEST
xdut a b y vdd vss $cell
cload y 0 5f

* INPUTS
va a 0 pwl($a_wave)
vb b 0 pwl($b_wave)

.control
tran $step $stop 0 $max_step
$measurements
echo keeper done
.endc

.end
