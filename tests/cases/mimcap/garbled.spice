* stand-ins with a capacitor line that has no value
.subckt mimcap_w7_1x1_dbc236 TOP BOT
C1 TOP BOT
.ends
.subckt mimcap_w7_4x5_832a1b TOP BOT
C1 TOP BOT 2044.9f
.ends
.subckt mimcap_w4_3x3_d_9607e9 TOP BOT
C1 TOP BOT 310.005f
.ends
.subckt mimcap_w2_2x1_2a834e TOP BOT
C1 TOP BOT 18.49f
.ends
