cell_switch testbench

Vdda vdda 0 {vdd}
Vx x 0 1.5

* closed: ce switch and re sense
Von on 0 {vdd}
Ron_a on ce_on1 1k
Ron_b 0 ce_on_b1 1k
Ron_c on re_on1 1k
Ron_d 0 re_on_b1 1k
Xclosed vdda 0 x ce1 inn1 x ce_on1 ce_on_b1 re_on1 re_on_b1 cell_switch
Ice ce1 0 10u
Iinn1 inn1 0 1u

* open and parked, far ends held at VDDA - x
Roff_a 0 ce_on2 1k
Roff_b on ce_on_b2 1k
Roff_c 0 re_on2 1k
Roff_d on re_on_b2 1k
Xparked vdda 0 x ce2 inn2 re2 ce_on2 ce_on_b2 re_on2 re_on_b2 cell_switch
Iinn2 inn2 0 1u
Efar far 0 vol='v(vdda) - v(x)'
Vce2 far ce2 0
Vre2 far re2 0

.control
set num_threads=1
save x ce1 inn1 inn2 vce2#branch vre2#branch
dc vx 0.3 2.7 0.01

let r_ce = (v(x) - v(ce1)) / 10u
let r_re = (v(x) - v(inn1)) / 1u
let r_park = (v(x) - v(inn2)) / 1u
let leak_ce = abs(vce2#branch)
let leak_re = abs(vre2#branch)
meas dc ron_ce_max_ohm max r_ce
meas dc ron_ce_min_ohm min r_ce
meas dc ron_re_max_ohm max r_re
meas dc ron_park_max_ohm max r_park
meas dc leak_ce_max max leak_ce
meas dc leak_re_max max leak_re
let leak_ce_off_na = leak_ce_max * 1e9
let leak_re_off_na = leak_re_max * 1e9
echo "leak_ce_off_na = $&leak_ce_off_na"
echo "leak_re_off_na = $&leak_re_off_na"
.endc
.end
