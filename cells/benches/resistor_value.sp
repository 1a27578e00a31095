resistor value of the gallery resistors against their drawn value

* each resistor is fed 100 nA from P, with M and the ring at ground, so at most 30 mV
* stands across a cell and the voltage coefficients of the body and of the substrate
* move its value by less than 0.01 %
*
* drawn value of one segment, from sky130_fd_pr__res_xhigh_po at its typical parameters:
*   squares  (l - 0.0592) / we, where we = w - 0.056 - 0.0672 * max(0.69 - w, 0)
*   body     2000 ohm per square
*   heads    2 * 188.2 / (we + 1.41)
* the voltage and temperature coefficients, the wiring and the corner are left out and
* make up the error; ngspice drops the body's tc1 and tc2, because the body's value
* depends on its own voltage, so only the heads follow the temperature (-0.03 to -0.16 %
* at 100 C)
.func we(w) {w - 0.056 - 0.0672 * max(0.69 - w, 0)}
.func segment(w, l) {2000 * (l - 0.0592) / we(w) + 2 * 188.2 / (we(w) + 1.41)}
.csparam itest = 100n
.csparam drawn_w1p41_l20 = {segment(1.41, 20)}
.csparam drawn_w0p35_l10_s4 = {4 * segment(0.35, 10)}
.csparam drawn_w0p69_l4_s3 = {3 * segment(0.69, 4)}
.csparam drawn_w2p85_l8_s2 = {2 * segment(2.85, 8)}
.csparam drawn_w5p73_l12 = {segment(5.73, 12)}
Vss vss 0 0

* w 1.41, 20 um
Ia vss pa 100n
Xa pa vss vss resistor_w1p41_l20_c04048

* w 0.35, four segments of 10 um
Ib vss pb 100n
Xb pb vss vss resistor_w0p35_l10_s4_4ce3a7

* w 0.69, three segments of 4 um
Ic vss pc 100n
Xc pc vss vss resistor_w0p69_l4_s3_21290d

* w 2.85, two segments of 8 um
Id vss pd 100n
Xd pd vss vss resistor_w2p85_l8_s2_373e0e

* w 5.73, 12 um
Ie vss pe 100n
Xe pe vss vss resistor_w5p73_l12_2060f5

.control
set num_threads=1
op
let resistor_error_w1p41_l20_pct = 100 * (v(pa) / itest / drawn_w1p41_l20 - 1)
let resistor_error_w0p35_l10_s4_pct = 100 * (v(pb) / itest / drawn_w0p35_l10_s4 - 1)
let resistor_error_w0p69_l4_s3_pct = 100 * (v(pc) / itest / drawn_w0p69_l4_s3 - 1)
let resistor_error_w2p85_l8_s2_pct = 100 * (v(pd) / itest / drawn_w2p85_l8_s2 - 1)
let resistor_error_w5p73_l12_pct = 100 * (v(pe) / itest / drawn_w5p73_l12 - 1)
print resistor_error_w1p41_l20_pct resistor_error_w0p35_l10_s4_pct resistor_error_w0p69_l4_s3_pct
print resistor_error_w2p85_l8_s2_pct resistor_error_w5p73_l12_pct
.endc
.end
