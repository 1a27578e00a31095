* resistor_w1p41_l20_c04048, extracted by Magic
.subckt resistor_w1p41_l20_c04048 P M VSS
X0 M P VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
Cw0 M VSS 1.02699e-15
Cw1 P VSS 1.02699e-15
.ends resistor_w1p41_l20_c04048

* resistor_w0p35_l10_s4_4ce3a7, extracted by Magic
.subckt resistor_w0p35_l10_s4_4ce3a7 P M VSS
X0 net_2_145_13_025 M VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X1 net_2_145_13_025 net_1_585_1_025 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 net_1_025_13_025 net_1_585_1_025 VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
X3 net_1_025_13_025 P VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
Cw0 M VSS 4.4941e-16
Cw1 M net_1_585_1_025 5.2135e-16
Cw2 P VSS 4.4866e-16
Cw3 P net_1_585_1_025 5.2135e-16
Cw4 VSS net_1_025_13_025 6.0763e-16
Cw5 VSS net_1_585_1_025 2.9162e-16
Cw6 VSS net_2_145_13_025 6.0688e-16
Cw7 net_1_025_13_025 net_2_145_13_025 5.2135e-16
.ends resistor_w0p35_l10_s4_4ce3a7
