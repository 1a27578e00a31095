* stand-in for the 1:1 nfet mirror whose output holds 11 copies against the diode's 10
.subckt mirror_n_w2l1_u2_r1x1_d2512a G D2 S VSS
XM1 G G S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 mult=10 m=10
XM2 D2 G S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 mult=11 m=11
.ends
