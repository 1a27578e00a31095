* clock4m period jitter at tt, 27 C, with noise currents sized against .noise runs of helper circuits

.param vr_rail=0 vr_trip=0 feed_noise=0 ring_noise=0

* noise currents
* ngspice seeds trnoise from its process id, so the noise is instead read from a file of
* fixed-seed unit samples at 1 ns (model noise_samples, in the testbench) and scaled by a
* transconductance; the file's linear interpolation gives the same density as trnoise
anoise %vd([unit_feed 0 unit_n0 0 unit_n1 0 unit_n2 0 unit_n3 0 unit_n4 0]) noise_samples
Gfeed vdd xdut.vr unit_feed 0 {feed_noise}
Gn0 xdut.n0 0 unit_n0 0 {ring_noise}
Gn1 xdut.n1 0 unit_n1 0 {ring_noise}
Gn2 xdut.n2 0 unit_n2 0 {ring_noise}
Gn3 xdut.n3 0 unit_n3 0 {ring_noise}
Gn4 xdut.n4 0 unit_n4 0 {ring_noise}

* helper supply
Vhelper helper 0 {vdd}

* feed: a copy of the reference with its output held at the nominal VR
xfeed helper 0 feed reference
Vfeed feed 0 dc {vr_rail} ac 1
Hfeed feed_current 0 Vfeed 1

* ring inverter: one free copy for the trip point, one held there for its current noise
Vrail rail 0 {vr_rail}
xtripp trip trip rail rail device_p_w2l1_f1_bvr_5143b6
xtripn trip trip 0 0 device_n_w1l1_f1_6c1a5b
xheldp held held rail rail device_p_w2l1_f1_bvr_5143b6
xheldn held held 0 0 device_n_w1l1_f1_6c1a5b
Vheld held 0 dc {vr_trip} ac 1
Hheld ring_current 0 Vheld 1

* both references steered to their running state, the ring nodes held apart
.include core_nodeset.spice
.nodeset v(xfeed.pg)=0.6 v(xfeed.n1)=0.45 v(xfeed.pc)=0.35 v(xfeed.nc)=0.75 v(xfeed.tg)=0.68 v(xfeed.ga)=0.9 v(xfeed.sum)=0.7
.include ring_ic.spice

* the default reltol leaves a period error of about 55 ps rms that beats with the 1 ns noise
* samples, so it is tightened to bring the floor to a few ps
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set stop = 17u
set step = 1n

* floor run, noise off
* the divider mis-toggles under a step above 1 ns, so the step is held at 0.5 ns
save v(clk) v(vdd) v(xdut.vr)
tran 0.5n $stop
wrdata clk_floor.txt v(clk)
meas tran supply avg v(vdd) from=0.8u to=$stop
let half = supply / 2
meas tran vr_nominal avg v(xdut.vr) from=0.8u to=$stop
meas tran first_rise when v(clk)=$&half rise=1 td=0.8u
meas tran last_rise when v(clk)=$&half rise=41 td=0.8u
let ring_freq = 80 / (last_rise - first_rise)
set vr = "$&vr_nominal"
set ring = "$&ring_freq"

* trip point of the inverter on the nominal rail
alterparam vr_rail = $vr
reset
op
let trip_point = v(trip)
set trip = "$&trip_point"
alterparam vr_trip = $trip
reset

* densities at the ring frequency, interpolated on log scales
noise v(feed_current) Vfeed dec 10 1e5 1e8
setplot previous
let below = frequency le $ring
let low = mean(below) * length(below) - 1
let high = low + 1
let share = ln($ring / frequency[$&low]) / ln(frequency[$&high] / frequency[$&low])
let density = exp(2 * ln(onoise_spectrum[$&low]) + 2 * share * ln(onoise_spectrum[$&high] / onoise_spectrum[$&low]))
set feed_density = "$&density"

noise v(ring_current) Vheld dec 10 1e5 1e8
setplot previous
let below = frequency le $ring
let low = mean(below) * length(below) - 1
let high = low + 1
let share = ln($ring / frequency[$&low]) / ln(frequency[$&high] / frequency[$&low])
let density = exp(2 * ln(onoise_spectrum[$&low]) + 2 * share * ln(onoise_spectrum[$&high] / onoise_spectrum[$&low]))
set ring_density = "$&density"

* white noise of rms A in samples of T, linearly interpolated, has the one-sided density 2 T A^2
let feed_amplitude = sqrt($feed_density / (2 * $step))
let ring_amplitude = sqrt($ring_density / (2 * $step))
set feed_amp = "$&feed_amplitude"
set ring_amp = "$&ring_amplitude"

* noise run
alterparam feed_noise = $feed_amp
alterparam ring_noise = $ring_amp
reset
save v(clk)
tran 0.5n $stop
wrdata clk_noise.txt v(clk)

let ring_mhz = $ring / 1e6
let feed_na = $feed_amp * 1e9
let ring_na = $ring_amp * 1e9
echo "vr_nominal_v = $vr"
echo "trip_point_v = $trip"
echo "ring_freq_mhz = $&ring_mhz"
echo "feed_density_a2_hz = $feed_density"
echo "ring_density_a2_hz = $ring_density"
echo "feed_noise_na = $&feed_na"
echo "ring_noise_na = $&ring_na"
.endc
