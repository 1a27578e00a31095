mimcap array capacitance of the gallery arrays against the drawn value

* the drawn value of an array is its active units times the kit's model of one unit,
* ca (w + dw)^2, with ca = 2 fF/um2 and dw = 0.15 um (sw_cap_mim_ca and sw_cap_mim_dw in
* parameters_cap_nom.spice, which the tt, ss and ff corners all read). expanded, that is
* the area times 2 fF/um2, plus 0.3 fF/um times w + l as the perimeter term, plus 0.045 fF.
* the dummy units hold both plates on BOT, so they are not in the drawn value
*
* each array's TOP is driven with 1 V of ac at 1 MHz and its BOT is held by a 0 V source,
* whose current over 2 pi f is the capacitance between the ports. current that leaves TOP
* for the substrate does not pass that source

Vtop top 0 dc 0 ac 1

* load unit, W = 7 um
Vb7 b7 0 0
X7 top b7 mimcap_w7_1x1_dbc236

* decoupling, 4 by 5 units of 7 um
Vb7x20 b7x20 0 0
X7x20 top b7x20 mimcap_w7_4x5_832a1b

* 3 by 3 units of 4 um inside a ring of dummies
Vb4x9d b4x9d 0 0
X4x9d top b4x9d mimcap_w4_3x3_d_9607e9

* two units of the smallest size, 2 um
Vb2x2 b2x2 0 0
X2x2 top b2x2 mimcap_w2_2x1_2a834e

.control
set num_threads=1
ac lin 1 1e6 1e6
let ca = 2e-15
let dw = 0.15
let omega = 2 * pi * 1e6
let mimcap_error_w7_pct = 100 * (imag(i(vb7)) / omega / (1 * ca * (7 + dw)^2) - 1)
let mimcap_error_w7x20_pct = 100 * (imag(i(vb7x20)) / omega / (20 * ca * (7 + dw)^2) - 1)
let mimcap_error_w4x9d_pct = 100 * (imag(i(vb4x9d)) / omega / (9 * ca * (4 + dw)^2) - 1)
let mimcap_error_w2x2_pct = 100 * (imag(i(vb2x2)) / omega / (2 * ca * (2 + dw)^2) - 1)
print mimcap_error_w7_pct mimcap_error_w7x20_pct mimcap_error_w4x9d_pct mimcap_error_w2x2_pct
.endc
.end
