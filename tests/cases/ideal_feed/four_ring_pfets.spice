* test input of tests/ideal_feed.test: a clock4m netlist with one ring pfet fewer
.subckt clock4m VDD VSS CLK
xref VDD VSS VR reference
xmrp0 n1 n0 VR VR device_p_w2l1_f1_bvr_5143b6
xmrn0 n1 n0 VSS VSS device_n_w1l1_f1_6c1a5b
xmrp1 n2 n1 VR VR device_p_w2l1_f1_bvr_5143b6
xmrp2 n3 n2 VR VR device_p_w2l1_f1_bvr_5143b6
xmrp3 n4 n3 VR VR device_p_w2l1_f1_bvr_5143b6
xmlp l1 n0 VDD VDD device_p_w0p42l4_f1_db9bc0
.ends
.subckt reference VDD VSS OUT
.ends
