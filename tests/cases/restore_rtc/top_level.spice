* a resistor outside any subcircuit, fed 100 nA
Vss vss 0 0
Ia vss p 100n
XR1 vss p vss sky130_fd_pr__res_xhigh_po W=1.41 L=20 mult=1 m=1
.control
op
let total = v(p) / 100n
print total
.endc
.end
