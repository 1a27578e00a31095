package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases mirror_bench]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] arlo-mirror-bench-[pid]]
file delete -force $work
file mkdir $work

source [file join $root tests bench.tcl]
set deck [file join $root cells benches mirror_ratio.sp]

# schematic netlists of the benched mirrors, as the main job writes them
set schematic [gallery_netlists]
set nfets [list [file join $schematic mirror_n_w2l4_u2_r1x4_ss1xs2_1f6848.spice] \
    [file join $schematic mirror_n_w2l1_u2_r1x1_d2512a.spice]]
set others [list [file join $schematic mirror_p_w2l4_u2_r1x1_svdd_8d28f4.spice] \
    [file join $schematic mirror_p_w2l4_u2_r1x1x2_svdd_5205d5.spice] \
    [file join $schematic mirror_n_w1l1_u2_r1x1x1x1x1x1x1_c53f03.spice]]
set from_schematic [run_bench $deck schematic ratio_error_ [concat $nfets $others]]
set stand_ins [run_bench $deck ratio_3of4 ratio_error_ [list [file join $cases ratio_3of4.spice] [file join $cases others_sense.spice]]]

test ratio-sense-1 {a 1:4 mirror holding 3 of its 4 output units reads -25 %} {
    within [figure $stand_ins ratio_error_1x4_pct] -25.5 -24.5
} 1

test ratio-sense-2 {a 1:1 mirror with 11 output units against 10 reads +10 %} {
    within [figure $stand_ins ratio_error_1x1_pct] 9.7 10.3
} 1

test ratio-sense-3 {at half the supply the short 1:1 stand-in still reads above its +10 % unit ratio} {
    expr {[figure $stand_ins ratio_error_1x1_mid_pct] > [figure $stand_ins ratio_error_1x1_pct]}
} 1

test ratio-sense-4 {pfet outputs of 11 against 10 and 15 against 20 copies read +10 and -25 %} {
    list [within [figure $stand_ins ratio_error_p1x1_pct] 9.7 10.3] \
        [within [figure $stand_ins ratio_error_p1x1x2_d2_pct] -0.3 0.3] \
        [within [figure $stand_ins ratio_error_p1x1x2_d3_pct] -25.5 -24.5]
} {1 1 1}

test ratio-sense-5 {seven-entry outputs of 11, 9 and 12 copies against 10 read +10, -10 and +20 %} {
    list [within [figure $stand_ins ratio_error_n7_d2_pct] 9.7 10.3] \
        [within [figure $stand_ins ratio_error_n7_d4_pct] -10.3 -9.7] \
        [within [figure $stand_ins ratio_error_n7_d7_pct] 19.5 20.5]
} {1 1 1}

test schematic-1 {the schematic mirrors have no systematic error at matched drains} {
    lmap name {1x4 1x1 p1x1 p1x1x2_d2 p1x1x2_d3 n7_d2 n7_d4 n7_d7} {
        within [figure $from_schematic ratio_error_${name}_pct] -0.01 0.01
    }
} {1 1 1 1 1 1 1 1}

# hand calculation: with the output 0.6 V against a diode near 0.45 V, the error is
# lambda times the drain step, and at L = 1 um lambda is of the order of 0.1 to 0.2 /V
test schematic-2 {channel-length modulation of the 1:1 mirror at half the supply is positive and a few per cent} {
    within [figure $from_schematic ratio_error_1x1_mid_pct] 0.5 4.0
} 1

test schematic-3 {the long 1:4 mirror moves less with its drain than the short 1:1 mirror} {
    expr {abs([figure $from_schematic ratio_error_1x4_mid_pct]) < [figure $from_schematic ratio_error_1x1_mid_pct]}
} 1

test missing-1 {a netlist without the 1:1 mirror gives no figures, and ngspice names the cell} {
    set run [run_bench $deck missing ratio_error_ [concat [list [file join $cases missing_mirror.spice]] $others]]
    list [catch {figure $run ratio_error_1x1_pct}] [catch {figure $run ratio_error_1x4_pct}] \
        [string match "*unknown subckt:*mirror_n_w2l1_u2_r1x1_d2512a*" [lindex $run 2]]
} {1 1 1}

test garbled-1 {a garbled device line gives no figures, and ngspice stops on its syntax} {
    set run [run_bench $deck garbled ratio_error_ [concat [list [file join $cases garbled.spice]] $others]]
    list [catch {figure $run ratio_error_1x4_pct}] [string match "*Syntax error*" [lindex $run 2]]
} {1 1}

test missing-2 {a netlist file that does not exist gives no figures, and ngspice names it} {
    set run [run_bench $deck absent ratio_error_ [concat [list [file join $cases no_such_file.spice]] $others]]
    list [catch {figure $run ratio_error_1x4_pct}] \
        [string match "*Could not find include file*no_such_file.spice*" [lindex $run 2]]
} {1 1}

file delete -force $work
cleanupTests
