* stand-ins without the array of 2 um units
.subckt mimcap_w7_1x1_dbc236 TOP BOT
C1 TOP BOT 102.245f
.ends
.subckt mimcap_w7_4x5_832a1b TOP BOT
C1 TOP BOT 2044.9f
.ends
.subckt mimcap_w4_3x3_d_9607e9 TOP BOT
C1 TOP BOT 310.005f
.ends
