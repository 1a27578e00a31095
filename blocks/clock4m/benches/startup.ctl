* clock4m start-up: a run with the supply ramped from 0 to vdd in 1 us, read over its last eight
* cycles after the core has settled (its loop takes 6 to 8 us from the ramp), then a run of the same
* sample with the supply on from the start, the core steered to its running state and the ring
* started by a current pulse on one node; tools/reduce.tcl compares the two runs

.param start=0 kick=0
Ikick 0 xdut.n1 pulse(0 {kick} 20n 1n 1n 3n 1)
.include core_nodeset.spice

.control
set num_threads=1
echo "icore_nominal_ua = 0.317"
foreach pass 1 2
  set run = ramp
  set stop = 12u
  set window = 8.6u
  if $pass = 2
    alterparam start=1
    alterparam kick=20u
    reset
    set run = steady
    set stop = 4.4u
    set window = 1.0u
  end
  save v(clk) v(vdd) @m.xdut.xref.xnmir.xm1.msky130_fd_pr__nfet_01v8_lvt[id]

  * the divider mis-toggles under a step above 1 ns, so the step is held at 0.5 ns
  tran 0.5n $stop
  meas tran supply max v(vdd)
  let half = supply / 2
  let started = 0
  let first = 0
  let last = 0
  meas tran started when v(clk)=$&half rise=1
  meas tran first when v(clk)=$&half rise=1 td=$window
  meas tran last when v(clk)=$&half rise=9 td=$window
  meas tran core avg @m.xdut.xref.xnmir.xm1.msky130_fd_pr__nfet_01v8_lvt[id] from=$window to=$stop
  let freq = 0
  let duty = 0
  if last > first
    let freq = 8 / (last - first)
    let high = v(clk) gt half
    meas tran high_time integ high from=$&first to=$&last
    let duty = 100 * high_time / (last - first)
  end
  let freq_mhz = freq / 1e6
  let icore_ua = core * 1e6
  let start_ns = started * 1e9
  echo "freq_mhz_$run = $&freq_mhz"
  echo "duty_pct_$run = $&duty"
  echo "icore_ua_$run = $&icore_ua"
  echo "start_ns_$run = $&start_ns"
end
.endc
