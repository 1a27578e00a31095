clock4m
=======

clock4m is a crystal-less 4 MHz clock for sensor microcontrollers, built only from arlo cells. A constant-current reference feeds a ring of five inverters whose frequency follows the feeding current, as in "A Robust Oscillator for Embedded System without External Crystal" (section 2), and a divide-by-two sets the output duty cycle. The reference sums a current that rises with temperature (PTDC, a constant-gm branch) and one that falls (NTDC, triode-biased branches) in a pfet mirror, whose long output device feeds the ring's rail VR. The weights are chosen so that the frequency, not the current, is flat over temperature.

No part of clock4m is built yet. Its specification is ``signoff/clock4m.limits.toml``, and every row of it is open in ``signoff/pending``. ``signoff run signoff/clock4m.toml`` reports SIGNOFF OPEN until the block is built and meets each row.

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

Design rules for the parts not built yet
----------------------------------------

The rules below bind the sizing script, the reference and the benches when they are written. Each comes from a case of the second review of the plan (R2-1 to R2-4 in the design review), which holds on the plan's figures and has not been simulated because the block does not exist.

Mismatch budget
   The block has no trim, so the frequency limit of 3.8 to 4.2 MHz at tt and 27 C must hold over mismatch, not only for the nominal sample. The sigma of frequency at tt and 27 C is budgeted at 1.6 % or less with the nominal centred at 4.0 MHz, which puts each limit at 3.1 sigma and leaves about 0.18 % of parts outside. ``make mc200`` fails when fewer than 99 % of its 200 fixed-seed samples at tt and 27 C lie within 3.8 to 4.2 MHz, and the sizing script compares its term-by-term sigma with that budget.

Start-up steady run
   The steady run of the startup bench, which gives each sample's own steady frequency, forces the constant-gm core into its running state (initial conditions or a pulse on its gate nodes) before releasing it, besides the current pulse on one ring node that starts the ring. Zero current is a valid operating point of the core, so without the forcing a stuck core can give the same wrong frequency in both runs. The bench prints settled = 0 unless the core current in the steady run is then within 20 % of its designed value at that corner, in addition to the frequency and duty-cycle conditions of the startup row.

Resistor sensitivity
   The PTDC resistor is a res_xhigh_po in series with a triode array, as the baseline. The sensitivity s = -d ln I_REF / d ln R is budgeted as the sum of the PTDC and NTDC terms, each weighted by its share of I_REF, at 0.2 or less. The poly share of the PTDC resistor that gives that figure is fixed by the sizing script before layout starts. A core current that follows R^-2 gives a PTDC term alone of 0.30 at x = 0.15, and an NTDC gated by two stacked weak-inversion VGS drops with about R^-0.35, so neither term can be left out of the budget.

Crossings
   The passive corners crossed against the transistor corners include sf with low resistance and fs with high resistance, besides ss and ff each with both resistor corners, because sf and fs carry the widest drift of the ring. The crossings are run with the temperature bench, which measures drift, in both resistor views (the kit's models and ``make drift-rtc``).
