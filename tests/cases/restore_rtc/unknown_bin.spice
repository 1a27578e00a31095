* a bin that the kit does not have
.subckt odd_bin P M VSS
X0 M P VSS sky130_fd_pr__res_xhigh_po_1p00 l=20
.ends odd_bin
