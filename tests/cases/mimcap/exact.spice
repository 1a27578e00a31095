* stand-ins of the gallery arrays holding exactly their drawn values, with some capacitance to ground
.subckt mimcap_w7_1x1_dbc236 TOP BOT
C1 TOP BOT 102.245f
C2 TOP 0 20f
.ends
.subckt mimcap_w7_4x5_832a1b TOP BOT
C1 TOP BOT 2044.9f
C2 BOT 0 100f
.ends
.subckt mimcap_w4_3x3_d_9607e9 TOP BOT
C1 TOP BOT 310.005f
C2 BOT BOT 551.12f
.ends
.subckt mimcap_w2_2x1_2a834e TOP BOT
C1 TOP BOT 18.49f
.ends
