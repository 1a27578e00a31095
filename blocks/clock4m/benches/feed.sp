* clock4m_feed_vr: the ring, level stage, divider and output fed by an ideal 3.32 uA (design review DR14)
* A study bench, hand-written: the supply bench's control block (supply.ctl) on the clock with its
* reference replaced by an ideal current source of the typical I_REF, so that the supply
* sensitivity is the ring's own. make ring-bulk writes the same deck for clock4m_feed_vdd, whose
* ring pfets have their bulk on VDD, and copies the included files beside both decks.
* tools/reduce.tcl supply makes the sensitivity from the printed frequencies.

xdut vdd 0 clk clock4m_feed_vr
Vdd vdd 0 {vdd}
Cload clk 0 50f
.param ifeed=3.32u

.include supply.ctl
.end
