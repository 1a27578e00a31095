* stand-ins for the pfet and seven-entry mirrors of the bench: the pfet 1:1 output holds 11
* copies against 10, the pfet 1:1:2 outputs 10 and 15 against 10 (0 and -25 %), and the
* seven-entry outputs D2, D4 and D7 hold 11, 9 and 12 copies against 10
.subckt mirror_p_w2l4_u2_r1x1_svdd_8d28f4 G D2 VDD
XM1 G G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 mult=10 m=10
XM2 D2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 mult=11 m=11
.ends
.subckt mirror_p_w2l4_u2_r1x1x2_svdd_5205d5 G D2 D3 VDD
XM1 G G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 mult=10 m=10
XM2 D2 G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 mult=10 m=10
XM3 D3 G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 mult=15 m=15
.ends
.subckt mirror_n_w1l1_u2_r1x1x1x1x1x1x1_c53f03 G D2 D3 D4 D5 D6 D7 S VSS
XM1 G G S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=10 m=10
XM2 D2 G S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=11 m=11
XM3 D3 G S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=10 m=10
XM4 D4 G S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=9 m=9
XM5 D5 G S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=10 m=10
XM6 D6 G S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=10 m=10
XM7 D7 G S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 mult=12 m=12
.ends
