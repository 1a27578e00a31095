package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases pair_bench]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] arlo-pair-bench-[pid]]
file delete -force $work
file mkdir $work
source [file join $root tests bench.tcl]
set deck [file join $root cells benches pair_offset.sp]

set schematic [gallery_netlists]
set pairs [lmap cell {pair_n_w2l1_u2_abba_c_dc4a91 pair_n_w4l2_u4_abba_s_56e2af
    pair_p_w2l1_u2_abba_c_8c1ede pair_p_w1l0p5_u3_abab_c_281508} {file join $schematic $cell.spice}]
set from_schematic [run_bench $deck schematic pair_offset_ $pairs]
set stand_ins [run_bench $deck offset_10mv pair_offset_ [list [file join $cases offset_10mv.spice]]]

# the drain of A also sits 10 mV higher, which moves its current by a few tenths of a per cent
test offset-sense-1 {a gate 10 mV below its pin reads +10 mV on the nfet pairs and -10 mV on the pfet pairs} {
    list [within [figure $stand_ins pair_offset_n1_mv] 9.8 10.2] [within [figure $stand_ins pair_offset_n2_mv] 9.8 10.2] \
        [within [figure $stand_ins pair_offset_p1_mv] -10.2 -9.8] [within [figure $stand_ins pair_offset_p2_mv] -10.2 -9.8]
} {1 1 1 1}

# hand figure: A's drain is 10 mV higher too, which for the pfet of L 0.5 um (gds/gm 0.0516 in an
# operating point at 3 uA) takes 0.52 mV off the reading
test offset-sense-2 {the short pfet pair reads -9.48 mV once its output conductance is counted} {
    within [figure $stand_ins pair_offset_p2_mv] -9.58 -9.38
} 1

test offset-schematic-1 {the schematic pairs have no offset at equal currents} {
    lmap name {n1 n2 p1 p2} {within [figure $from_schematic pair_offset_${name}_mv] -0.001 0.001}
} {1 1 1 1}

test offset-missing-1 {a netlist without one pair gives no figures, and ngspice names the cell} {
    set run [run_bench $deck missing pair_offset_ [lrange $pairs 0 2]]
    list [catch {figure $run pair_offset_n1_mv}] \
        [string match "*unknown subckt:*pair_p_w1l0p5_u3_abab_c_281508*" [lindex $run 2]]
} {1 1}

file delete -force $work
cleanupTests
