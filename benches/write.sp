Write testbench of kapri_hqlat_1
* write.py fills in every field that starts with a dollar sign. A doubled
* dollar sign in this file is one of the control language.

.lib cornerMOSlv.lib $section
.temp $temp
.param vdd=$vdd
.include $netlist

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* LATCH UNDER TEST
xdut d clk q vdd vss $cell
cload q 0 $load

* INPUTS
* D is at the new value from the start. The CLK pulse is replaced before each
* run with alter, which needs no reset, so the models are parsed only once.
vd d 0 $data
vclk clk 0 pulse(0 $vdd $lead $ramp $ramp $width 1)

* HELD STATE OF THE OLD VALUE
$held

.control
let low = $low
let high = $high
let thigh = high
let width = 0
let stop = 0
let fall = 0
let later = 0
let failed = 0
let run = 0

* BRACKET, THEN GEOMETRIC BISECTION
* Run 0 is the longest CLK high time and run 1 the shortest. The runner
* repeats the search from the printed levels and checks every decision.
while run lt $runs
  if run eq 1
    let thigh = low
  end
  if run gt 1
    let thigh = sqrt(low * high)
  end
  let width = thigh - $ramp
  let stop = thigh + $tail
  alter @vclk[pulse] = [ 0 $vdd $lead $ramp $ramp $$&width 1 ]
  tran $step $$&stop 0 $max_step

  meas tran thigh$$&run trig v(clk) val=$half rise=1 targ v(clk) val=$half fall=1
  meas tran clkfall$$&run when v(clk)=$half fall=1
  let fall = clkfall$$&run
  let later = fall + $hold
  let failed = 0
$checks
  echo "failed$$&run = $$&failed"

  if run gt 1
    if failed eq 0
      let high = thigh
    else
      let low = thigh
    end
  end
  let run = run + 1
end
echo write done
.endc

.end
