Main stacks of kapri_c2_1 alone, without the keeper, tt 1.2 V 25 C
* The four input-gated devices of the schematic and the 5 fF load. B rises
* with A high (Y falls), A falls, then B falls with A low (Y rises).

.lib cornerMOSlv.lib mos_tt
.temp 25

vdd vdd 0 1.2
va a 0 pwl(0 1.2 4n 1.2 4.05n 0)
vb b 0 pwl(0 0 2n 0 2.05n 1.2 6n 1.2 6.05n 0)

* MAIN STACKS
xp1 p1 a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xp2 y b p1 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xn2 y b n1 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xn1 n1 a 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
cload y 0 5f

.control
tran 1p 10n
meas tran b_rise when v(b)=0.6 rise=1
meas tran y_fall when v(y)=0.6 fall=1
meas tran b_fall when v(b)=0.6 fall=1
meas tran y_rise when v(y)=0.6 rise=1
let stack_fall = y_fall - b_rise
let stack_rise = y_rise - b_fall
print stack_fall stack_rise
echo keeper_stack done
.endc

.end
