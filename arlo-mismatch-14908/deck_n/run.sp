* stand-in
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/tests/cases/mismatch/nfet_11of10.spice
.temp 27
Vdd vdd 0 1.08
I1 vdd g1 2e-6
E1 h1 0 g1 0 1
V1_D2 h1 d1_D2 0
X1 g1 d1_D2 0 0 mirror_n_w2l1_u2_r1x1_04e446
I2 vdd g2 2e-6
E2 h2 0 g2 0 1
V2_D2 h2 d2_D2 0
X2 g2 d2_D2 0 0 mirror_n_w2l1_u2_r1x1_04e446
.control
set num_threads=1
op
let ratio_error_1_d2 = 100 * (i(v1_D2) / (1.0 * 2e-6) - 1)
print ratio_error_1_d2
let ratio_error_2_d2 = 100 * (i(v2_D2) / (1.0 * 2e-6) - 1)
print ratio_error_2_d2
.endc
.end
