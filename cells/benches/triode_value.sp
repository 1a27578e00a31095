triode resistance and temperature slope of the gallery triode arrays

* every nfet gate is held at the supply and every pfet gate at ground, so that each array
* has the full supply as gate drive, and 10 mV is applied across each array at its body's rail
Vdd vdd 0 {vdd}
Vss vss 0 0

* nfet W 1 L 8, one unit
Vn1l8 an1l8 0 10m
Xn1l8 an1l8 vss vdd vss triode_n_w1l8_s1p1_a55555

* nfet W 0.42 L 8, four units in series
Vn042s4 an042s4 0 10m
Xn042s4 an042s4 vss vdd vss triode_n_w0p42l8_s4p1_129132

* nfet W 0.42 L 8, four units in parallel
Vn042p4 an042p4 0 10m
Xn042p4 an042p4 vss vdd vss triode_n_w0p42l8_s1p4_a839cc

* pfet W 1 L 4, two strings of two units with dummies, B 10 mV under the supply
Vp1l4s2p2 vdd bp1l4s2p2 10m
Xp1l4s2p2 vdd bp1l4s2p2 vss vdd triode_p_w1l4_s2p2_d_7b9849

.control
set num_threads=1

* the run's own temperature
op
let triode_r_n1l8_kohm = -v(an1l8) / i(vn1l8) / 1k
let triode_r_n042s4_kohm = -v(an042s4) / i(vn042s4) / 1k
let triode_r_n042p4_kohm = -v(an042p4) / i(vn042p4) / 1k
let triode_r_p1l4s2p2_kohm = -(v(vdd) - v(bp1l4s2p2)) / i(vp1l4s2p2) / 1k
print triode_r_n1l8_kohm triode_r_n042s4_kohm triode_r_n042p4_kohm triode_r_p1l4s2p2_kohm

* box slope from -25 to 100 C; each op makes a new plot, so the values are kept in variables
set temp = -25
op
let r = -v(an1l8) / i(vn1l8)
set n1l8_cold = $&r
let r = -v(an042s4) / i(vn042s4)
set n042s4_cold = $&r
let r = -v(an042p4) / i(vn042p4)
set n042p4_cold = $&r
let r = -(v(vdd) - v(bp1l4s2p2)) / i(vp1l4s2p2)
set p1l4s2p2_cold = $&r
set temp = 27
op
let r = -v(an1l8) / i(vn1l8)
set n1l8_room = $&r
let r = -v(an042s4) / i(vn042s4)
set n042s4_room = $&r
let r = -v(an042p4) / i(vn042p4)
set n042p4_room = $&r
let r = -(v(vdd) - v(bp1l4s2p2)) / i(vp1l4s2p2)
set p1l4s2p2_room = $&r
set temp = 100
op
let triode_tc_n1l8_ppm = (-v(an1l8) / i(vn1l8) - $n1l8_cold) / ($n1l8_room * 125) * 1e6
let triode_tc_n042s4_ppm = (-v(an042s4) / i(vn042s4) - $n042s4_cold) / ($n042s4_room * 125) * 1e6
let triode_tc_n042p4_ppm = (-v(an042p4) / i(vn042p4) - $n042p4_cold) / ($n042p4_room * 125) * 1e6
let triode_tc_p1l4s2p2_ppm = (-(v(vdd) - v(bp1l4s2p2)) / i(vp1l4s2p2) - $p1l4s2p2_cold) / ($p1l4s2p2_room * 125) * 1e6
print triode_tc_n1l8_ppm triode_tc_n042s4_ppm triode_tc_n042p4_ppm triode_tc_p1l4s2p2_ppm
.endc
.end
