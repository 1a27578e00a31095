* the W 1 L 8 triode with a garbled device line
.subckt triode_n_w1l8_s1p1_a55555 A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=
.ends
