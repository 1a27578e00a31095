* a good resistor, then one whose parameter is an expression
.subckt late_bad P M VSS
XR1 M N VSS sky130_fd_pr__res_xhigh_po W=1.41 L=20 mult=1 m=1
XR2 N P VSS sky130_fd_pr__res_xhigh_po W=1.41 L={lseg} mult=1 m=1
.ends
