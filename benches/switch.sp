kaptrim switch on-resistance over 0.3 to 1.3 V
* ----------------------------------------------------------------------------
* switch.sp  on-resistance of kaptrim_switch over the switched range
* ----------------------------------------------------------------------------

.param vdd=1.8

* supplies
Vdd  vdd 0 {vdd}
Ven  en  0 {vdd}

* 5 mV across the closed switch, swept over 0.3 to 1.3 V
Vx   b   0 0.3
Vd   a   b 5m
Xsw  a b en vdd 0 kaptrim_switch

.control
dc Vx 0.3 1.3 0.01
let ron = 5m / abs(i(Vd))
let ron_kohm = ron / 1k
meas dc ron_max_kohm max ron_kohm
meas dc ron_min_kohm min ron_kohm
echo "switch_ron_max_kohm = $&ron_max_kohm"
.endc
.end
