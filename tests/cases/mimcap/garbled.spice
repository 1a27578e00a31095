* stand-ins with a capacitor line that has no value
.subckt mimcap_w7_1x1_9b52cf TOP BOT
C1 TOP BOT
.ends
.subckt mimcap_w7_4x5_e786c0 TOP BOT
C1 TOP BOT 2044.9f
.ends
.subckt mimcap_w4_3x3_d_9607e9 TOP BOT
C1 TOP BOT 310.005f
.ends
.subckt mimcap_w2_2x1_a814ae TOP BOT
C1 TOP BOT 18.49f
.ends
