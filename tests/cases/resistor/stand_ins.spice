* stand-ins for the bench's cells, each off its drawn value by a known amount

* 22 um for 20 um
.subckt resistor_w1p41_l20_c04048 P M VSS
XR1 M P VSS sky130_fd_pr__res_xhigh_po W=1.41 L=22 mult=1 m=1
.ends

* three of the four segments
.subckt resistor_w0p35_l10_s4_4ce3a7 P M VSS
XR1 N1 P VSS sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1
XR2 N2 N1 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1
XR3 M N2 VSS sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1
.ends

* as drawn
.subckt resistor_w0p69_l4_s3_21290d P M VSS
XR1 N1 P VSS sky130_fd_pr__res_xhigh_po W=0.69 L=4 mult=1 m=1
XR2 N2 N1 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=4 mult=1 m=1
XR3 M N2 VSS sky130_fd_pr__res_xhigh_po W=0.69 L=4 mult=1 m=1
.ends

* as drawn, with each segment's ends the other way round
.subckt resistor_w2p85_l8_s2_373e0e P M VSS
XR1 P N1 VSS sky130_fd_pr__res_xhigh_po W=2.85 L=8 mult=1 m=1
XR2 N1 M VSS sky130_fd_pr__res_xhigh_po W=2.85 L=8 mult=1 m=1
.ends

* two in parallel
.subckt resistor_w5p73_l12_2060f5 P M VSS
XR1 M P VSS sky130_fd_pr__res_xhigh_po W=5.73 L=12 mult=2 m=2
.ends
