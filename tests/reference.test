package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] arlo-reference-[pid]]
file delete -force $work
file mkdir $work
source [file join $root tests bench.tcl]

# views and netlists of the clock4m cells and reference, and the reference testbench, in the
# test's own folder
set here [pwd]
cd $work
exec tclsh [file join $root tools build_views.tcl] xschem [file join $root cells clock4m.tcl]
exec tclsh [file join $root blocks clock4m schematic.tcl] xschem
exec [file join $root tools netlist.sh] xschem netlist 2>@1
file mkdir benches build/xschem-home/.xschem
set env(HOME) [file join $work build xschem-home]
exec xschem -n -s -q -x --rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
    --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :[file join $work xschem]" \
    -o benches -N reference.sp [file join $root blocks clock4m benches reference_tb.sch] 2>@1
cd $here
set netlist [file join $work netlist reference.spice]
set deck [file join $work benches reference.sp]

# every res_xhigh_po scaled to a share of its value by its length, the heads kept
proc scaled {factor} {
    global netlist work
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set width_eff [expr {1.41 - 0.056}]
    set head [expr {188.2 / ($width_eff + 1.41)}]
    set out ""
    while {[regexp -indices {W=1\.41 L=([0-9.]+)} $text match length]} {
        set l [string range $text {*}$length]
        set r [expr {2000 * ($l - 0.0592) / $width_eff + 2 * $head}]
        set l2 [expr {0.0592 + ($factor * $r - 2 * $head) * $width_eff / 2000}]
        append out [string range $text 0 [lindex $match 0]-1] [format "W=1.41 L=%.6f" $l2]
        set text [string range $text [lindex $match 1]+1 end]
    }
    append out $text
    set path [file join $work reference_$factor.spice]
    set channel [open $path w]
    puts -nonewline $channel $out
    close $channel
    return $path
}

set restored [file join $work reference_rtc.spice]
exec tclsh [file join $root tools restore_rtc.tcl] $netlist $restored
set kit [run_bench $deck kit {} [list $netlist]]
set coefficients [run_bench $deck restored {} [list $restored]]
set low [run_bench $deck low {} [list [scaled 0.83]]]
set high [run_bench $deck high {} [list [scaled 1.13]]]
set s [expr {-log([figure $high iref_ua] / [figure $low iref_ua]) / log(1.13 / 0.83)}]
set gap [expr {[figure $coefficients iref_tc_ppm] - [figure $kit iref_tc_ppm]}]
puts [format "reference at tt: s %.3f, I_REF slope %.0f ppm/C as simulated and %.0f ppm/C restored, gap %.0f against s x 2900 = %.0f" \
    $s [figure $kit iref_tc_ppm] [figure $coefficients iref_tc_ppm] $gap [expr {$s * 2900}]]

# 2900 ppm/C is about the box of 1/R over -25 to 100 C with the combined library's coefficients;
# the gap in I_REF is the one in frequency over d ln f / d ln I
test gap-1 {the gap between the resistor views lies within 20 % of s x 2900 ppm/C} {
    expr {abs($gap / ($s * 2900) - 1) <= 0.2}
} 1

test gap-2 {scaling the resistors the other way round gives the opposite s} {
    expr {abs(-log([figure $low iref_ua] / [figure $high iref_ua]) / log(0.83 / 1.13) - $s) < 1e-9}
} 1

test reference-1 {the reference runs in its running state at tt: a core current of 0.2 to 0.5 uA and I_REF of 2.5 to 4.5 uA} {
    list [within [figure $kit ic1_ua] 0.2 0.5] [within [figure $kit iref_ua] 2.5 4.5]
} {1 1}

test reference-2 {a netlist without the reference gives no figures, and ngspice names the cell} {
    set run [run_bench $deck absent {} [list [file join $root tests cases mirror_bench ratio_3of4.spice]]]
    list [catch {figure $run iref_ua}] [string match "*unknown subckt*reference*" [lindex $run 2]]
} {1 1}

# the hand sizing against the simulated reference at one point each: I_C1 and I_REF from the
# testbench above with the output held at 0.78 V, and the ring's frequency from the probe deck of
# the reference feeding the ring; 25 % catches a factor of 2 either way
source [file join $root blocks clock4m characterise.tcl]
set model [sizing::load [file join $root blocks clock4m sizes.tcl] [file join $root blocks clock4m devices.tcl] \
    [file join $root signoff clock4m.limits.toml]]
set hand [sizing::operate $model {corner tt temp 27 vdd 1.2 rscale 1.0 view kit vout 0.78}]
set ring_hand [sizing::operate $model {corner tt temp 27 vdd 1.2 rscale 1.0 view kit}]
set folder [file join $work ring]
set probe [sizing::load_sizes [file join $root blocks clock4m sizes.tcl]]
set output [dict get [characterise::run_all [list [list $folder [characterise::reference_ring $probe tt 27 1.2 1.0 kit]]]] $folder]
regexp -line {^f = (\S+)$} $output -> ring_simulated
puts [format "hand sizing at tt, 27 C: I_C1 %.3f uA (simulated %.3f), I_REF %.3f uA (%.3f), ring %.3f MHz (%.3f)" \
    [expr {[dict get $hand ic1] * 1e6}] [figure $kit ic1_ua] [expr {[dict get $hand iref] * 1e6}] [figure $kit iref_ua] \
    [expr {[dict get $ring_hand ring] / 1e6}] [expr {$ring_simulated / 1e6}]]

test hand-1 {the hand I_C1 lies within 25 % of the simulated one} {
    expr {abs([dict get $hand ic1] * 1e6 / [figure $kit ic1_ua] - 1) < 0.25}
} 1

test hand-2 {the hand I_REF lies within 25 % of the simulated one} {
    expr {abs([dict get $hand iref] * 1e6 / [figure $kit iref_ua] - 1) < 0.25}
} 1

test hand-3 {the hand ring frequency lies within 25 % of the simulated one} {
    expr {abs([dict get $ring_hand ring] / $ring_simulated - 1) < 0.25}
} 1

file delete -force $work
cleanupTests
