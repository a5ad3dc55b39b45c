Schematic kapri_c2_1 built up from its main stacks, tt 1.2 V 25 C
* Four copies share the inputs, each with 5 fF on Y: the main stacks alone,
* with the sense inverter, with the feedback devices held off, and the whole
* schematic cell. The inputs start at A = B = 0 so that every Y starts driven.

.lib cornerMOSlv.lib mos_tt
.temp 25

vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 1n 0 1.05n 1.2 4n 1.2 4.05n 0)
vb b 0 pwl(0 0 2n 0 2.05n 1.2 6n 1.2 6.05n 0)

* PARTS, DEVICES AS IN THE SCHEMATIC
.subckt stacks a b y vdd vss
xp1 p1 a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xp2 y b p1 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn2 y b n1 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xn1 n1 a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends

.subckt sense y yk vdd vss
xps yk y vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xns yk y vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends

.subckt feedback y up down vdd vss
xpk1 k1 up vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xpk2 y up k1 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
xnk2 y down k2 vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
xnk1 k2 down vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends

* COPIES
xstack a b ystack vdd vss stacks
cstack ystack 0 5f

xsense a b ysense vdd vss stacks
xsense_inv ysense yk_sense vdd vss sense
csense ysense 0 5f

xoff a b yoff vdd vss stacks
xoff_inv yoff yk_off vdd vss sense
xoff_feedback yoff vdd vss vdd vss feedback
coff yoff 0 5f

xcell a b ycell vdd vss stacks
xcell_inv ycell yk_cell vdd vss sense
xcell_feedback ycell yk_cell yk_cell vdd vss feedback
ccell ycell 0 5f

* CONTENTION AT Y = VDD/2
* Each main stack fully on and each keeper half in its holding state, with Y
* forced to 0.6 V.
vmid_pull_down mid_pull_down 0 0.6
xpull_down vdd vdd mid_pull_down vdd vss stacks
vmid_keep_high mid_keep_high 0 0.6
xkeep_high mid_keep_high vss vss vdd vss feedback
vmid_pull_up mid_pull_up 0 0.6
xpull_up vss vss mid_pull_up vdd vss stacks
vmid_keep_low mid_keep_low 0 0.6
xkeep_low mid_keep_low vdd vdd vdd vss feedback

.control
op
let pull_down = -i(vmid_pull_down) * 1e6
let keep_high = i(vmid_keep_high) * 1e6
let pull_up = i(vmid_pull_up) * 1e6
let keep_low = -i(vmid_keep_low) * 1e6
echo pull_down_ua $&pull_down keep_high_ua $&keep_high pull_up_ua $&pull_up keep_low_ua $&keep_low

tran 1p 8n
meas tran b_rise when v(b)=0.6 rise=1
meas tran b_fall when v(b)=0.6 fall=1
foreach copy stack sense off cell
  meas tran y_fall when v(y$copy)=0.6 fall=1
  meas tran y_rise when v(y$copy)=0.6 rise=1
  let fall = (y_fall - b_rise) * 1e12
  let rise = (y_rise - b_fall) * 1e12
  echo $copy fall_ps $&fall rise_ps $&rise
end
echo keeper_stack done
.endc

.end
