* stand-ins off their drawn values: 0.9 of a unit, 19 units of 20, one dummy of the ring
* on TOP (10 units of 9), and one unit of two
.subckt mimcap_w7_1x1_dbc236 TOP BOT
C1 TOP BOT 92.0205f
.ends
.subckt mimcap_w7_4x5_832a1b TOP BOT
C1 TOP BOT 1942.655f
.ends
.subckt mimcap_w4_3x3_d_9607e9 TOP BOT
C1 TOP BOT 344.45f
C2 BOT BOT 516.675f
.ends
.subckt mimcap_w2_2x1_2a834e TOP BOT
C1 BOT TOP 9.245f
.ends
