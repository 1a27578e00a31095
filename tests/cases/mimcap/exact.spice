* stand-ins of the gallery arrays holding exactly their drawn values, with some capacitance to ground
.subckt mimcap_w7_1x1_9b52cf TOP BOT
C1 TOP BOT 102.245f
C2 TOP 0 20f
.ends
.subckt mimcap_w7_4x5_e786c0 TOP BOT
C1 TOP BOT 2044.9f
C2 BOT 0 100f
.ends
.subckt mimcap_w4_3x3_d_9607e9 TOP BOT
C1 TOP BOT 310.005f
C2 BOT BOT 551.12f
.ends
.subckt mimcap_w2_2x1_a814ae TOP BOT
C1 TOP BOT 18.49f
.ends
