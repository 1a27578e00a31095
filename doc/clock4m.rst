clock4m
=======

clock4m is a crystal-less 4 MHz clock for sensor microcontrollers, built only from arlo cells. A constant-current reference feeds a ring of five inverters whose frequency follows the feeding current, as in "A Robust Oscillator for Embedded System without External Crystal" (section 2), and a divide-by-two sets the output duty cycle. The reference sums a current that rises with temperature (PTDC, a constant-gm branch) and one that falls (NTDC, triode-biased branches) in a pfet mirror, whose long output device feeds the ring's rail VR. The weights are chosen so that the frequency, not the current, is flat over temperature.

The reference is drawn at schematic level from generated cells, and the hand sizing predicts the whole block from it. The ring, the divider, the block's benches and its layout are not built yet, so every row of ``signoff/clock4m.limits.toml`` is open in ``signoff/pending`` and ``signoff run signoff/clock4m.toml`` reports SIGNOFF OPEN.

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

Reference
---------

``blocks/clock4m/reference.tcl`` writes the reference as ``xschem/reference.sch`` and its symbol (ports VDD, VSS and OUT, the drain of the feeding pfet) from a table of instances, each a cell of ``cells/clock4m.tcl``. The schematic is generated and is not edited by hand.

The core is a constant-gm loop. An nfet mirror of unit W 4 L 4 (two units per step) holds the diode M1 and the wide copy M2 at a ratio of 1 to 8, and the source of M2 reaches ground through a res_xhigh_po of W 1.41 and L 20 um in series with a triode nfet (W 1, L 8). The triode's gate is a diode (nfet W 0.5, L 8) fed by a pfet copy of the core current, so its overdrive follows the core current only as a square root, and the poly carries 14 % of the loop's 67 mV at tt, 27 C in the hand sizing. A pfet mirror of the same unit closes the loop, with W 8 L 1 cascodes on every pfet output and a W 16 L 1 nfet cascode on M2. The cascode biases come from two diodes of W 0.42 L 8 fed by their own copies of the core.

The NTDC is two triode branches that pull and push on the summing node. Branch A is a triode nfet (W 0.42, L 7) under a W 1.68 L 4 nfet, both gated from two stacked W 16 L 1 diodes fed by a pfet copy of the core, so the gate sits near two thresholds and the branch falls steeply with temperature. Branch B is two parallel triode pfets (W 0.42, L 8) under a pfet of W 3.36 L 4, gated from a pfet diode (W 0.42, L 4) fed by an nfet copy of the core, so its current follows the pfet threshold. The current I_C2 = I_A - I_B falls with temperature, and in the hand sizing it crosses zero near 77 C at tt.

The summing diode takes a cascoded copy of 8 times the core current plus I_C2, and its mirror (unit W 4 L 8, eight units per step, ratio 4 to 5) gives I_REF = 1.25 (8 I_C1 + I_C2), so a = 10 and b = 1.25. The PTDC share x = 8 I_C1 / (8 I_C1 + I_C2) is 0.93 at tt and 27 C. The feeding device is the mirror's output entry, W 160 L 8 in all.

The start-up is a triode pfet string (W 0.42, L 20, three in series) that pulls a node up while the core is off and two nfets (W 0.42, L 1) on that node that pull the pfet gate and the cascode bias down. The nfet mirror's last entry, a copy of twice the core current, pulls the node to ground once the core runs, which turns the start-up off.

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

``blocks/clock4m/benches/reference_tb.sch`` holds the reference's output at 0.78 V, the ring's rail at tt, steers the core to its running state with node sets, and prints I_REF, I_C1 and the supply current at 27 C, I_REF at -25 and 100 C, the slopes of I_REF and I_C1 from -25 to 100 C, and the supply coefficient of I_REF from 1.08 to 1.32 V at the worst of the three temperatures. ``make reference`` runs it with ``signoff sim --schematic`` at the five corners and at the passive crossings of ``signoff/reference.toml``, and ``make drift-rtc`` runs it again on the netlist with the combined library's resistor coefficients restored by ``tools/restore_rtc.tcl``.

.. list-table:: ``make reference`` and ``make drift-rtc``, schematic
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

Design rules for the parts not built yet
----------------------------------------

The rules below bind the ring, the benches and the trim. Each comes from a case of the design review (doc/design_review.rst).

Frequency trim
   The frequency row is met on mismatch samples with a one-temperature trim of the summing mirror's output. The untrimmed sigma s_f and the nominal drift D at the worst adverse pairing are budgeted together, D + 50 s_f at most 1000 ppm/C, because a trimmed sample keeps most of the drift that its offset gives. 1.6 % untrimmed stays the goal. ``make mc200`` fails when fewer than 99 % of its 200 fixed-seed samples at tt and 27 C lie within 3.8 to 4.2 MHz after the trim.

Start-up steady run
   The steady run of the startup bench forces the core into its running state (initial conditions or a pulse on its gate nodes) before releasing it, besides the current pulse on one ring node that starts the ring. A sample is settled only when its last eight output cycles lie within 3 % of its own steady frequency with a duty cycle of 45 to 55 %, and its core current in the ramp run lies within 3 % of that of its steady run and above half the nominal core current, which rejects the zero state.

Resistor sensitivity
   s is budgeted as the sum of the PTDC and NTDC terms at 0.35 or less for the drift row, and under about 0.15 for the 400 ppm/C stretch row.

Crossings
   The passive crossings are ss and ff each with both resistor and capacitor corners, sf with low resistance and fs with high resistance. They are run with the temperature bench, which measures drift, in both resistor views.
