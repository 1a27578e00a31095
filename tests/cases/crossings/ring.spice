* ring of five lvt inverters at tt, 1.2 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
Vdd vdd 0 1.2

XP0 n1 n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 mult=1 m=1
XN0 n1 n0 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
C1 n1 0 20f
XP1 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 mult=1 m=1
XN1 n2 n1 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
C2 n2 0 20f
XP2 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 mult=1 m=1
XN2 n3 n2 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
C3 n3 0 20f
XP3 n4 n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 mult=1 m=1
XN3 n4 n3 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
C4 n4 0 20f
XP4 n0 n4 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 mult=1 m=1
XN4 n0 n4 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 mult=1 m=1
C0 n0 0 20f

* a state that no odd ring can hold starts it
.ic v(n0)=0 v(n1)=1.2 v(n2)=0 v(n3)=1.2 v(n4)=0

.control
tran 10p 80n

* rising edges, counted as below 0.6 V then at or above
let state = v(n0) ge 0.6
let samples = length(state)
let steps = state[1,samples-1] gt state[0,samples-2]
let rises = mean(steps) * length(steps)
let first = rises - 8

* last 8 rising cycles
meas tran window_start when v(n0)=0.6 rise=$&first
meas tran window_end when v(n0)=0.6 rise=last

* high time, from each rise to the next fall
let high_time = 0
let k = 0
while k lt 8
  let rise_index = first + k
  let fall_index = k + 1
  meas tran rise_time when v(n0)=0.6 rise=$&rise_index
  meas tran fall_time when v(n0)=0.6 fall=$&fall_index from=$&window_start
  let high_time = high_time + fall_time - rise_time
  let k = k + 1
end

let freq_mhz = 8 / (window_end - window_start) / 1e6
let duty_pct = 100 * high_time / (window_end - window_start)
print rises freq_mhz duty_pct

set wr_singlescale
set wr_vecnames
wrdata ring.txt v(n0)
echo done
.endc
.end
