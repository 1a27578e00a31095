* clock4m at 1.08, 1.2 and 1.32 V: frequency of eight output cycles after the start and the mean
* of the ring's rail VR at each supply; tools/reduce.tcl makes the sensitivity. The ideal-feed
* study decks of make ring-bulk (feed.sp) include this file too; their clock has no reference,
* so the node set of core_nodeset.spice finds no node there and sets nothing

.include core_nodeset.spice
.include ring_ic.spice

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
