clock4m
=======

clock4m is a crystal-less 4 MHz clock for sensor microcontrollers, built only from arlo cells. A constant-current reference feeds a ring of five inverters whose frequency follows the feeding current, as in "A Robust Oscillator for Embedded System without External Crystal" (section 2), and a divide-by-two sets the output duty cycle. The reference sums a current that rises with temperature (PTDC, a constant-gm branch) and one that falls (NTDC, triode-biased branches) in a pfet mirror, whose long output device feeds the ring's rail VR. The weights are chosen so that the frequency, not the current, is flat over temperature.

The whole block is drawn at schematic level from generated cells, and every binding row is met on its schematic at every corner it names, in both resistor views. The frequency row is missed at tt on the extracted netlists of the block's own cells (see Measured figures). The block's layout is not built, so every row of ``signoff/clock4m.limits.toml`` stays open in ``signoff/pending`` and ``signoff run signoff/clock4m.toml`` reports SIGNOFF OPEN.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - substrate tie
   * - CLK
     - output
     - 4 MHz, 45 to 55 % duty cycle, drives 50 fF

Block
-----

``blocks/clock4m/schematic.tcl`` writes the reference (``xschem/reference.sch`` and its symbol, ports VDD, VSS and OUT) and the block (``xschem/clock4m.sch`` and its symbol, ports VDD, VSS and CLK) from tables of instances. Each instance is a cell of ``cells/clock4m.tcl`` or the reference itself, so both schematics are generated and are not edited by hand.

The reference's output feeds the rail VR, which holds a 2.04 pF MIM array (4 by 5 units of 7 um) to ground. Five inverters run from VR, each a pfet of W 2 L 1 and an nfet of W 1 L 1, and the pfets sit in their own n-well tied to VR, which is their schematic bulk, so that LVS holds the tie. Nodes n1 to n4 carry a 92.5 fF MIM unit of 6.65 um each. Node n0 also drives the level stage, so it carries a 74 fF unit of 5.95 um. The ring runs at 7.95 MHz at tt and 27 C (``make jitter``), and with the typical feed of 3.32 uA, VR lies between 0.66 and 0.90 V over the corners and temperatures (``make ring-bulk``).

The level stage turns the ring's swing of 0 to VR into a full VDD swing. An nfet of W 4 L 0.35 pulls its output l1 down while n0 is high, against a weak pfet of W 0.42 L 4 whose gate is also n0, so the stage needs no bias. An inverter (W 0.84 and 0.42, L 0.35) squares l1, and two inverters of W 2 and 1, L 0.35 give the divider's clocks ck and ckb.

The divide-by-two is a static master-slave flip-flop of transmission gates and inverters (W 0.84 and 0.42, L 0.5), The master is transparent while ck is low and the slave while ck is high, and the slave takes the master's inverted output, so the flip-flop toggles on each rising edge of ck and the duty cycle does not depend on the ring's. Each latch holds its state through a feedback gate clocked in antiphase. The output buffer is a small inverter followed by one of W 2 and 1, L 0.35, which drives the 50 fF load. Every gate but the ring runs from VDD.

.. list-table:: Capacitors
   :header-rows: 1

   * - node
     - cell
     - value
   * - VR
     - mimcap, 4 by 5 units of 7 um
     - 2.04 pF
   * - n0
     - mimcap, one unit of 5.95 um
     - 74 fF
   * - n1 to n4
     - mimcap, one unit of 6.65 um
     - 92.5 fF

Reference
---------

The core is a constant-gm loop. An nfet mirror of unit W 4 L 4 (two units per step) holds the diode M1 and the wide copy M2 at a ratio of 1 to 8, and the source of M2 reaches ground through a res_xhigh_po of W 1.41 and L 20 um in series with a triode nfet (W 1, L 8). The triode's gate is a diode (nfet W 0.5, L 8) fed by a pfet copy of the core current, so its overdrive follows the core current only as a square root, and the poly carries 14 % of the loop's 67 mV at tt, 27 C in the hand sizing. A pfet mirror of the same unit closes the loop, with W 8 L 1 cascodes on every pfet output and a W 16 L 1 nfet cascode on M2. The cascode biases come from two diodes of W 0.42 L 8 fed by their own copies of the core.

The NTDC is two triode branches that pull and push on the summing node. Branch A is a triode nfet (W 0.42, L 7) under a W 1.68 L 4 nfet, both gated from two stacked W 16 L 1 diodes fed by a pfet copy of the core, so the gate sits near two thresholds and the branch falls steeply with temperature. Branch B is two parallel triode pfets (W 0.42, L 8) under a pfet of W 3.36 L 4, gated from a pfet diode (W 0.42, L 4) fed by an nfet copy of the core, so its current follows the pfet threshold. The current I_C2 = I_A - I_B falls with temperature, and in the hand sizing it crosses zero near 77 C at tt.

The summing diode takes a cascoded copy of 8 times the core current plus I_C2, and its mirror (unit W 4 L 8, eight units per step, ratio 4 to 5) gives I_REF = 1.25 (8 I_C1 + I_C2), so a = 10 and b = 1.25. The PTDC share x = 8 I_C1 / (8 I_C1 + I_C2) is 0.93 at tt and 27 C. The feeding device is the mirror's output entry, W 160 L 8 in all.

The start-up is a triode pfet string (W 0.42, L 20, three in series) that pulls a node up while the core is off and two nfets (W 0.42, L 1) on that node that pull the pfet gate and the cascode bias down. The nfet mirror's last entry, a copy of twice the core current, pulls the node to ground once the core runs, which turns the start-up off.

Benches
-------

Each bench is an xschem testbench in ``blocks/clock4m/benches/`` that ``make benches`` netlists into a plain ngspice deck in ``build/benches/``. Its measurements live in a control-block file of the same name (``temperature.ctl`` and so on) that the testbench includes, so that a CACE template can include the same file. Every transient runs on one thread with a maximum step of 0.5 ns, because the divider mis-toggles under a step of 1 ns or more. The temperature, supply, frequency and jitter benches steer the reference to its running state with node sets and hold the ring nodes apart with initial conditions, so the ring starts at once. ``tools/reduce.tcl``, run by ``signoff`` after each run, turns the printed figures into the row figures.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - row figures
   * - temperature
     - 3.6 us at each of -25, 0, 27, 50, 75 and 100 C, eight output cycles after 0.8 us
     - freq_mhz (27 C), drift_ppm (box method against the 27 C frequency over 125 C), duty_worst_pct (farthest from 50 %), idd_max_ua
   * - supply
     - 3.6 us at 1.08, 1.2 and 1.32 V by alterparam
     - sensitivity_pct_per_v (box method against the 1.2 V frequency over 0.24 V)
   * - startup
     - a ramp run, the supply from 0 to vdd in 1 us, read over eight cycles after 8.6 us; then a steady run of the same sample with the supply on, the reference steered to its running state and a 20 uA pulse of 3 ns on ring node n1, read after 1 us
     - settled
   * - frequency
     - one transient of 5.2 us at the corner's temperature, for ``make mc200``
     - freq_mhz, read by ``tools/reduce.tcl yield`` over the samples
   * - jitter
     - .noise runs of helper copies of the reference and of one ring inverter size noise currents into VR and each ring node at the ring frequency, then 17 us with and without them
     - period_jitter_ps and floor_period_jitter_ps (``tools/jitter.py``)

A sample is settled when the ramp run's frequency lies within 3 % of the steady run's, taken both ways, its duty cycle lies within 45 to 55 %, its core current lies within 3 % of the steady run's and above half the nominal 0.317 uA, and the steady run's output started before its window at 1 us. Both runs read their eight cycles within 3.4 us, so a sample slower than about 2.4 MHz reads as not settled. A stopped ring gives definite failing figures: a frequency and duty of 0, a drift and a supply sensitivity of 1e6 and settled 0. A missing or garbled figure is an error.

The core loop settles slowly after the ramp, with an overshoot of its current, so the ramp run reads its cycles from 8.6 us. By then the core currents of the 40 samples below lie within 0.9 % of their steady runs.

The jitter bench takes the white density of the feed's current noise and of one inverter's, held at its trip point on the nominal VR, at the ring frequency, and sets each noise current to the rms that gives that density in samples of 1 ns (2 T A^2 one-sided). The samples come from a file of fixed-seed unit Gaussian samples (``blocks/clock4m/benches/noise_samples.py``, written by ``make benches``) that ngspice's filesource reads and a transconductance scales, because ngspice 45 seeds its trnoise sources from the process id and neither ``rndseed`` nor ``option seed`` reaches them. Two runs of the bench give the same figure. The sources are sized on the noise densities at the ring frequency alone. The feed's noise below the reference loop's bandwidth, much higher than at the ring frequency, moves the ring's current and so every period, and the bench leaves it out. The inverter's noise at its trip point, where it carries 43 nA, is likely below its noise while switching. The bench tightens reltol to 1e-4, because with the default the period error beats with the 1 ns samples and the floor grows to the size of the noise's own jitter.

Measured figures
----------------

The figures below are at schematic level, from ``signoff run signoff/clock4m.toml`` (kit view) and ``make drift-rtc`` (the temperature bench with the combined library's resistor coefficients restored). On the schematic every binding row is met at every corner it names, in both views. The stretch drift row of 400 ppm/C is missed at every corner.

.. list-table:: Temperature and supply benches
   :header-rows: 1

   * - corner
     - f at 27 C (MHz)
     - drift, kit view (ppm/C)
     - drift, restored (ppm/C)
     - worst duty (%)
     - IDD, highest (uA)
     - supply, worst (%/V)
   * - tt
     - 3.977
     - 747
     - 486
     - 50.16
     - 10.2
     - 3.8 (-25 C)
   * - ss
     - 3.875
     - 694
     - 400
     - 50.11
     - 10.6
     - 7.9 (-25 C)
   * - ff
     - 4.058
     - 685
     - 698
     - 50.10
     - 11.1
     - 2.9 (100 C)
   * - sf
     - 3.445
     - 440
     - 770
     - 50.18
     - 9.3
     - 7.2 (-25 C)
   * - fs
     - 4.362
     - 872
     - 559
     - 50.23
     - 13.7
     - 6.1 (100 C)

The frequency row is judged at tt only (3.977 MHz against 3.8 to 4.2 MHz). With each of the block's own cells taken from its Magic-extracted netlist, the frequency at tt lies below 3.8 MHz and the row is missed, because the ring's capacitors were sized on schematic netlists (design review, DR29). No clock4m bench runs on extracted netlists yet. At tt the frequency is lowest near 50 C (3.950 MHz) and highest at -25 C (4.321 MHz), so the box drift comes from the cold end. The supply sensitivity lies between 2.0 and 7.9 %/V over the fifteen corner and temperature pairs, against the limit of 20 %/V.

All 40 mismatch samples of the startup bench at ss, -25 C, 1.08 V settle (share 1.0 against 0.975). Their ramp-to-steady frequency ratio lies within 0.99998 to 1.0059 and their core current ratio within 1.00003 to 1.0081. The steady frequencies spread from 3.10 to 5.22 MHz (sigma over mean 10.7 %), the core currents from 0.225 to 0.489 uA, and the outputs start 0.68 to 2.54 us after the ramp begins and 42 to 224 ns into the steady run.

``make crossings`` runs the temperature bench at the passive crossings of ``signoff/crossings.toml`` in both resistor views, and ``tools/reduce.tcl drifts`` judges the drift of every crossing in each view against the drift row; a crossing of the configuration that prints no figure fails it. CI runs it. The figures below are from ``make crossings`` on the commit that added the kit view's judgement and put the target in CI; the run before that commit, which judged only the restored view, gave the same figures to the digits given.

.. list-table:: Passive crossings, ``make crossings``, drift in ppm/C
   :header-rows: 1

   * - crossing
     - f at 27 C, kit view (MHz)
     - kit view
     - restored
   * - ss, res and cap low
     - 4.523
     - 751
     - 415
   * - ss, res and cap high
     - 3.337
     - 647
     - 511
   * - ff, res and cap low
     - 4.720
     - 737
     - 582
   * - ff, res and cap high
     - 3.506
     - 655
     - 813
   * - sf, res low
     - 4.030
     - 480
     - 621
   * - fs, res high
     - 3.775
     - 835
     - 669

``make mc200`` runs 200 fixed-seed mismatch samples at tt and 27 C on a bench of one 5.2 us transient (``frequency_tb.sch``), long enough for eight output cycles down to about 2 MHz. The untrimmed frequencies spread from 2.79 to 5.14 MHz, with a mean of 3.972 MHz and a sigma of 10.1 % of the mean, and 38.5 % of the samples lie within 3.8 to 4.2 MHz. The target fails, as it must, because the yield is under 99 % and the trim that would raise it is not built.

``make crosscheck`` compares the temperature bench's meas figures at tt and 27 C with ``tools/crossings.py``, which counts the threshold crossings of the output waveform that the same run writes: 3.9767 MHz from both, and a duty cycle of 49.95 % from meas over the first eight cycles after 0.8 us against 50.04 % from the last eight. It allows 0.5 % and 0.5 points. The jitter bench gives 50.1 ps rms at tt, 27 C over 63 periods, with a floor of 1.4 ps in the same run without noise (``make jitter``). That figure understates the period jitter, because the bench leaves out the feed's noise below the reference loop's bandwidth (see Benches), and once that noise is included the stretch row of 100 ps is missed (design review, DR29). The feed's current noise density is 6.5e-25 A^2/Hz (18.0 nA rms in 1 ns samples) and the inverter's 2.8e-26 A^2/Hz (3.8 nA).

Ring bulk
~~~~~~~~~

``make ring-bulk`` replaces the reference with an ideal 3.32 uA source into VR and runs the supply bench's own control block (``blocks/clock4m/benches/feed.sp`` includes ``supply.ctl``, which prints the mean of VR beside each frequency) at the five corners and -25, 27 and 100 C, once with the ring pfets' bulk on VR as drawn and once with it on VDD. On VR the sensitivity is 1.3 to 2.4 %/V and VR moves by under 0.2 mV over 1.08 to 1.32 V. On VDD it is 3.9 to 15.9 %/V, worst at sf and -25 C, because the pfets' back bias moves VR by 33 mV at ss and -25 C and by 37 mV at sf and -25 C.

.. list-table:: Supply sensitivity with an ideal feed, %/V, at -25, 27 and 100 C
   :header-rows: 1

   * - corner
     - bulk on VR
     - bulk on VDD
   * - tt
     - 2.4, 2.2, 1.7
     - 13.9, 12.5, 9.9
   * - ss
     - 2.2, 2.3, 2.0
     - 14.5, 13.6, 11.6
   * - ff
     - 2.3, 1.8, 1.4
     - 12.8, 10.9, 8.2
   * - sf
     - 2.1, 2.2, 2.1
     - 15.9, 15.8, 14.8
   * - fs
     - 2.1, 1.6, 1.3
     - 7.5, 5.8, 3.9

Faults
~~~~~~

Each fault is a patch in ``tests/faults/`` that ``signoff run signoff/clock4m.toml`` plants in a copy of the project, rebuilds with ``make all`` and judges on the schematic.

.. list-table::
   :header-rows: 1

   * - fault
     - change
     - result
   * - ring_stage_shorted
     - an nfet of W 4 L 0.35 with its gate on VDD joins n2 and n3
     - caught: 0 MHz at tt
   * - mirror_ratio_trimmed
     - 8 of the 40 units of the summing mirror's output removed
     - caught: 3.34 MHz at tt
   * - triode_width_doubled
     - the PTDC's series triode W 1 to 2 um
     - caught by ``make drift-rtc`` (1091, 1236 and 1463 ppm/C at tt, ff and sf); missed by the drift row in the kit view (154 to 523 ppm/C), a listed miss
   * - ntdc_triode_width_doubled
     - the NTDC's triode nfet W 0.42 to 0.84 um
     - caught in both views: 1335 to 1931 ppm/C in the kit view, 910 to 1497 ppm/C restored
   * - startup_device_removed
     - both start-up pull-downs removed
     - caught: settled share 0 of 40 samples

The series triode sets the PTDC's resistance, so doubling it raises the frequency to 8.8 to 10.0 MHz. Without the resistor coefficient the kit view sees a PTDC that is flatter over temperature, and its drift falls. The same fault fails the frequency row, but that row is not the one it is planted for, so the miss stays listed.

Run time and CI cost
~~~~~~~~~~~~~~~~~~~~

Each bench was timed once with ``signoff sim --schematic -j 1`` on this machine.

.. list-table::
   :header-rows: 1

   * - bench
     - one run
     - runs in CI
     - CPU time in CI
   * - temperature
     - 15.5 s (six transients of 3.6 us)
     - 5 in the spec, 27 in the faults, 5 in ``make drift-rtc``, 14 in ``make crossings``, 1 in ``make crosscheck``
     - 13.4 min
   * - supply
     - 9.2 s (three transients)
     - 15 in the spec
     - 2.3 min
   * - startup
     - 13.3 s a sample (12 and 4.4 us)
     - 40 in the spec, 40 in the faults
     - 17.7 min
   * - jitter
     - 68 s (an operating point, two .noise runs and two transients of 17 us)
     - 1 in the spec
     - 1.1 min

One ``signoff run signoff/clock4m.toml`` took 8 min 50 s on eight cores and 28 minutes of CPU. The whole CI job, ``.ci/run`` in a fresh clone of main (commit 3671174, the first with ``make crossings`` in CI) with an empty HOME and held to two cores by ``taskset -c 4,5``, passed in 34 min 55 s and 51.9 minutes of CPU, while two other clean-clone CI runs shared the machine on their own core pairs; in it the clock4m configuration spent 566 s in its spec rows and 859 s in its faults, about 24 minutes together. Before ``make crossings`` joined CI, the same job at commit cfe0d6d, alone on the machine, passed in 32 min 37 s and 47.9 minutes of CPU (564 s and 864 s), and at commit 588c166 in 30 min 36 s (505 s and 834 s); the one before that, on the previous commit, took 31 min 17 s and failed one test case, the ``m``-alone case of ``tests/mirror_mismatch.test``, whose mismatch draws were not seeded (doc/library.rst, Mismatch at 1.08 V); they are seeded since 588c166. The 60-minute limit of CI leaves about 25 minutes for the extracted runs that the layout will add. The plan's budget of 5 s per extracted run is met by the temperature bench (2.6 s a transient) and not by a startup sample (13.3 s), whose ramp run must last 12 us for the core to settle.

Hand sizing
-----------

``make sizing`` runs ``blocks/clock4m/sizing.tcl``, which solves the reference and the ring at each corner (tt, ss, ff, sf, fs), at -25, 27 and 100 C, at 1.08, 1.2 and 1.32 V, at the resistor's nominal value and 15 % either way, and in three resistor views: the kit's models as ngspice runs them (no body coefficient), the combined library's coefficients restored, and the libs.ref card's. Each device is an EKV model whose threshold, body factor, specific current, slope ratio, mobility reduction and barrier lowering are fitted to a dc sweep of that geometry at that corner and temperature, separately for saturation and for triode. The ring is read from transient runs fed an ideal current of 2.6, 3.6 and 5.0 uA, from which VR and the effective node capacitance are interpolated. ``make characterise`` writes that table, ``blocks/clock4m/devices.tcl``, which names the run behind each kind of figure. The script fails on a missing or garbled table and marks each row that its prediction misses.

The figures below are from ``make sizing`` on the committed table. With 92.5 fF on each ring node (a MIM unit of 6.65 um) the hand frequency at tt, 27 C is 4.02 MHz, and no drift, supply or current row is predicted to miss at any corner or resistor corner.

.. list-table:: Hand figures at the nominal resistor
   :header-rows: 1

   * - corner
     - f at 27 C (MHz)
     - drift, kit view (ppm/C)
     - drift, restored (ppm/C)
     - supply (%/V)
     - I_REF at 27 C (uA)
     - IDD, reference and ring (uA)
   * - tt
     - 4.020
     - 782
     - 518
     - 8.0
     - 3.31
     - 9.8
   * - ss
     - 3.932
     - 754
     - 432
     - 10.3
     - 3.52
     - 10.4
   * - ff
     - 4.081
     - 794
     - 536
     - 6.6
     - 3.11
     - 9.2
   * - sf
     - 3.450
     - 528
     - 525
     - 8.5
     - 3.05
     - 9.0
   * - fs
     - 4.448
     - 871
     - 589
     - 9.9
     - 3.67
     - 10.5

The worst drift over the resistor corners is 915 ppm/C (fs, low resistance, kit view) and 633 ppm/C (fs, low resistance, restored view). The current excludes the level buffer, the divider and the output buffer, which the plan puts at about 1.3 uA at tt and up to 9 uA of leakage at ff and fs, 100 C. The libs.ref view lies between the other two (403 to 701 ppm/C) and is printed, not judged.

The sensitivity to every res_xhigh_po at once, s = -d ln I_REF / d ln R from the resistor scaled by 0.83 and 1.13 at tt, is 0.281 in the kit view and 0.279 restored, inside the plan's budget of 0.35. The ring's need is the slope of I_REF that holds its frequency at a constant feed, from the ring table at the nominal I_REF:

.. list-table:: What the ring needs and what the reference gives, ppm/C
   :header-rows: 1

   * - corner
     - ring at constant current
     - S = d ln f / d ln I
     - I_REF slope that holds f
     - I_REF, hand, kit view
     - I_REF, hand, restored
   * - tt
     - +716
     - 0.785
     - -912
     - -1918
     - -1215
   * - ss
     - +776
     - 0.794
     - -978
     - -1953
     - -1246
   * - ff
     - +638
     - 0.776
     - -823
     - -1682
     - -984
   * - sf
     - +1167
     - 0.818
     - -1428
     - -1811
     - -1112
   * - fs
     - +304
     - 0.784
     - -388
     - -1528
     - -842

The sigma of frequency from mismatch at tt, 27 C is 10.4 %, summed from each device's threshold moved by the card's coefficient (5.456 mV um for the nfet, 10.89 mV um for the pfet) over the square root of its gate area, the resistor's 4.6 % um, and the ring's own 0.40 %. The core pfet diode M4 gives 7.6 %, the pfet copy M3 that feeds the nfet diode 4.1 %, the nfet diode M1 3.4 %, the pfet copy M5 that feeds the triode's gate diode 3.2 %, that diode 2.6 % and the triode itself 1.9 %. Every other device gives under 0.7 %. The core runs at 0.32 uA with every device in weak inversion, and the loop acts on each offset over a few tens of millivolts. With the worst drift, D + 50 s_f = 915 + 521 = 1436 ppm/C, which misses the trim's budget of 1000 ppm/C (see Frequency trim below), so the core must be rebuilt for matching before the trim can hold the drift row on mismatch samples.

The feeding pfet has 0.176 V (sf) and 0.180 V (ss) between VDD and VR at 1.08 V and -25 C, against a saturation voltage of 0.11 to 0.12 V, which leaves 2.9 UT, under the budget of 4 UT. tt, ff and fs keep 6 to 9 UT. The gate area is 3300 um2, the MIM plates 1231 um2 and the resistor body 28 um2.

Doubling the W of the PTDC's series triode raises the frequency at tt to 9.30 MHz and the worst drift to 1842 ppm/C in the restored view, but to only 615 ppm/C in the kit view. Doubling the NTDC's triode (branch A) gives 2008 and 1514 ppm/C and 4.42 MHz. The hand model takes a wider device as more copies of the drawn one.

Simulated reference
-------------------

``blocks/clock4m/benches/reference_tb.sch`` holds the reference's output at 0.78 V, the ring's rail at tt, steers the core to its running state with node sets, and prints I_REF, I_C1 and the supply current at 27 C, I_REF at -25 and 100 C, the slopes of I_REF and I_C1 from -25 to 100 C, and the supply coefficient of I_REF from 1.08 to 1.32 V at the worst of the three temperatures. ``make reference`` runs it with ``signoff sim --schematic`` at the five corners and at the passive crossings of ``signoff/reference.toml``, and ``make reference-rtc`` runs it again on the netlist with the combined library's resistor coefficients restored by ``tools/restore_rtc.tcl``. The restored figures below were made by that run when it was still the ``make drift-rtc`` target, before the temperature bench existed; ``make drift-rtc`` now runs the temperature bench in the restored view, where ``tools/reduce.tcl drifts`` judges the drift that each corner prints against the drift row and fails on a corner that prints none.

.. list-table:: ``make reference`` and the restored view (then ``make drift-rtc``, now ``make reference-rtc``), schematic
   :header-rows: 1

   * - corner
     - I_REF (uA)
     - I_C1 (uA)
     - I_REF slope, kit view (ppm/C)
     - I_REF slope, restored (ppm/C)
     - supply, kit and restored (%/V)
   * - tt
     - 3.319
     - 0.317
     - -1553
     - -800
     - 8.4, 9.0
   * - ss
     - 3.513
     - 0.337
     - -1649
     - -898
     - 10.1, 10.9
   * - ff
     - 3.126
     - 0.299
     - -1185
     - -425
     - 7.5, 7.9
   * - sf
     - 3.081
     - 0.304
     - -1461
     - -702
     - 6.4, 6.8
   * - fs
     - 3.644
     - 0.337
     - -1069
     - -323
     - 11.0, 11.7
   * - ss, res and cap low
     - 3.685
     - 0.354
     - -1705
     - -1065
     - 10.8, 11.4
   * - ss, res and cap high
     - 3.359
     - 0.321
     - -1607
     - -742
     - 9.5, 10.4
   * - ff, res and cap low
     - 3.278
     - 0.314
     - -1233
     - -588
     - 7.9, 8.3
   * - ff, res and cap high
     - 2.991
     - 0.285
     - -1146
     - -270
     - 7.1, 7.6
   * - sf, res low
     - 3.233
     - 0.320
     - -1521
     - -876
     - 6.7, 7.1
   * - fs, res high
     - 3.488
     - 0.321
     - -1029
     - -170
     - 10.5, 11.2

Against the ring's need, the residual slope of frequency is S times the difference: at most -534 ppm/C in the kit view (fs) and +594 ppm/C restored (sf), and -503 and +452 ppm/C at fs with high and sf with low resistance. The reference therefore gives the ring what it needs in both views at every corner and crossing to within the drift row, before the curvature that the box method adds. Its supply coefficient is 11.7 %/V at worst, under the 15 %/V left after the ring's own.

``tests/reference.test`` scales every res_xhigh_po by 0.83 and 1.13 at tt and finds s = 0.300. The gap between the two views at tt, 753 ppm/C, lies within 20 % of s times 2900 ppm/C (870 ppm/C).

Hand and simulated figures
--------------------------

At tt, 27 C with the output at 0.78 V the hand sizing gives I_C1 = 0.317 uA and I_REF = 3.310 uA against 0.317 and 3.319 uA simulated, and the ring at 8.04 MHz against 8.07 MHz from a transient of the reference feeding the ring (``tests/reference.test``). s is 0.281 by hand and 0.300 simulated. The slopes agree less well. The hand I_C1 slope is about 520 ppm/C lower than the simulated one in both views (tt: -143 against +379 ppm/C in the kit view, +605 against +1185 ppm/C restored), and the hand I_REF slope is 360 to 500 ppm/C lower at every corner. A sizing change judged by the hand drift must therefore be confirmed by ``make reference`` and ``make drift-rtc`` before its figures are relied on.

For the whole block the hand frequency at 27 C lies within 2.0 % of the temperature bench at every corner (tt 4.020 against 3.977 MHz, fs 4.448 against 4.362 MHz). In the kit view the hand drift lies -1 to +109 ppm/C from the bench (tt 782 against 747 ppm/C). Restored, it lies within 32 ppm/C of the bench at tt, ss and fs, but 162 and 245 ppm/C below it at ff and sf (sf 525 against 770 ppm/C). The hand supply sensitivity, 6.6 to 10.3 %/V, is 1.2 to 2.3 times the bench's worst at each corner, so the hand model overstates it. The hand sigma of frequency from mismatch, 10.4 % at tt and 27 C, lies within 3 % of the 10.1 % of ``make mc200``.

Design rules for the parts not built yet
----------------------------------------

The rules below bind the trim and any change of the reference. Each comes from a case of the design review (doc/design_review.rst). The rules for the startup bench and the crossings are built into the benches above.

Frequency trim
   The frequency row is met on mismatch samples with a one-temperature trim of the summing mirror's output. The untrimmed sigma s_f and the nominal drift D at the worst adverse pairing are budgeted together, D + 50 s_f at most 1000 ppm/C, because a trimmed sample keeps most of the drift that its offset gives. 1.6 % untrimmed stays the goal. ``make mc200`` fails when fewer than 99 % of its 200 fixed-seed samples at tt and 27 C lie within 3.8 to 4.2 MHz after the trim.

Resistor sensitivity
   s is budgeted as the sum of the PTDC and NTDC terms at 0.35 or less for the drift row, and under about 0.15 for the 400 ppm/C stretch row.
