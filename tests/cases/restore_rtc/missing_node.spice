* a resistor line with one node missing
.subckt short_node P M VSS
XR1 M P sky130_fd_pr__res_xhigh_po W=1.41 L=20 mult=1 m=1
.ends
