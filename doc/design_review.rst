Design review
=============

The plan of arlo-cells ("arlo-cells architecture") was examined once before any design work for faults of ordinary operation, of limits and mode changes, and of budgets, which gave DR1 to DR10. DR11 was found afterwards by a feasibility simulation of the revised plan, DR12 to DR16 were found when the changed ring was examined once more, and the second review added R2-1 to R2-4 from a reading of the plan and the specification, with nothing simulated. A schematic-level feasibility study of the revised reference gave DR17, and the reference it proposed was examined once more with a mismatch study of its form (DR18 to DR23). The frequency trim that DR18 added was examined once (DR24 to DR28). Each finding is tracked below by the test, bench, fault or run that covers it and by whether that test exists in the project.

The generator core is in place: the device, guard and mirror generators with their refusal tcltests, the guard ring check (``make check-guards``, which reads blocks through their subcells) with the guard_ring_removed and guard_ring_opened faults, ``[[rebuilt]]`` comparing the committed views in ``xschem/`` with those built in ``build/xschem/``, and the mismatch rows of every gallery mirror at 1.08 V. clock4m is drawn at schematic level (reference, ring, level stage, divider and output buffer), the hand sizing (``make sizing``) predicts it from a device table of ngspice fits, and the temperature, supply and startup benches measure every binding row on the schematic in both resistor views, with the faults that need no layout. ``make mc200`` gives the untrimmed yield. The layout, the trim and the CACE datasheet do not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 22 8

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
     - status
   * - DR1
     - high
     - ngspice drops the temperature coefficients of the kit's behavioural res_xhigh_po, and the kit states tc1 as -2.47e-3 in the combined library and -1.47e-3 in the libs.ref card. With the PTDC at x = 0.55 of I_REF the box drift was 13 to 505 ppm/C on the kit's models and 1440 to 3737 ppm/C with the coefficients restored.
     - The drift row must pass in both views, ``signoff`` on the kit's models and ``make drift-rtc`` with the combined library's coefficients read from the kit file. x is capped near 0.15, the NTDC carries the supply coefficient, and the sizing script prints both views beside the libs.ref figure.
     - A tcltest of the resistor substitution that expects R(-25)/R(25) = 1.130 and R(100)/R(25) = 0.830 within 0.2 % and fails on 1.083 and 0.908. The gap between the views at tt is covered by the DR12 run, which replaces the x-based figure.
     - exists: ``tests/restore_rtc.test`` holds the ratios, and ``make drift-rtc`` runs the temperature bench in CI in the restored view, each corner's drift judged against the row (``tests/reduce.test``, drifts cases)
   * - DR2
     - high
     - At ss, -25 C, 1.08 V with the constant-gm branch at zero, the ring ran on I_C2 alone at 1 to 2.3 MHz with a 50 % duty cycle. A settled figure judged on duty alone read 1.
     - A sample counts as settled only when its last eight output cycles lie within 3 % of its own steady frequency, taken from a second run, and its duty cycle is 45 to 55 %. A fault removes the start-up device.
     - ``[[fault]] startup_device_removed`` must fail spec:startup.
     - exists: the fault gives a settled share of 0 over the 40 samples (``signoff run signoff/clock4m.toml``)
   * - DR3
     - medium
     - With one ring stage shorted every frequency is 0, and the drift reduction divided 0 by 0. The planted fault then ended in a Tcl domain error and counted as a crash instead of a catch.
     - A bench prints definite failing figures for a stopped ring (frequency 0, drift 1e6 ppm/C, duty 0, settled 0). Missing or garbled input is still an error.
     - tcltests of the reducers with an all-zero sweep, with only the 27 C frequency at 0 and with a garbled line, and ``[[fault]] ring_stage_shorted`` caught on spec:frequency.
     - exists: ``tests/reduce.test``, and the shorted stage reads 0 MHz at tt
   * - DR4
     - medium
     - The triode-W fault can only be caught where the clean copy passes drift, and doubling the smaller triode branch moved ss drift only to about +953 ppm/C.
     - The fault doubles the triode device whose width sets I_C2 and must move drift past the limit at some corner in both views, so it is also a command fault on ``make drift-rtc``. A fault that is not caught stays listed as a miss, and the design is not weakened to catch it.
     - ``signoff run`` with ``[[fault]] triode_width_doubled`` failing spec:drift and ``make drift-rtc``.
     - partly: ``make drift-rtc`` on the patched copy fails (1091 to 1463 ppm/C at tt, ff and sf), but the kit view reads 154 to 523 ppm/C, so spec:drift does not catch it. The miss is the pending row clock4m:faults:triode_width_doubled
   * - DR5
     - medium
     - The generators could not draw the planned mirrors. The PTDC needs a 1:4 nfet pair with split sources, the summing mirror then needed seven nfet and six pfet entries that cannot share a centroid at one unit each, and the masters drew 11.4 uA instead of 8.
     - The mirror generator takes a source net and a unit count for each entry, and refuses one unit per entry where common centroid needs an even count and any finger W under 0.42 um. The current-fed ring (DR11) removed the seven- and six-entry mirrors, and the generator keeps the capability.
     - Gallery cells of a split-source 1:4 mirror and a 7-entry mirror of 2 units, which must pass DRC and LVS, and a tcltest of the refusals. ``[[fault]] mirror_ratio_trimmed`` (summing mirror output trimmed by 20 %) must fail spec:frequency.
     - exists: the gallery cells, the refusal tcltests, and mirror_ratio_trimmed, which reads 3.34 MHz at tt
   * - DR6
     - medium
     - ``[[rebuilt]]`` compared a file with itself, because the view writer wrote into the committed ``xschem/`` folder.
     - Views are written under ``build/xschem/``, and each committed view in ``xschem/`` is compared with the one just built.
     - The ``[[rebuilt]]`` items of each ``signoff run``, naming both paths.
     - exists for every cell that clock4m uses and for the reference and clock4m schematics and symbols
   * - DR7
     - medium
     - The PTDC has only about 63 mV across R, so its offset alone gave 2.6 to 8.4 % sigma of frequency at x = 0.5, and the masters added about 5 %. These terms are common to all stages and do not average over the five ring copies.
     - The sizing script computes the sigma of frequency term by term against a budget of 3 % at tt, and the area is rechecked for the larger devices. R2-1 tightens this budget.
     - ``make mc200`` and the 40 samples at tt, with sigma over mean of frequency within a factor of 2 of the sizing figure.
     - exists: the hand sizing gives 10.4 % term by term (``make sizing``), ``make mc200`` gives 10.1 % over 200 samples at tt, and the 40 startup samples at ss, -25 C, 1.08 V give 10.7 % (sigma over mean of the steady runs)
   * - DR8
     - medium
     - The planned passive crossings were the harmless pairings. ss with low resistance raises x and moved ss drift to about +995 ppm/C, and ff with high resistance gave about -956 ppm/C.
     - The crossings include ss and ff with both resistor corners, and the sizing script prints them.
     - The temperature bench at ss with res low and at ff with res high, recorded in doc/.
     - exists: ``make crossings``, which CI runs, judges the temperature bench's drift at every crossing in both views against the drift row, worst 835 ppm/C at fs with high resistance (kit view) and 813 ppm/C at ff with high resistance (restored)
   * - DR9
     - medium
     - The locked rows, the project's own drift check and the faults need about 340 transient runs rather than 100, and a 200-sample datasheet over every condition would take 21,000 runs.
     - The plan carries a run table, each extracted run must take 5 s or less, and the datasheet takes its 200 samples at tt and 27 C only.
     - A timed ``signoff run`` on two cores, recorded in doc/.
     - partly: each bench is timed on one thread (doc/clock4m.rst), and the clean-clone CI run held to two cores passed in 34 min 55 s (commit 3671174), of which the clock4m configuration took about 24 minutes at schematic level; no extracted run exists yet
   * - DR10
     - low
     - The jitter stretch limit was 100 ps in the plan's table and 250 ps in the locked limits.
     - The limit is 100 ps in both.
     - ``signoff validate`` and the lock check on the locked limits file.
     - exists
   * - DR11
     - high
     - A ring starved per stage ("Improvement of the Oscillation Frequency Characteristic of Conventional Voltage Controlled Ring Oscillator", sections II and III) moved by -6 %/V (ss, -25 C) to -86 %/V (ff, 100 C) at a constant 5.7 uA. The best reference of constant-gm and triode branches reached 30.5 %/V and 1224 ppm/C at worst, so no reference current can cancel that spread.
     - The ring is current-fed, with five inverters on a rail VR fed by one long pfet copy of I_REF, which gave +1.3 to +4.0 %/V at every corner and temperature. The divider is a static master-slave flip-flop, because a TSPC divider failed when hot.
     - The supply bench at every corner and at -25, 27 and 100 C, first with an ideal feed and then with the real reference, recorded in doc/.
     - exists: the ideal feed gives 1.3 to 2.4 %/V (``make ring-bulk``) and the block 2.0 to 7.9 %/V (``signoff run signoff/clock4m.toml``)
   * - DR12
     - high
     - With the triode gates driven by a VGS of the constant-gm core, the NTDC goes as R^-0.7 to R^-1, so I_REF's sensitivity to the resistor is 0.9 to 1.15 and the views differ by 2100 to 3000 ppm/C at tt. The core's offset also reaches I_REF with a weight of 0.45 to 0.58.
     - The gap is budgeted through s = -d ln I_REF / d ln R at about 0.2. The triode gates are biased from a node whose overdrive does not follow the core current, or the PTDC resistor includes a triode array.
     - At tt and 27 C, s from scaling every res_xhigh_po by 0.83 and 1.13, and ``make drift-rtc`` minus the ``signoff`` drift equal to S s 2900 ppm/C within 20 %.
     - exists at the reference: ``tests/reference.test`` gives s = 0.300 and a gap of 753 against 870 ppm/C; the block-level drift waits for the temperature bench
   * - DR13
     - medium
     - The DR2 patch that cut I_C1 could not fail the startup bench, because both runs used the patched netlist and agreed within 3 %. A stuck core now leaves the ring unfed in any case.
     - The I_C1 patch is dropped. The settled reduction is covered by unit tests, and startup_device_removed stays as the circuit case.
     - tcltests in which last cycles at 0.969 and 1.031 of steady give 0, at 0.98 give 1, and duty of 44.9 and 55.1 % gives 0, in both orders of the two runs. ``signoff run`` with ``[[fault]] startup_device_removed``.
     - exists: ``tests/reduce.test`` and the fault, caught with a share of 0
   * - DR14
     - medium
     - With the ring's pfets in an n-well tied to VDD, their back bias moves VR by about 55 mV over 1.08 to 1.32 V at ss, -25 C. That gives about -35 %/V before the reference adds anything.
     - The ring has its own n-well tied to VR, its schematic bulk is VR so that LVS holds the tie, and the guard ring check accepts VR for that well.
     - The ideal-feed supply bench with the ring bulk at VR and at VDD, recorded in doc/.
     - exists: ``make ring-bulk`` gives 2.2 %/V with the bulk on VR and 14.5 %/V on VDD at ss, -25 C, where VR moves 33 mV over the supply range instead of 0.07 mV
   * - DR15
     - low
     - An NTDC target of -1200 ppm/C left I_REF at -600 ppm/C and sf at +1222 ppm/C.
     - With x = 0.15 the NTDC target is about -1940 ppm/C, and the sizing script prints the NTDC and I_REF coefficients at each corner.
     - The output of the sizing script at each corner.
     - exists: ``make sizing`` prints the I_C1, I_C2 and I_REF slopes and the ring's need at each corner
   * - DR16
     - low
     - The steady run of the startup bench started from the operating point, which is the metastable point of an odd ring, so a good sample could read 0.
     - The steady run is started by a current pulse of a few nanoseconds on one ring node.
     - The start time of the steady run printed for all 40 samples, each under a stated bound.
     - exists: start_ns_steady must lie under 1000 ns, the start of the steady run's window, for settled to be 1 (``tests/reduce.test``); the 40 samples start at 42 to 224 ns
   * - R2-1
     - high
     - With no trim and a budgeted sigma of 3 % at tt, 27 C, the limits of 4 MHz ±5 % lie at 1.67 sigma, so 9.6 % of parts fall outside 3.8 to 4.2 MHz when centred and about 21 % at a nominal of 4.1 MHz. The frequency row takes one nominal sample and ``make mc200`` only reports its yield, so every row still passes. This holds as a reading of the plan's figures, and a simulation to confirm it is not run yet because clock4m is not built.
     - The clock4m description carries the rule that the sigma of frequency at tt, 27 C is budgeted at 1.6 % or less with the nominal centred, so that 3 sigma fits within 5 % (0.18 % outside). ``make mc200`` fails when the frequency yield at tt, 27 C is below the figure stated there.
     - ``make mc200`` failing below the stated frequency yield at tt, 27 C, and the sigma budget of the sizing script.
     - partly: the hand sizing prints D + 50 s_f against the drift limit (1436 ppm/C, a miss), and ``make mc200`` fails with 38.5 % of its 200 untrimmed samples in band (sigma 10.1 %); the trim is not built
   * - R2-2
     - medium
     - If part of I_REF does not depend on the constant-gm core and the start-up fails, the ring runs on that part alone (say 2.5 MHz at 50 % duty). The steady run starts from an operating point and kicks only a ring node, and zero current is a valid operating point of the core, so it can also give 2.5 MHz and settled = 1, and a removed start-up device can pass the same way. This holds as a reading of the plan, whose steady run forces no core node, and a simulation to confirm it is not run yet because clock4m is not built.
     - The startup bench description carries the rule that the steady run forces the core into its running state (initial conditions or a pulse on its gate nodes) and then releases it. The bench prints settled = 0 unless the core current is then near its designed value.
     - The steady run of the startup bench with the core forced on and the core-current condition, and ``[[fault]] startup_device_removed`` failing spec:startup.
     - exists: the steady run starts from node sets of the running core, settled compares the core currents, and the fault is caught
   * - R2-3
     - high
     - The core current rises 2.6 times with the resistor coefficients and 1.4 times without while R falls 1.36 times, so the core follows R^-2.0 and the PTDC alone at x = 0.15 gives s = 0.30, a gap of about 740 ppm/C whose half plus the ±700 ppm/C corner spread exceeds 1000. One weak-inversion VGS puts the triode device itself below threshold (again R^-2), and two stacked ones with 0.4 V of overdrive move the gate about 67 mV per unit of ln I, so the NTDC goes as R^-0.35 and s is about 0.60, a gap near 1480 ppm/C. This holds as a reading of the plan's figures, and a simulation to confirm it is not run yet because the reference is not built.
     - The clock4m description carries the rule that the PTDC resistor is a res_xhigh_po in series with a triode array, and that s is budgeted as the sum of the PTDC and NTDC terms. The poly share that gives s = 0.2 is fixed before layout starts.
     - The s figure of the sizing script at tt with every res_xhigh_po scaled by 0.83 and 1.13, and the gap of ``make drift-rtc`` against the ``signoff`` drift.
     - exists: s = 0.281 by hand and 0.300 simulated at tt (``make sizing``, ``tests/reference.test``)
   * - R2-4
     - medium
     - The compensation names sf with low resistance and fs with high resistance as adverse, but the crossings run only ss and ff and the locked corners set no resistor corner. At sf with R 15 % low, I_C1 rises 1.38 times and x goes from 0.15 to 0.196, which raises the coefficient of I_REF by about 220 ppm/C and that of frequency by about 185, so the expected 950 ppm/C (+700 and half the 500 ppm/C gap) becomes about 1137 ppm/C, a miss, while ss needs only 180 ppm/C more than tt and passes. This holds as a reading of the plan's figures, and a simulation to confirm it is not run yet because clock4m is not built.
     - The clock4m description carries the rule that the crossings include sf with low resistance and fs with high resistance. The temperature bench, which measures drift, runs every passive crossing in both resistor views instead of the shortest bench.
     - The temperature bench at sf with res low and at fs with res high, in both resistor views.
     - exists: ``make crossings``, which CI runs and which judges each drift against the row, gives 480 and 621 ppm/C at sf with low resistance and 835 and 669 ppm/C at fs with high resistance (kit and restored views)
   * - feasibility study of the reference
     - high
     - The plan's first reference, a poly-only PTDC carrying about 40 % of I_REF with an NTDC gated by two stacked weak-inversion VGS, failed the drift and supply rows at schematic level in both resistor views (see DR17). The study tried three sizings at all five corners with kit devices, no layout and no mismatch.
     - The plan adopts the form that met every binding row: an L = 1 um ring, a PTDC resistor of about 15 % res_xhigh_po in series with a triode nfet W 1 L 8 gated by a strong-inversion diode, a cascoded 1:8 core, one NTDC triode branch of 11 to 14 % of I_REF, and a wide summing diode (W 128 L 4). The design keeps the second, subtracted NTDC branch of the specification, for example a pfet triode branch.
     - The hand sizing (``blocks/clock4m/sizing.tcl``) and the reference bench in both resistor views at the five corners, then the temperature and supply benches of the block.
     - exists: at schematic level every binding row is met at every corner in both views (doc/clock4m.rst)
   * - frequency trim
     - high
     - The study's form has an untrimmed sigma of frequency of 8.4 % at tt, 27 C (200 samples), so about half of the parts leave 4 MHz ±5 %, and 1.6 % by area alone would take about 26000 um2 of gate (see DR18).
     - A one-temperature trim TRIM[4:0] of binary-weighted, gate-switched entries of the summing mirror, drawn in one common-centroid array with two units per step, nominal code 10000, about 1 % of frequency a step and a range of at least four sigma. Every row and fault is judged at the nominal code.
     - The code-law bench in CI, ``make mc200`` with the yield before and after the trim, the drift of mismatch samples at the adverse pairings, and the extreme codes on the startup and supply benches.
     - not written yet
   * - DR17
     - high
     - The plan's first reference (poly-only PTDC with about 40 % of I_REF, NTDC gated by two stacked weak-inversion VGS, L = 0.5 um ring) had s of 0.76 to 0.86. Its drift reached -2002 ppm/C (fs, signoff view) and +1771 ppm/C (sf, coefficients restored), and its supply sensitivity +65 %/V (ss, -25 C), because the summing node had no headroom at 1.08 V.
     - An L = 1 um ring, a PTDC resistor of about 15 % poly in series with a long triode nfet gated by a strong-inversion diode (s about 0.35), a cascoded core and copies, and a wide summing diode. That form met drift (-533 to +745 ppm/C over both views and the adverse resistor corners) and supply (+19.3 %/V worst), and the second, subtracted NTDC branch is kept.
     - The temperature bench at every corner in both views (``signoff`` and ``make drift-rtc``), the supply bench at every corner and at -25, 27 and 100 C, and the hand sizing's s against the scaled-resistor run.
     - exists: drift 440 to 872 ppm/C (kit view) and 400 to 770 ppm/C (restored), supply 7.9 %/V at worst
   * - DR18
     - high
     - 200 samples of the DR17 form at tt, 27 C gave a sigma of I_REF of 11.1 % and of frequency 8.4 % (9.6 % in 40 closed-loop samples), so about half the parts leave 4 MHz ±5 %. The core runs in weak inversion at 0.37 uA and the triode gate diode doubles every offset. Scaling the core five times (14600 um2 of gate) reached only 2.2 %.
     - The one-temperature frequency trim (TRIM[4:0]), every row judged at the nominal code, ``make mc200`` failing under 99 % trimmed yield in band, the untrimmed sigma budgeted with the drift (DR24), and 1.6 % untrimmed kept as a goal of the topology.
     - ``make mc200`` with its yield before and after the trim, and the hand sizing's term-by-term sigma against 40 samples at tt.
     - partly: ``make mc200`` gives the untrimmed yield (38.5 %) and sigma (10.1 % against 10.4 % by hand); the trim and the trimmed yield are not built
   * - DR19
     - high
     - The start-up cannot start a core whose resistor is a triode gated from a copy of the core. Current injected into the nfet gate node leaves the pfet gate near VDD and the triode gate near 0.1 V, so the core stays off and the ring runs on the start-up current times the copy ratio (hand case at ss, -25 C, 1 us to 1.08 V). Cascode biases fed from the core behave the same way.
     - The start-up pulls the pfet gate down, or drives the triode gate and the cascode bias nodes as well, and is turned off by a copy of the core current. An operating point at every corner must land in the running state.
     - The startup bench at the row's ramp and at slower ramps, printing the core current and the triode gate voltage, and ``[[fault]] startup_device_removed``.
     - partly: the bench at the row's 1 us ramp prints the core current of every sample and the fault is caught; slower ramps and the triode gate voltage are not run
   * - DR20
     - medium
     - Counting a sample as settled only when the core current is within 20 % of its designed value fails good samples once the core's own sigma is several per cent.
     - Settled compares the ramp run's core current with the same sample's steady run, within 3 %, with a floor at half the nominal current that rejects the zero state.
     - Reducer tests: a sample at 1.25 times nominal in both runs gives 1, a sample at 0 in both gives 0, and unequal runs in both orders.
     - exists: ``tests/reduce.test``
   * - DR21
     - medium
     - The planned triode fault, the NTDC triode's W doubled, moves the signoff view by -380 to -820 ppm/C and may not fail the restored view at all, while the PTDC's series triode now sets the drift.
     - The named fault doubles the PTDC series triode (s rises to about 0.9 and both views fail). The NTDC triode doubled is a second named fault, listed as a miss where it is not caught.
     - ``signoff run`` with both patches, and ``make drift-rtc`` on each patched copy. The second fault is the pending row arlo:fault:ntdc_triode_width_doubled.
     - exists: the NTDC triode doubled is caught in both views (1335 to 1931 ppm/C in the kit view, 910 to 1497 ppm/C restored). The series triode doubled is caught by ``make drift-rtc`` only, a listed miss in the kit view (see DR4)
   * - DR22
     - medium
     - The headroom budget used the VR of the L = 0.5 um ring at ss. With L = 1 um, VR is 0.81 to 0.84 V at -25 C, so the feeding device has at most about 0.27 V at 1.08 V, sf is the worst corner, and the study's supply margin is 0.7 %/V.
     - Headroom is checked at sf and ss, -25 C, 1.08 V, and the hand sizing prints every source's VDS - VDsat.
     - The supply bench at sf, -25 C with low resistance, with probes of the feed's VSD.
     - partly: the hand sizing prints the feed's margin at 1.08 V, -25 C (2.9 UT at sf and ss, a miss of the 4 UT budget), and the supply bench gives 7.2 %/V at sf and 7.9 %/V at ss, -25 C; the low-resistance case and the probe of VSD are not run
   * - DR23
     - medium
     - The CI budget rests on 5 s runs of a smaller, faster-settling schematic. With a core time constant near 0.3 us, cascodes, dummies and parasitics, one run may take 13 to 18 s, which is 48 to 62 minutes of benches on two cores.
     - The startup and temperature benches are timed on an extracted reference as soon as it exists, and settling is shortened by forced initial conditions before any run is cut.
     - A timed ``signoff run`` of both configurations on two cores, recorded in doc/.
     - partly: each bench timed on one thread at schematic level, and the clock4m configuration took about 24 minutes of a 35-minute CI run on two cores (doc/clock4m.rst, commit 3671174); no extracted netlist exists yet
   * - DR24
     - high
     - The trim corrects a sample's 27 C frequency but not the drift that its mismatch causes, because an offset is constant over temperature while the core's loop voltage rises with it. A sample 8 % slow at fs with high resistance in the restored view (nominal +745 ppm/C) drifts about 1012 ppm/C, is trimmed to 4 MHz and counts as good. A check run of 20 samples at tt and ss in both views measured -14 to -17 ppm/C per per cent of error, and the trim removed only 20 to 35 % of the drift offset.
     - The untrimmed sigma s_f and the nominal drift D at the worst adverse pairing are budgeted together, D + 50 s_f at most 1000 ppm/C, and the drift of mismatch samples is checked at the adverse pairings in both views.
     - 40 samples at fs with high resistance and at sf with low resistance, in both views, each at its trimmed code, with the drift of each against its untrimmed error, and the hand sizing's line for that slope.
     - not written yet
   * - DR25
     - medium
     - Every row and fault runs at the nominal code, so a wrong trim bit passes. TRIM[3] with the inverted sense gives 4.15 MHz, inside the band, and a switch that never closes changes nothing.
     - A code-law bench in CI on the nominal sample (00000, 11111 and each one-hot code against the hand law within 0.3 %), and a fault that inverts one low bit.
     - That bench, and ``[[fault]] trim_bit_inverted`` failing it (pending rows arlo:trim:clock4m and arlo:fault:trim_bit_inverted).
     - not written yet
   * - DR26
     - medium
     - The mirror generator has one gate net for the whole array, so a gate-switched trim cannot be drawn. Built as it stands, LVS passes and TRIM drives nothing. Switching sources instead puts about 17 mV in series with the feed.
     - The mirror generator takes a gate net per entry, carried in the cell name and the views, with the gate lines routed through the array.
     - A gallery cell of a switched seven-entry mirror through DRC and LVS, and the code-law bench.
     - not written yet
   * - DR27
     - medium
     - The fault that trims the summing mirror's output by 20 % had no defined target among seven entries. Cutting the largest trim entry by 20 % gives 3.88 MHz, which passes, and scaling the unit W gives a width under 0.42 um that the generator refuses, so the faulted copy does not build.
     - The patch removes 20 % of the fixed entry's units, keeping an even count (about 3.5 MHz).
     - ``signoff run`` with that patch failing spec:frequency (``[[fault]] mirror_ratio_trimmed``).
     - exists: the patch takes 8 of the 40 units of the output entry and reads 3.34 MHz
   * - DR28
     - medium
     - Minimum-width trim units are mostly routing and dummies. About 790 units with seven gate nets would take 6800 to 12600 um2 for the summing mirror alone, and the core grown for 4 % adds about 2000 um2 of gate, against an area budget of about 8000 um2.
     - Five bits at about 1 % of frequency with larger units (about 330 units), and a line of the hand sizing that counts the area of the trim array and the grown core.
     - The area line against the first layout of the summing mirror.
     - partly: the hand sizing prints the gate, MIM and resistor area (3300, 1231 and 28 um2); the trim array and a layout are not built
   * - DR29
     - high
     - Extracted cells put the clock under 3.8 MHz at tt. The jitter bench omits the feed's low-frequency noise.
     - Ring capacitors resized on extracted cells, noise sized over the feed's spectrum.
     - Benches on the extracted block.
     - not written yet
