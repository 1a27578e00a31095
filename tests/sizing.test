package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases sizing]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] arlo-sizing-[pid]]
file delete -force $work
file mkdir $work
source [file join $root blocks clock4m sizing.tcl]

set sizes_path [file join $root blocks clock4m sizes.tcl]
set devices_path [file join $root blocks clock4m devices.tcl]
set limits_path [file join $root signoff clock4m.limits.toml]
set sizes [sizing::load_sizes $sizes_path]
set limits [sizing::load_limits $limits_path]

proc fails {script pattern} {
    set failed [catch {uplevel 1 $script} message options]
    list $failed [string match $pattern $message] [expr {$failed ? [lindex [dict get $options -errorcode] 0] : ""}]
}

# the committed table with one record left out, written to the test's folder
proc without {pattern} {
    global devices_path work
    set channel [open $devices_path]
    set lines [split [read $channel] \n]
    close $channel
    set index [lsearch -glob $lines $pattern]
    set path [file join $work without.tcl]
    set channel [open $path w]
    puts -nonewline $channel [join [lreplace $lines $index $index] \n]
    close $channel
    return $path
}

# tables

test table-1 {the committed table loads for the committed sizes} {
    dict exists [sizing::load_devices $devices_path $sizes] mos {nfet 4 4} tt 27 saturation vt0
} 1

test table-2 {a missing table fails} {
    fails {sizing::load_devices [file join $cases absent.tcl] $sizes} {*does not exist}
} {1 1 SIZING}

test table-3 {a word that is not a record fails with its line} {
    fails {sizing::load_devices [file join $cases garbled_word.tcl] $sizes} {*line 4: *mosfet*}
} {1 1 SIZING}

test table-4 {a figure that is not a number fails and names it} {
    fails {sizing::load_devices [file join $cases garbled_number.tcl] $sizes} {*vt0 is '0.4x5', not a number}
} {1 1 SIZING}

test table-5 {a table cut off inside a brace fails} {
    fails {sizing::load_devices [file join $cases open_brace.tcl] $sizes} {*open_brace.tcl line *}
} {1 1 SIZING}

test table-6 {figures that name a run the table does not describe fail} {
    fails {sizing::load_devices [file join $cases unknown_run.tcl] $sizes} {*names run 'probe', which is not described}
} {1 1 SIZING}

test table-7 {a table without the triode figures of one geometry at one corner fails} {
    fails {sizing::load_devices [without {mos sweep nfet 1 8 sf 100 triode *}] $sizes} {*no triode figures of nfet 1 8 at sf, 100 C}
} {1 1 SIZING}

test table-8 {a table without one ring point leaves fewer than two at that corner and fails} {
    set path [without {ring transient fs -25 *}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^ring transient fs -25 .*$} $text {}]
    close $channel
    fails {sizing::load_devices $path $sizes} {*fewer than two ring points at fs, -25 C}
} {1 1 SIZING}

test table-9 {sizes without a device of the model fail} {
    set path [file join $work sizes.tcl]
    set channel [open $sizes_path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^device Mo .*$} $text {}]
    close $channel
    fails {sizing::load_sizes $path} {*gives no size for device Mo}
} {1 1 SIZING}

test limits-1 {limits without a drift row fail} {
    fails {sizing::load_limits [file join $cases no_drift.toml]} {*has no spec row drift}
} {1 1 SIZING}

test limits-2 {a missing limits file fails} {
    fails {sizing::load_limits [file join $cases absent.toml]} {*does not exist}
} {1 1 SIZING}

test limits-3 {the rows are read from the specification} {
    list [dict get $limits frequency min] [dict get $limits frequency max] [dict get $limits drift max] \
        [dict get $limits supply max] [dict get $limits current max]
} {3.8 4.2 1000 20 50}

# rows decided by the hand figures, just inside and just past each limit

test rows-1 {frequency at both ends of the band meets, just outside misses} {
    lmap f {3.8 4.2 3.7999 4.2001} {sizing::misses $limits [list frequency $f]}
} {{} {} frequency frequency}

test rows-2 {drift, supply and current at their limits meet and just past them miss} {
    list [sizing::misses $limits {drift 1000 supply 20 current 50}] \
        [sizing::misses $limits {drift 1000.01 supply 20 current 50}] \
        [sizing::misses $limits {drift 1000 supply 20.01 current 50}] \
        [sizing::misses $limits {drift 1000 supply 20 current 50.01}]
} {{} drift supply current}

test rows-3 {a headroom of 4 UT meets the budget and just under it misses} {
    set ut [sizing::thermal -25]
    list [sizing::short [expr {4.0 * $ut}] $ut] [sizing::short [expr {3.99 * $ut}] $ut]
} {0 1}

test worst-1 {the worst of unequal values is the greatest in both orders} {
    list [sizing::worst {1.5 7.25 3}] [sizing::worst {7.25 3 1.5}]
} {7.25 7.25}

test box-1 {the box takes the greatest less the least in any order, over the reference and the span} {
    lmap values {{4.0 4.1 3.9} {3.9 4.0 4.1}} {format %.6f [sizing::box $values 4.0 125]}
} {400.000000 400.000000}

test box-2 {a stopped ring gives a definite failing drift, not zero} {
    sizing::box {0 0 0} 0 125
} 1e6

test settled-1 {a solver whose last step moved 1.1 uV has not converged, 0.9 uV has, in either sense} {
    list [fails {sizing::settled gate_for 0.5000011 0.5} {no convergence of gate_for*}] \
        [fails {sizing::settled drain_for 0.5 0.5000011} {no convergence of drain_for*}] \
        [sizing::settled source_for 0.5000009 0.5] [sizing::settled source_for 0.5 0.5000009]
} {{1 1 SIZING} {1 1 SIZING} {} {}}

test slope-1 {the slope keeps its sign: a falling frequency is negative} {
    list [format %.6f [sizing::slope 4.1 3.9 4.0 125]] [format %.6f [sizing::slope 3.9 4.1 4.0 125]]
} {-400.000000 400.000000}

# the hand figures against hand arithmetic

test resistor-1 {the resistor at 27 C is the card's formula with the heads' coefficients, within 0.1 %} {
    set model [sizing::load $sizes_path $devices_path $limits_path]
    set r [sizing::resistance $model tt 27 1.0 kit]
    set we [expr {1.41 - 0.056}]
    set heads [expr {2 * 188.2 / ($we + 1.41) * (1 - 4.3e-4 * 2 - 1.3e-5 * 4)}]
    expr {abs($r / (2000 * (20 - 0.0592) / $we + $heads) - 1) < 1e-3}
} 1

# the kit's body is flat in temperature, so the restored body over the kit's at a temperature is
# the combined library's factor against 25 C
proc body {model temp view} {
    set we [expr {1.41 - 0.056}]
    set dt [expr {$temp - 25}]
    set heads [expr {2 * 188.2 / ($we + 1.41) * (1 - 4.3e-4 * $dt - 1.3e-5 * $dt * $dt)}]
    expr {[sizing::resistance $model tt $temp 1.0 $view] - $heads}
}

test resistor-2 {the restored view gives the combined library's ratios 1.130 and 0.830 within 0.2 %} {
    lmap temp {-25 100} ratio {1.130 0.830} {
        expr {abs([body $model $temp restored] / [body $model $temp kit] / $ratio - 1) < 2e-3}
    }
} {1 1}

# the libs.ref card's body coefficients (tc1 -1.47e-3, tc2 2.7e-6) give 1.080 and 0.905 against
# 25 C, which are 1.083 and 0.908 against 27 C
test resistor-3 {the libs.ref view gives the card's ratios 1.080 and 0.905, and the restored view misses them} {
    list {*}[lmap temp {-25 100} ratio {1.080 0.905} {
        expr {abs([body $model $temp libsref] / [body $model $temp kit] / $ratio - 1) < 2e-3}
    }] {*}[lmap temp {-25 100} ratio {1.080 0.905} {
        expr {abs([body $model $temp restored] / [body $model $temp kit] / $ratio - 1) < 2e-3}
    }]
} {1 1 0 0}

test sensitivity-1 {s lies between the PTDC share alone (x times 2 is about 1.9) and zero, and near the plan's 0.35} {
    set s [sizing::sensitivity $model kit]
    expr {$s > 0.15 && $s < 0.5}
} 1

file delete -force $work
cleanupTests
