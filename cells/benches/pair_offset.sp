input offset of the gallery pairs

* each device of a pair is diode-connected and fed the same current, 1 uA a unit, with its
* source on the rail; the offset is the difference of the two gate voltages, in mV
Vdd vdd 0 {vdd}
Vss vss 0 0

* nfet W 2 L 1, two units a device, ABBA, common source
In1a vdd ga1 2u
In1b vdd gb1 2u
Xn1 ga1 gb1 ga1 gb1 vss vss pair_n_w2l1_u2_abba_c_dc4a91

* nfet W 4 L 2, four units a device, ABBA, split sources
In2a vdd ga2 4u
In2b vdd gb2 4u
Xn2 ga2 gb2 ga2 gb2 vss vss vss pair_n_w4l2_u4_abba_s_56e2af

* pfet W 2 L 1, two units a device, ABBA, common source
Ip1a gp1a vss 2u
Ip1b gp1b vss 2u
Xp1 gp1a gp1b gp1a gp1b vdd vdd pair_p_w2l1_u2_abba_c_8c1ede

* pfet W 1 L 0.5, three units a device, ABAB, common source
Ip2a gp2a vss 3u
Ip2b gp2b vss 3u
Xp2 gp2a gp2b gp2a gp2b vdd vdd pair_p_w1l0p5_u3_abab_c_281508

.control
op
let pair_offset_n1_mv = 1000 * (v(ga1) - v(gb1))
let pair_offset_n2_mv = 1000 * (v(ga2) - v(gb2))
let pair_offset_p1_mv = 1000 * (v(gp1b) - v(gp1a))
let pair_offset_p2_mv = 1000 * (v(gp2b) - v(gp2a))
print pair_offset_n1_mv pair_offset_n2_mv pair_offset_p1_mv pair_offset_p2_mv
.endc
.end
