* no length
.subckt no_length P M VSS
XR1 M P VSS sky130_fd_pr__res_xhigh_po W=1.41 mult=1 m=1
.ends
