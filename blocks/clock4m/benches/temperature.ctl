* clock4m at six temperatures: frequency, duty and supply current of eight output cycles
* after the start, each printed with its temperature; tools/reduce.tcl makes the row figures

* the core is steered to its running state and the ring nodes are held apart for the operating
* point, so every run starts oscillating at once
.include core_nodeset.spice
.include ring_ic.spice

.control
set num_threads=1
foreach celsius -25 0 27 50 75 100
  option temp=$celsius
  set tag = $celsius
  if $celsius < 0
    set tag = m25
  end

  * the divider mis-toggles under a step above 1 ns, so the step is held at 0.5 ns
  tran 0.5n 3.6u
  meas tran supply avg v(vdd) from=0.5u to=3.6u
  let half = supply / 2
  let first = 0
  let last = 0
  meas tran first when v(clk)=$&half rise=1 td=0.8u
  meas tran last when v(clk)=$&half rise=9 td=0.8u
  meas tran idd avg i(vdd) from=0.8u to=3.6u
  let freq = 0
  let duty = 0
  if last > first
    let freq = 8 / (last - first)
    let high = v(clk) gt half
    meas tran high_time integ high from=$&first to=$&last
    let duty = 100 * high_time / (last - first)
  end
  * the 27 C output waveform, for the crossing count of make crosscheck
  if $celsius eq 27
    set wr_singlescale
    set wr_vecnames
    wrdata clk_27.txt v(clk)
  end
  let freq_mhz = freq / 1e6
  let idd_ua = -idd * 1e6
  echo "freq_mhz_$tag = $&freq_mhz"
  echo "duty_pct_$tag = $&duty"
  echo "idd_ua_$tag = $&idd_ua"
end
.endc
