* a length with a unit suffix
.subckt with_unit P M VSS
XR1 M P VSS sky130_fd_pr__res_xhigh_po W=1.41 L=20u mult=1 m=1
.ends
