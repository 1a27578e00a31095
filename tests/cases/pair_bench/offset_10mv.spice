* stand-ins for the pair bench: in each pair, device A's gate sits 10 mV below the pin GA,
* so at equal currents the nfet pairs read +10 mV and the pfet pairs -10 mV
.subckt pair_n_w2l1_u2_abba_c_dc4a91 DA DB GA GB S VSS
Voff GA GI 0.01
XMA DA GI S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 mult=2 m=2
XMB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 mult=2 m=2
.ends
.subckt pair_n_w4l2_u4_abba_s_56e2af DA DB GA GB SA SB VSS
Voff GA GI 0.01
XMA DA GI SA VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 mult=4 m=4
XMB DB GB SB VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 mult=4 m=4
.ends
.subckt pair_p_w2l1_u2_abba_c_8c1ede DA DB GA GB S VDD
Voff GA GI 0.01
XMA DA GI S VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=2 m=2
XMB DB GB S VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 mult=2 m=2
.ends
.subckt pair_p_w1l0p5_u3_abab_c_281508 DA DB GA GB S VDD
Voff GA GI 0.01
XMA DA GI S VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 mult=3 m=3
XMB DB GB S VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 mult=3 m=3
.ends
