mirror ratio error of the 1:4 split-source and 1:1 nfet mirrors

* each mirror is fed 2 uA into its diode; its output is held at the gate voltage
* (systematic error of the layout) and at half the supply (with channel-length modulation)
.csparam iref = 2e-6
Vdd vdd 0 {vdd}
Vss vss 0 0

Iq vdd gq 2u
Xq gq dq vss vss vss mirror_n_w2l4_u2_r1x4_sS1xS2_5cc936
Eq hq 0 gq 0 1
Vq hq dq 0
Iqm vdd gqm 2u
Xqm gqm dqm vss vss vss mirror_n_w2l4_u2_r1x4_sS1xS2_5cc936
Vqm mid dqm 0

Iu vdd gu 2u
Xu gu du vss vss mirror_n_w2l1_u2_r1x1_04e446
Eu hu 0 gu 0 1
Vu hu du 0
Ium vdd gum 2u
Xum gum dum vss vss mirror_n_w2l1_u2_r1x1_04e446
Vum mid dum 0

Emid mid 0 vdd 0 0.5

.control
op
let ratio_error_1x4_pct = 100 * (i(vq) / (4 * iref) - 1)
let ratio_error_1x1_pct = 100 * (i(vu) / iref - 1)
let ratio_error_1x4_mid_pct = 100 * (i(vqm) / (4 * iref) - 1)
let ratio_error_1x1_mid_pct = 100 * (i(vum) / iref - 1)
print ratio_error_1x4_pct ratio_error_1x1_pct ratio_error_1x4_mid_pct ratio_error_1x1_mid_pct
.endc
.end
