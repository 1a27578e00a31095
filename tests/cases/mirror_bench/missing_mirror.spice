* stand-ins for the mirror bench with the 1:1 mirror left out
.subckt mirror_n_w2l4_u2_r1x4_ss1xs2_1f6848 G D2 S1 S2 VSS
XM1 G G S1 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 m=2
XM2 D2 G S2 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 m=8
.ends
