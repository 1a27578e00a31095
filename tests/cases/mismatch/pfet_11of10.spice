* stand-in for the 1:1 pfet mirror whose output holds 11 copies against the diode's 10
.subckt mirror_p_w2l4_u2_r1x1_svdd_8d28f4 G D2 VDD
XM1 G G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 mult=10 m=10
XM2 D2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 mult=11 m=11
.ends
