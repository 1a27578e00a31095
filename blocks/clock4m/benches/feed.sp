* clock4m_feed_vr: the ring, level stage, divider and output fed by an ideal 3.32 uA (design review DR14)
* A study bench, hand-written: the frequency at 1.08, 1.2 and 1.32 V with the reference replaced
* by an ideal current source of the typical I_REF, so that the supply sensitivity is the ring's own.
* make ring-bulk writes the same deck for clock4m_feed_vdd, whose ring pfets have their bulk on VDD.
* tools/reduce.tcl supply makes the sensitivity from the printed frequencies.

xdut vdd 0 clk clock4m_feed_vr
Vdd vdd 0 {vdd}
Cload clk 0 50f
.param ifeed=3.32u

.ic v(xdut.n0)=0 v(xdut.n1)=0.6 v(xdut.n2)=0 v(xdut.n3)=0.6 v(xdut.n4)=0

.control
set num_threads=1
foreach supply 1.08 1.2 1.32
  alterparam vdd=$supply
  reset
  set tag = v132
  if $supply < 1.1
    set tag = v108
  end
  if $supply = 1.2
    set tag = v120
  end

  * the divider mis-toggles under a step above 1 ns, so the step is held at 0.5 ns
  tran 0.5n 3.6u
  let half = $supply / 2
  let first = 0
  let last = 0
  meas tran first when v(clk)=$&half rise=1 td=0.8u
  meas tran last when v(clk)=$&half rise=9 td=0.8u
  meas tran vr avg v(xdut.vr) from=0.8u to=3.6u
  let freq = 0
  if last > first
    let freq = 8 / (last - first)
  end
  let freq_mhz = freq / 1e6
  echo "freq_mhz_$tag = $&freq_mhz"
  echo "vr_v_$tag = $&vr"
end
.endc
.end
