* two buffers of lvt inverters at tt, 1.2 V: one driven by a pulse of 100 ns period, the other by a
* waveform whose rising edges come 100.2 ns and 99.8 ns apart in turn, 200 ps rms period jitter
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
Vdd vdd 0 1.2

Vsteady a 0 pulse(0 1.2 10n 1n 1n 49n 100n)
Vmodulated b 0 pwl(0 0 10n 0 11n 1.2 60n 1.2 61n 0 110.2n 0 111.2n 1.2 160n 1.2 161n 0 200n 0) r=0

XPA1 a1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 mult=1 m=1
XNA1 a1 a 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
XPA2 steady a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 mult=1 m=1
XNA2 steady a1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
C1 steady 0 20f

XPB1 b1 b vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 mult=1 m=1
XNB1 b1 b 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
XPB2 modulated b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 mult=1 m=1
XNB2 modulated b1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
C2 modulated 0 20f

.control
tran 0.1n 4.1u
meas tran first_rise when v(modulated)=0.6 rise=1
meas tran last_rise when v(modulated)=0.6 rise=41
let meas_period_ns = (last_rise - first_rise) / 40 * 1e9
print meas_period_ns
set wr_singlescale
set wr_vecnames
wrdata buffers.txt v(steady) v(modulated)
echo done
.endc
.end
