mirror ratio error of the gallery mirrors

* each mirror's diode is fed 2 uA and each output is held at the diode's own voltage,
* so that at equal drain voltages only placement, dummies, wiring and mismatch make the
* copies differ; the 1:4 and 1:1 nfet outputs are also held at half the supply
.csparam iref = 2e-6
Vdd vdd 0 {vdd}
Vss vss 0 0
Emid mid 0 vdd 0 0.5

* split-source nfet 1:4, L = 4 um
Iq vdd gq 2u
Xq gq dq vss vss vss mirror_n_w2l4_u2_r1x4_ss1xs2_1f6848
Eq hq 0 gq 0 1
Vq hq dq 0
Iqm vdd gqm 2u
Xqm gqm dqm vss vss vss mirror_n_w2l4_u2_r1x4_ss1xs2_1f6848
Vqm mid dqm 0

* nfet 1:1, L = 1 um
Iu vdd gu 2u
Xu gu du vss vss mirror_n_w2l1_u2_r1x1_d2512a
Eu hu 0 gu 0 1
Vu hu du 0
Ium vdd gum 2u
Xum gum dum vss vss mirror_n_w2l1_u2_r1x1_d2512a
Vum mid dum 0

* pfet 1:1, L = 4 um; the outputs source current into the measuring sources
Ip gp vss 2u
Xp gp dp vdd mirror_p_w2l4_u2_r1x1_svdd_8d28f4
Ep hp 0 gp 0 1
Vp dp hp 0

* pfet 1:1:2, L = 4 um
It gt vss 2u
Xt gt dt2 dt3 vdd mirror_p_w2l4_u2_r1x1x2_svdd_5205d5
Et ht 0 gt 0 1
Vt2 dt2 ht 0
Vt3 dt3 ht 0

* nfet with seven entries, W = 1 um, L = 1 um
Is vdd gs 2u
Xs gs ds2 ds3 ds4 ds5 ds6 ds7 vss vss mirror_n_w1l1_u2_r1x1x1x1x1x1x1_c53f03
Es hs 0 gs 0 1
Vs2 hs ds2 0
Vs3 hs ds3 0
Vs4 hs ds4 0
Vs5 hs ds5 0
Vs6 hs ds6 0
Vs7 hs ds7 0

.control
op
let ratio_error_1x4_pct = 100 * (i(vq) / (4 * iref) - 1)
let ratio_error_1x1_pct = 100 * (i(vu) / iref - 1)
let ratio_error_1x4_mid_pct = 100 * (i(vqm) / (4 * iref) - 1)
let ratio_error_1x1_mid_pct = 100 * (i(vum) / iref - 1)
let ratio_error_p1x1_pct = 100 * (i(vp) / iref - 1)
let ratio_error_p1x1x2_d2_pct = 100 * (i(vt2) / iref - 1)
let ratio_error_p1x1x2_d3_pct = 100 * (i(vt3) / (2 * iref) - 1)
let ratio_error_n7_d2_pct = 100 * (i(vs2) / iref - 1)
let ratio_error_n7_d4_pct = 100 * (i(vs4) / iref - 1)
let ratio_error_n7_d7_pct = 100 * (i(vs7) / iref - 1)
print ratio_error_1x4_pct ratio_error_1x1_pct ratio_error_1x4_mid_pct ratio_error_1x1_mid_pct
print ratio_error_p1x1_pct ratio_error_p1x1x2_d2_pct ratio_error_p1x1x2_d3_pct
print ratio_error_n7_d2_pct ratio_error_n7_d4_pct ratio_error_n7_d7_pct
.endc
.end
