* clock4m at the corner's own temperature and supply: frequency of eight output cycles after
* the start, for the mismatch samples of make mc200

.include core_nodeset.spice
.include ring_ic.spice

.control
set num_threads=1

* the divider mis-toggles under a step above 1 ns, so the step is held at 0.5 ns; 5.2 us
* holds eight cycles after the start down to about 2 MHz, where a slow sample lies
tran 0.5n 5.2u
meas tran supply avg v(vdd) from=0.5u to=5.2u
let half = supply / 2
let first = 0
let last = 0
meas tran first when v(clk)=$&half rise=1 td=0.8u
meas tran last when v(clk)=$&half rise=9 td=0.8u
let freq = 0
if last > first
  let freq = 8 / (last - first)
end
let freq_mhz = freq / 1e6
echo "freq_mhz = $&freq_mhz"
.endc
