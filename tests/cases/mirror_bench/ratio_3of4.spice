* stand-ins for the mirror bench: the 1:4 output holds 3 of its 4 units (6 copies against 2), the 1:1 output 11 copies against 10
.subckt mirror_n_w2l4_u2_r1x4_ss1xs2_1f6848 G D2 S1 S2 VSS
XM1 G G S1 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 m=2
XM2 D2 G S2 VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1 m=6
.ends
.subckt mirror_n_w2l1_u2_r1x1_d2512a G D2 S VSS
XM1 G G S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=10
XM2 D2 G S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 m=11
.ends
